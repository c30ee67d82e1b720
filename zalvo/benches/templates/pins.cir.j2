{% include "_head.j2" %}

.include "{{ netlist }}"
* Input pin capacitance and internal pulse width of {{ bank_name }} (periphery only; the
* sense enable needs the replica column, so it is timed on the whole bank by the march). Each input moves by VDD in its own window; the charge its source delivers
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
meas tran pulse trig v(xdut.xctrl.pulb) val={{ corner.vdd / 2 }} fall=1 targ v(xdut.xctrl.pulb) val={{ corner.vdd / 2 }} rise=1
* the pulse delay line back at rest after CLK falls: CKDB high again (the next pulse may start)
meas tran trecover trig v(clk) val={{ corner.vdd / 2 }} fall=1 targ v(xdut.xctrl.ckdb) val={{ corner.vdd / 2 }} rise=1
echo @ pulse $&pulse
echo @ trecover $&trecover
.endc
.end
