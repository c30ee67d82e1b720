{% include "_head.j2" %}

{{ cell }}
* Write by WWL sweep: bitlines driven for a write, WWL ramps slowly (quasi-static) from 0 to VDD.
* XW0 holds Q=1 and is written 0 (WBL=0); XW1 holds Q=0 and is written 1 (WBLB=0).
VDD vdd 0 {vdd}
VWWL wwl 0 PWL(0 0 {{ ramp }} {vdd})
VHI hi 0 {vdd}
XW0 0  hi wwl 0 hi vdd 0 {{ cell_name }}
XW1 hi 0  wwl 0 hi vdd 0 {{ cell_name }}
.ic v(xw0.q)={vdd} v(xw0.qb)=0 v(xw1.q)=0 v(xw1.qb)={vdd}

.control
set noaskquit
{% if samples %}
{# every sample, the first included, is drawn after setseed: a seed repeats bit for bit #}
setseed {{ seed }}
let i = 0
while i < {{ samples }}
  mc_source
{% else %}
let i = 0
while i < 1
{% endif %}
  tran {{ step }} {{ ramp }} uic
  let d0 = v(xw0.q) - v(xw0.qb)
  let d1 = v(xw1.qb) - v(xw1.q)
  meas tran end0 find d0 at={{ ramp }}
  meas tran end1 find d1 at={{ ramp }}
  echo @ end0_{$&i} $&end0
  echo @ end1_{$&i} $&end1
  if end0 < 0
    meas tran t0 when d0=0 fall=1
    meas tran wwl0 find v(wwl) at=t0
    echo @ wwl0_{$&i} $&wwl0
  end
  if end1 < 0
    meas tran t1 when d1=0 fall=1
    meas tran wwl1 find v(wwl) at=t1
    echo @ wwl1_{$&i} $&wwl1
  end
  destroy all
  let i = i + 1
end
.endc
.end
