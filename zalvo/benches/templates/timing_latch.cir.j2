{% include "_head.j2" %}

.include "{{ netlist }}"
* Input setup/hold on the periphery of {{ bank_name }} (columns left out: they do not load the
* input latches). One rising CLK edge at {{ t_edge }} ns; each pin under test changes at its own
* offset from the edge; the latch node is read {{ t_read }} ns after the edge.
* {{ kind }} test, data {{ "rising" if rising else "falling" }}.
VDD vdd 0 {vdd}
* CLK ramp {{ clk_edge }} ns, data ramps {{ data_edge }} ns (0-100 %); offsets between 50 % points.
VCLK clk 0 PWL(0 0 {{ t_edge - clk_edge / 2 }}n 0 {{ t_edge + clk_edge / 2 }}n {vdd})
{% for p in pins %}
V{{ p.net }} {{ p.net }} 0 PWL(0 {{ p.v0 }} {{ p.t }}n {{ p.v0 }} {{ p.t + data_edge }}n {{ p.v1 }})
{% endfor %}
{% for n in tied %}
V{{ n }} {{ n }} 0 0
{% endfor %}
XDUT {{ dut_nets|join(" ") }} {{ bank_name }}

.control
set noaskquit
* the solver's step is limited to {{ tmax }} (without it ngspice holds every step to the 10 ps
* print step)
tran 10p {{ t_edge + t_read + 1 }}n 0 {{ tmax }}
{% for p in pins %}
meas tran {{ p.name }} find v({{ p.node }}) at={{ t_edge + t_read }}n
echo @ {{ p.name }} $&{{ p.name }}
{% endfor %}
.endc
.end
