{% include "_head.j2" %}

{{ cell }}
* WWL glitch on an unselected row. Each cell below is one trial: it holds a stored value (state 1:
* Q=VDD) and its bitlines sit either at the idle precharge level (both at VDD, "idle") or as a
* neighbouring write leaves them ("write": the bitline on the side that helps the flip at 0 V, the
* other at VDD). Q of a state-1 cell is pulled down through WBL, QB of a state-0 cell through WBLB.
VDD vdd 0 {vdd}
VBLH blh 0 {vdd}
VBLL bll 0 0
{% if mode == "ramp" %}
* Ramp mode (the asymptote): one WWL ramps 0 -> VDD in {{ ramp }} ns, slow against the cell's
* nanosecond regeneration, so the cell sees a quasi-static level; the WWL level where Q - QB changes
* sign is where the held state stops existing. (A .dc sweep was not used: when one cell's state
* vanishes, ngspice re-solves the whole operating point and may drop the other cells' states too.)
VWWL wwl 0 PWL(0 0 {{ ramp }}n {{ corner.vdd }})
{% for c in cells %}
X{{ c.name }} {{ c.wbl }} {{ c.wblb }} wwl 0 blh vdd 0 {{ cell_name }}
{% endfor %}
.ic {% for c in cells %}v(x{{ c.name }}.q)={{ c.q }} v(x{{ c.name }}.qb)={{ c.qb }} {% endfor %}

.control
set noaskquit
tran {{ step }}n {{ ramp }}n 0 {{ tmax }}n
{% for c in cells %}
let d = {{ c.sign }}*(v(x{{ c.name }}.q) - v(x{{ c.name }}.qb))
let dend = d[length(d) - 1]
echo @ end_{{ c.name }} $&dend
* WWL level where the held state is lost (first sign change); -1 when it survives WWL = VDD
if dend < 0
  meas tran t_{{ c.name }} when d=0 cross=1
  meas tran h_{{ c.name }} find v(wwl) at=t_{{ c.name }}
  echo @ h_{{ c.name }} $&h_{{ c.name }}
else
  echo @ h_{{ c.name }} -1
end
{% endfor %}
.endc
{% else %}
* Transient mode: each cell has its own trapezoidal WWL pulse, PULSE(0 H delay rise fall flat).
* W is the width at half amplitude: flat top + (rise + fall) / 2.
{% for c in cells %}
VW{{ c.name }} wwl{{ c.name }} 0 PULSE(0 {{ c.h }} {{ delay }}n {{ edge }}n {{ edge }}n {{ c.flat }}n 1)
X{{ c.name }} {{ c.wbl }} {{ c.wblb }} wwl{{ c.name }} 0 blh vdd 0 {{ cell_name }}
{% endfor %}
.ic {% for c in cells %}v(x{{ c.name }}.q)={{ c.q }} v(x{{ c.name }}.qb)={{ c.qb }} {% endfor %}

.control
set noaskquit
tran {{ step }}n {{ tstop }}n 0 {{ tmax }}n
* read the final separation, signed so that > 0 means the stored value was kept
{% for c in cells %}
let d = {{ c.sign }}*(v(x{{ c.name }}.q) - v(x{{ c.name }}.qb))
let dend = d[length(d) - 1]
echo @ end_{{ c.name }} $&dend
{% endfor %}
.endc
{% endif %}
.end
