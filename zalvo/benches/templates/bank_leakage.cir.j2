{% include "_head.j2" %}

.include "{{ netlist }}"
* Idle leakage of {{ bank_name }}: CLK and CE low, every input at 0 V (RBL precharged, write
* bitlines high), the output latches holding DOUT = {{ dout }}.
VDD vdd 0 {vdd}
{% for n in tied %}
V{{ n }} {{ n }} 0 0
{% endfor %}
XDUT {{ dut_nets|join(" ") }} {{ bank_name }}
* Every cell and output latch starts in a defined state (cells: checkerboard): a DC solution with
* a latch at its metastable point would report its crowbar current as leakage.
{% for n, v in cells %}
.ic v({{ n }})={{ v }}
{% endfor %}

.control
set noaskquit
tran 0.5n 10n
meas tran ileak avg i(VDD) from=8n to=10n
let ileak = -ileak
echo @ ileak $&ileak
{% for name, dev in probes %}
let {{ name }} = {{ dev }}
echo @ {{ name }} $&{{ name }}
{% endfor %}
.endc
.end
