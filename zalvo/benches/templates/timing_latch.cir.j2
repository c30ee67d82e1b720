{% include "_head.j2" %}

* the plain Newton start from 0 V never converges on the periphery: go to gmin stepping at once
.option noopiter
.include "{{ netlist }}"
* Input {{ kind }} time on the periphery of {{ bank_name }} (columns left out: they do not load
* the input latches), data {{ "rising" if rising else "falling" }}, by bisection in this deck (one
* parse of the netlist for every round). One rising CLK edge at {{ t_edge }} ns; each pin class
* under test makes its transition at its own offset from the edge (between the 50 % points of the
* data and CLK ramps; setup: that long before the edge, passes when the latch takes the value
* after it; hold: that long after the edge, passes when the latch keeps the value before it); the
* latch node is read {{ t_read }} ns after the edge.
VDD vdd 0 {vdd}
* CLK ramp {{ clk_edge }} ns, data ramps {{ data_edge }} ns (0-100 %).
VCLK clk 0 PWL(0 0 {{ t_edge - clk_edge / 2 }}n 0 {{ t_edge + clk_edge / 2 }}n {vdd})
{% for p in pins %}
V{{ p.net }} {{ p.net }} 0 PWL(0 {{ p.v0 }} 1n {{ p.v0 }} 1.1n {{ p.v0 }})
{% endfor %}
{% for n in tied %}
V{{ n }} {{ n }} 0 0
{% endfor %}
XDUT {{ dut_nets|join(" ") }} {{ bank_name }}

.control
set noaskquit
save {% for p in pins %}v({{ p.node }}) {% endfor %}

* brackets (ns) of every class: lo fails, hi passes; round 0 tries hi (assumed to pass)
{% for p in pins %}
set lo_{{ p.cls }} = {{ search[0] }}
set hi_{{ p.cls }} = {{ search[1] }}
{% endfor %}
let rnd = 0
while rnd <= {{ rounds }}
{% for p in pins %}
  if rnd = 0
    let off = $hi_{{ p.cls }}
  else
    let off = ($lo_{{ p.cls }} + $hi_{{ p.cls }}) / 2
  end
  set off_{{ p.cls }} = "$&off"
  let t1 = ({{ p.t0 }} {{ "-" if kind == "setup" else "+" }} off) * 1e-9
  let t2 = t1 + {{ data_edge }}e-9
  alter @v{{ p.net }}[pwl] = [ 0 {{ p.v0 }} $&t1 {{ p.v0 }} $&t2 {{ p.v1 }} ]
{% endfor %}
  * the solver's step is limited to {{ tmax }} (else ngspice holds every step to the 10 ps print step)
  tran 10p {{ t_edge + t_read + 1 }}n 0 {{ tmax }}
{% for p in pins %}
  meas tran q find v({{ p.node }}) at={{ t_edge + t_read }}n
  if rnd = 0
    echo @ far_{{ p.cls }} $&q
  end
  if q {{ ">" if high else "<" }} {{ corner.vdd / 2 }}
    set hi_{{ p.cls }} = "$off_{{ p.cls }}"
  else
    set lo_{{ p.cls }} = "$off_{{ p.cls }}"
  end
{% endfor %}
  destroy all
  let rnd = rnd + 1
end
{% for p in pins %}
echo @ lo_{{ p.cls }} $lo_{{ p.cls }}
echo @ hi_{{ p.cls }} $hi_{{ p.cls }}
{% endfor %}
.endc
.end
