{% include "_head.j2" %}

{{ cell }}
{{ column }}
* Read on two columns of {{ words }} cells sharing RBL, worst data pattern on the unselected cells:
*   column A reads a 1 (RBL must stay high) while its {{ words - 1 }} other cells store 0, so their
*     read buffers are on and the off read-access devices leak RBL down;
*   column B reads a 0 (RBL must fall) while its other cells store 1, so nothing helps the discharge.
* Sense margin = V(RBL_A) - V(RBL_B) at the sense time, {{ sense_ns }} ns after RWL crosses VDD/2.
VDD vdd 0 {vdd}
VPREB preb 0 PWL(0 0 {{ t_pre }}n 0 {{ t_pre + tr }}n {vdd})
VRWL rwl 0 PWL(0 0 {{ t_rwl }}n 0 {{ t_rwl + tr }}n {vdd})
VHI hi 0 {vdd}
{{ xa }}
{{ xb }}
* RBL wiring before extraction: {{ rbl_cap_ff }} fF lumped (hand estimate, docs/limits.md)
CRBLA rbla 0 {{ rbl_cap_ff }}f
CRBLB rblb 0 {{ rbl_cap_ff }}f
.ic {% for r in range(words) %}v(xa.xc{{ r }}.q)={{ "{vdd}" if r == 0 else "0" }} v(xa.xc{{ r }}.qb)={{ "0" if r == 0 else "{vdd}" }} v(xb.xc{{ r }}.q)={{ "0" if r == 0 else "{vdd}" }} v(xb.xc{{ r }}.qb)={{ "{vdd}" if r == 0 else "0" }}
+ {% endfor %}

.control
set noaskquit
tran {{ step }} {{ t_stop }}n
meas tran trwl when v(rwl)={{ corner.vdd / 2 }} rise=1
let tsense = trwl + {{ sense_ns }}n
meas tran va find v(rbla) at=tsense
meas tran vb find v(rblb) at=tsense
let swing = va - vb
echo @ va $&va
echo @ vb $&vb
echo @ swing $&swing
.endc
.end
