{% include "_head.j2" %}

.include "{{ netlist }}"
* March on {{ bank_name }}: {{ cycles|length }} cycles of {{ clock.period_ns }} ns (CLK high {{ clock.high_ns }} ns), inputs change
* {{ setup_ns }} ns before each rising CLK edge, edges {{ edge_ns }} ns.
VDD vdd 0 {vdd}
{% for name, pwl in sources %}
V{{ name }} {{ name }} 0 {{ pwl if pwl.startswith("PULSE") else "PWL(" ~ pwl ~ ")" }}
{% endfor %}
{% for name in outputs %}
C{{ name }} {{ name }} 0 {{ loads[name] if loads is defined else load_ff }}f
{% endfor %}
XDUT {{ dut_nets|join(" ") }} {{ bank_name }}

.control
set noaskquit
{# keep only the vectors the measurements read: every node of a 64x32 bank over a 1.35 us march
   passed ngspice's 3.9 GB data limit #}
save {{ saved|join(" ") }}
tran {{ step }} {{ t_stop_ns }}n 0 {{ tmax }}
{% for m in checks %}
meas tran {{ m.name }} find v({{ m.node }}) at={{ m.t_ns }}n
echo @ {{ m.name }} $&{{ m.name }}
{% endfor %}
{% for m in probes %}
meas tran {{ m.name }} find v({{ m.node }}) when v({{ m.when }})={{ corner.vdd / 2 }} rise=1 td={{ m.td_ns }}n
echo @ {{ m.name }} $&{{ m.name }}
{% endfor %}
{% for ln in extra %}
{{ ln }}
{% endfor %}
{% for n in extra_names %}
echo @ {{ n }} $&{{ n }}
{% endfor %}
{% for m in delays %}
meas tran {{ m.name }} trig v(clk) val={{ corner.vdd / 2 }} td={{ m.td_ns }}n rise=1 targ v({{ m.node }}) val={{ corner.vdd / 2 }} td={{ m.td_ns }}n cross=1
echo @ {{ m.name }} $&{{ m.name }}
{% endfor %}
.endc
.end
