{% include "_head.j2" %}

{{ cell }}
* Hold leakage: WWL = RWL = 0; WBL, WBLB and RBL precharged to VDD. X1 stores Q=1, X0 stores Q=0.
* Every source at VDD level has its own ammeter per cell, so each path is reported.
{% for s in (1, 0) %}
VDD{{ s }} vdd{{ s }} 0 {vdd}
VWBL{{ s }} wbl{{ s }} 0 {vdd}
VWBLB{{ s }} wblb{{ s }} 0 {vdd}
VRBL{{ s }} rbl{{ s }} 0 {vdd}
X{{ s }} wbl{{ s }} wblb{{ s }} 0 0 rbl{{ s }} vdd{{ s }} 0 {{ cell_name }}
{% endfor %}
.nodeset v(x1.q)={vdd} v(x1.qb)=0 v(x0.q)=0 v(x0.qb)={vdd}

.control
set noaskquit
op
{% for s in (1, 0) %}
let q{{ s }} = v(x{{ s }}.q)
let ivdd{{ s }} = -i(VDD{{ s }})
let iwbl{{ s }} = -i(VWBL{{ s }})
let iwblb{{ s }} = -i(VWBLB{{ s }})
let irbl{{ s }} = -i(VRBL{{ s }})
echo @ q{{ s }} $&q{{ s }}
echo @ ivdd{{ s }} $&ivdd{{ s }}
echo @ iwbl{{ s }} $&iwbl{{ s }}
echo @ iwblb{{ s }} $&iwblb{{ s }}
echo @ irbl{{ s }} $&irbl{{ s }}
{% endfor %}
.endc
.end
