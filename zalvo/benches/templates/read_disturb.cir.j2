{% include "_head.j2" %}

{{ cell }}
* Read-port disturb: a full-swing RWL pulse of {{ width_us }} us, longer than any access cycle.
* X1 stores 1, X0 stores 0. RBL is held at VDD through a precharge device that stays on (the worst
* case for the read stack's internal node), so RBL fights the discharging cell for the whole pulse.
VDD vdd 0 {vdd}
VRWL rwl 0 PWL(0 0 10n 0 {{ 10 + tr }}n {vdd} {{ width_us * 1000 + 10 }}n {vdd} {{ width_us * 1000 + 10 + tr }}n 0)
{% for s in (1, 0) %}
XPRE{{ s }} rbl{{ s }} 0 vdd vdd {{ pre.model }} w={{ pre.w }}u l={{ pre.l }}u ng=1 m=1
X{{ s }} vdd vdd 0 rwl rbl{{ s }} vdd 0 {{ cell_name }}
{% endfor %}
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x0.q)=0 v(x0.qb)={vdd}

.control
set noaskquit
tran {{ step }} {{ width_us * 1000 + 50 }}n
let d1 = v(x1.q) - v(x1.qb)
let d0 = v(x0.qb) - v(x0.q)
meas tran min1 min d1
meas tran min0 min d0
meas tran end1 find d1 at={{ width_us * 1000 + 50 }}n
meas tran end0 find d0 at={{ width_us * 1000 + 50 }}n
echo @ min1 $&min1
echo @ min0 $&min0
echo @ end1 $&end1
echo @ end0 $&end0
.endc
.end
