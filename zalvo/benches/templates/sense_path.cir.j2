{% include "_head.j2" %}

{{ subckts }}
* Read path of one bit of {{ bank_name }} ({{ words }} words x {{ bits }} bits), schematic:
*   ENR -> PBR gate (NAND2) and line driver -> row NAND2 -> RWL driver -> the accessed cell's
*   read stack -> RBL -> sense inverter -> SOUT
*   the same RWL -> the replica cell -> RBLR -> replica sense -> NAND2 with RDEN (= ENR here) ->
*   SAE/SAEB line drivers -> output latches
* The accessed cell (row 0) reads 0 while its column's other cells store 1 (nothing helps the
* discharge); every replica cell stores 0, as after writes (their leakage helps the replica: the
* earliest SAE). Loads of the rest of the bank: the other PBR gates on ENR, the other rows of the
* PBR line, the other bits' read-access gates on RWL, every bit's output latch on SAE/SAEB, and
* the wire capacitance of the extracted 16x16 bank scaled to this size (benches/sense.py).
VDD vdd 0 {vdd}
VPREB preb 0 PWL(0 0 {{ t_pre }}n 0 {{ t_pre + edge }}n {vdd})
VEN en0 0 PWL(0 0 {{ t0 }}n 0 {{ t0 + edge }}n {vdd})
XEB en0 enrb vdd 0 {{ inv }}
XER enrb enr vdd 0 {{ line }}
{{ replica }}
XPN vdd enr pbrb vdd 0 {{ nand2 }}
XPD pbrb pbr vdd 0 {{ line }}
XRG vdd pbr rwlb vdd 0 {{ nand2 }}
XRD rwlb rwl vdd 0 {{ wl_driver }}
{{ column }}
{% for k in range(1, pb_lines) %}
XENL{{ k }} 0 enr nl{{ k }} vdd 0 {{ nand2 }}
{% endfor %}
{% for k in range(1, rows_per_line) %}
XPBL{{ k }} 0 pbr pl{{ k }} vdd 0 {{ nand2 }}
{% endfor %}
{% for k in range(1, bits) %}
XRWLL{{ k }} rl{{ k }} rwl 0 0 {{ rax_model }} w={{ rax_w }}u l={{ rax_l }}u ng=1 m=1
XSAEL{{ k }} 0 sae saeb ql{{ k }} qbl{{ k }} vdd 0 {{ latch }}
{% endfor %}
XLO sout sae saeb sq sqb vdd 0 {{ latch }}
XOD sq dout vdd 0 {{ out_driver }}
CDOUT dout 0 {{ load_ff }}f
* wire capacitance (ideal capacitors: the bench's stand-in for the extracted wiring)
CENR enr 0 {{ c_enr }}f
CPBR pbr 0 {{ c_pbr }}f
CSAE sae 0 {{ c_sae }}f
CSAEB saeb 0 {{ c_sae }}f
CRWL rwl 0 {{ c_rwl }}f
CRBL rbl 0 {{ c_rbl }}f
CRBLR rblr 0 {{ c_rbl }}f
CRDEN enr 0 {{ c_rden }}f
.ic v(rbl)={vdd} v(rblr)={vdd} v(xlo.x)=0 {% for r in range(words) %}v(xa.xc{{ r }}.q)={{ "0" if r == 0 else "{vdd}" }} v(xa.xc{{ r }}.qb)={{ "{vdd}" if r == 0 else "0" }} v(xr.xc{{ r }}.q)=0 v(xr.xc{{ r }}.qb)={vdd} {% endfor %}

.control
set noaskquit
{% if samples %}
setseed {{ seed }}
{% endif %}
let i = 0
while i < {{ [samples, 1]|max }}
{% if samples %}
  mc_source
{% endif %}
  tran {{ step }} {{ t_stop }}n 0 {{ tmax }}
  meas tran tenr when v(enr)={{ corner.vdd / 2 }} rise=1
  meas tran trwl when v(rwl)={{ corner.vdd / 2 }} rise=1
  meas tran trbl when v(rbl)={{ corner.vdd / 2 }} fall=1
  meas tran tsout when v(sout)={{ corner.vdd / 2 }} rise=1
  meas tran tsr when v(xr.sr)={{ corner.vdd / 2 }} rise=1
  meas tran tsae when v(sae)={{ corner.vdd / 2 }} rise=1
  meas tran tdout when v(dout)={{ corner.vdd / 2 }} fall=1
  echo @ tenr_{$&i} $&tenr
  echo @ trwl_{$&i} $&trwl
  echo @ trbl_{$&i} $&trbl
  echo @ tsout_{$&i} $&tsout
  echo @ tsr_{$&i} $&tsr
  echo @ tsae_{$&i} $&tsae
  echo @ tdout_{$&i} $&tdout
  destroy all
  let i = i + 1
end
.endc
.end
