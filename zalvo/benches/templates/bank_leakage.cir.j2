{% include "_head.j2" %}

* the plain Newton start from 0 V never converges on a whole bank: go to gmin stepping at once;
* gear integration: the kicks below end in trapezoidal ringing of the supply current otherwise
.option noopiter method=gear
.include "{{ netlist }}"
* Idle leakage of {{ bank_name }}: CLK and CE low, every input at 0 V (RBL precharged, write
* bitlines high), the output latches holding DOUT = {{ dout }}.
VDD vdd 0 {vdd}
{% for n in tied %}
V{{ n }} {{ n }} 0 0
{% endfor %}
XDUT {{ dut_nets|join(" ") }} {{ bank_name }}
* Every cell and output latch starts in a defined state (cells: checkerboard): a DC solution with
* a latch at its metastable point would report its crowbar current as leakage. The output latches
* are fixed by .ic; the cells by a current kick into their high node (bench only), which holds the
* state in the initial operating point and fades out from {{ kick_end[0] }} to {{ kick_end[1] }} ns; the
* current is read once every node has settled. Not .ic for the cells: ngspice clears the row of
* every .ic node in every operating-point iteration with a search over all nodes, a cost that
* grows with the square of the bank (docs/leakage.md).
{% for n, v in latches + (cells if ic_cells else []) %}
.ic v({{ n }})={{ v }}
{% endfor %}
{% for n, v in cells if v > 0 and not ic_cells %}
IK{{ loop.index }} 0 {{ n }} PWL(0 {{ kick }} {{ kick_end[0] }}n {{ kick }} {{ kick_end[1] }}n 0)
{% endfor %}

.control
set noaskquit
tran 0.5n {{ window[1] }}n
meas tran ileak avg i(VDD) from={{ window[0] }}n to={{ window[1] }}n
let ileak = -ileak
echo @ ileak $&ileak
{% for name, dev in probes %}
let {{ name }} = {{ dev }}
echo @ {{ name }} $&{{ name }}
{% endfor %}
.endc
.end
