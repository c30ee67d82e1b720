{% include "_head.j2" %}

* the plain Newton start from 0 V never converges on a whole bank: go to gmin stepping at once
.option noopiter
.include "{{ netlist }}"
* Input {{ kind }} window of {{ bank_name }}, judged on what the bank does ({{ title2 }}).
* One rising CLK edge; the inputs {{ moving|join(", ") }} make one transition together at an offset from it
* (between the 50 % points; setup: that long before the edge, hold: that long after). A try
* passes when the bank does the {{ "access after the transition" if kind == "setup" else "access before the transition" }}
* and nothing else: DOUT, and the cells of the rows in the
* netlist, as that access leaves them {{ t_after }} ns after the edge (the internal pulse over,
* the output latches closed), and every wordline but the access's own below {{ wl_frac * 100 }} % of VDD
* throughout. The first ramp starts {{ t_start }} ns into the run (cells and output latches set by .ic).
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 1n 0 1.1n 0)
{% for net, v in moving %}
V{{ net }} {{ net }} 0 PWL(0 {{ v[0] }} 1n {{ v[0] }} 1.1n {{ v[0] }})
{% endfor %}
{% for net, v in static %}
V{{ net }} {{ net }} 0 {{ v }}
{% endfor %}
{% for net, ff in loads %}
C{{ net }} {{ net }} 0 {{ ff }}f
{% endfor %}
XDUT {{ dut_nets|join(" ") }} {{ bank_name }}
{% for n, v in ics %}
.ic v({{ n }})={{ v }}
{% endfor %}
{% macro one_try() %}
  * CLK edge and data transition (ns): the earlier ramp starts at t_start
  let tdat = {{ "-off" if kind == "setup" else "off" }}
  let tc = {{ t_start }} + {{ clk_edge / 2 }}
  if tc < {{ t_start + data_edge / 2 }} - tdat
    let tc = {{ t_start + data_edge / 2 }} - tdat
  end
  let c1 = (tc - {{ clk_edge / 2 }}) * 1e-9
  let c2 = (tc + {{ clk_edge / 2 }}) * 1e-9
  let d1 = (tc + tdat - {{ data_edge / 2 }}) * 1e-9
  let d2 = d1 + {{ data_edge }}e-9
  let tj = (tc + {{ t_after }}) * 1e-9
  let tstop = tj + 0.2e-9
  alter @vclk[pwl] = [ 0 0 $&c1 0 $&c2 {{ corner.vdd }} ]
{% for net, v in moving %}
  alter @v{{ net }}[pwl] = [ 0 {{ v[0] }} $&d1 {{ v[0] }} $&d2 {{ v[1] }} ]
{% endfor %}
  tran 10p $&tstop 0 {{ tmax }}
  let ok = 1
{% for m in douts %}
  meas tran {{ m.name }} find v({{ m.node }}) at=$&tj
  if {{ m.name }} {{ "<" if m.high else ">" }} {{ (0.8 if m.high else 0.2) * corner.vdd }}
    let ok = 0
  end
{% endfor %}
{% for m in cells %}
  meas tran {{ m.name }}q find v({{ m.q }}) at=$&tj
  meas tran {{ m.name }}b find v({{ m.qb }}) at=$&tj
  let {{ m.name }} = {{ m.name }}q - {{ m.name }}b
  if {{ m.name }} {{ "<" if m.high else ">" }} {{ (0.6 if m.high else -0.6) * corner.vdd }}
    let ok = 0
  end
{% endfor %}
{% for m in wls %}
  meas tran {{ m.name }} max v({{ m.node }}) from=0.5n to=$&tj
  if {{ m.name }} > {{ wl_frac * corner.vdd }}
    let ok = 0
  end
{% endfor %}
{% endmacro %}

.control
set noaskquit
save clk {% for m in douts %}v({{ m.node }}) {% endfor %}{% for m in cells %}v({{ m.q }}) v({{ m.qb }}) {% endfor %}{% for m in wls %}v({{ m.node }}) {% endfor %}

{% if tries is not none %}
* single tries at the offsets given; each try's verdict and readings
{% for t in tries %}
{% set k = loop.index0 %}
let off = {{ t }}
{{ one_try() }}
echo @ ok{{ k }} $&ok
{% for m in douts + wls + cells %}
echo @ {{ m.name }}_{{ k }} $&{{ m.name }}
{% endfor %}
destroy all
{% endfor %}
{% else %}
* Bisection of the offset (ns): hi must pass and lo fail. Stage 0 tries hi (while it fails,
* the failing hi becomes lo and hi moves up by a doubling step), stage 1 tries lo unless a
* failing hi has become it (while it passes the bracket moves down), stage 2 halves [lo, hi]
* until it is within {{ tol }} ns; at most {{ max_tries }} tries.
set lo = {{ lo }}
set hi = {{ hi }}
set step = {{ hi - lo }}
set stage = 0
set n = 0
{% if lo_fails %}
* lo has failed already (a single try of the same transition): stage 1 is left out
{% endif %}
set moved = {{ 1 if lo_fails else 0 }}
while $n < {{ max_tries }}
  if $stage = 0
    let off = $hi
  end
  if $stage = 1
    let off = $lo
  end
  if $stage = 2
    let off = ($lo + $hi) / 2
  end
  set offs = "$&off"
{{ one_try() }}
  let nst = $stage
  let nlo = $lo
  let nhi = $hi
  let nstep = $step
  let nmoved = $moved
  if $stage = 0
    if ok = 1
      let nst = 1
      if $moved > 0
        let nst = 2
      end
    else
      let nlo = $hi
      let nhi = $hi + $step
      let nstep = 2 * $step
      let nmoved = $moved + 1
    end
  end
  if $stage = 1
    if ok = 1
      let nhi = $lo
      let nlo = $lo - $step
      let nstep = 2 * $step
      let nmoved = $moved + 1
    else
      let nst = 2
    end
  end
  if $stage = 2
    if ok = 1
      let nhi = $offs
    else
      let nlo = $offs
    end
  end
  let nn = $n + 1
  set stage = "$&nst"
  set lo = "$&nlo"
  set hi = "$&nhi"
  set step = "$&nstep"
  set moved = "$&nmoved"
  set n = "$&nn"
  destroy all
  if $stage = 2
    let wide = $hi - $lo
    if wide <= {{ tol }}
      break
    end
  end
end
echo @ lo $lo
echo @ hi $hi
echo @ stage $stage
echo @ tries $n
echo @ moved $moved
{% endif %}
.endc
.end
