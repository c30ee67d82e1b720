{% include "_head.j2" %}

.include "{{ netlist }}"
* Idle leakage of {{ bank_name }}: CLK low, every input low (RBL precharged, write bitlines high).
VDD vdd 0 {vdd}
{% for n in tied %}
V{{ n }} {{ n }} 0 0
{% endfor %}
XDUT {{ dut_nets|join(" ") }} {{ bank_name }}
* Every cell starts in a defined state (checkerboard): a DC solution with cells at their
* metastable point would report their crowbar current as leakage.
{% for n, v in cells %}
.ic v({{ n }})={{ v }}
{% endfor %}

.control
set noaskquit
tran 0.1n 20n
meas tran ileak avg i(VDD) from=15n to=20n
let ileak = -ileak
echo @ ileak $&ileak
.endc
.end
