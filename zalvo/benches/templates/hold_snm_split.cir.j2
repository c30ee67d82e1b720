{% include "_head.j2" %}

{{ split }}
* Butterfly on a cell whose loop is cut on one side (extracted layout, split at Q): QIN drives
* the QB inverter; the Q inverter stays connected to QB. One sweep gives both transfer curves:
* QB(QIN) and Q(QB). Hold state: WWL = RWL = 0, bitlines at VDD.
VDD vdd 0 {vdd}
VIN qin 0 0
X1 vdd vdd 0 0 vdd vdd 0 qin {{ split_name }}

.control
set noaskquit
dc VIN 0 {{ corner.vdd }} {{ step }}
echo @ vin $&v(qin)
echo @ qb $&v(x1.qb)
echo @ q $&v(x1.q)
.endc
.end
