{% include "_head.j2" %}

.include "{{ netlist }}"
* Input pin capacitance, internal pulse width and sense-enable delay of {{ bank_name }}
* (periphery only). Each input moves by VDD in its own window; the charge its source delivers
* over the window, divided by VDD, is the pin capacitance. CLK rises last, for a read,
* and falls again.
VDD vdd 0 {vdd}
{% for p in pins %}
V{{ p.net }} {{ p.net }} 0 PWL({{ p.pwl }})
{% endfor %}
{% for n in tied %}
V{{ n }} {{ n }} 0 0
{% endfor %}
XDUT {{ dut_nets|join(" ") }} {{ bank_name }}

.control
set noaskquit
tran 10p {{ t_stop }}n
{% for p in pins %}
meas tran {{ p.name }} integ i(V{{ p.net }}) from={{ p.t0 }}n to={{ p.t1 }}n
echo @ {{ p.name }} $&{{ p.name }}
{% endfor %}
meas tran pulse trig v(xdut.xctrl.pul) val={{ corner.vdd / 2 }} rise=1 targ v(xdut.xctrl.pul) val={{ corner.vdd / 2 }} fall=1
meas tran tsae trig v(clk) val={{ corner.vdd / 2 }} rise=1 targ v(xdut.sae) val={{ corner.vdd / 2 }} rise=1
* the pulse delay line back at rest after CLK falls: CKDB high again (the next pulse may start)
meas tran trecover trig v(clk) val={{ corner.vdd / 2 }} fall=1 targ v(xdut.xctrl.ckdb) val={{ corner.vdd / 2 }} rise=1
echo @ pulse $&pulse
echo @ tsae $&tsae
echo @ trecover $&trecover
.endc
.end
