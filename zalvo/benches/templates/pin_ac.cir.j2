{% include "_head.j2" %}

.include "{{ netlist }}"
* Input pin capacitance of {{ bank_name }} by a second method: small signal. The pin under test
* sits at {{ bias }} V with a 1 V AC source on it, every other input at 0 V (CLK low: the input
* latches transparent, as in the charge bench); C = |Im I| / (2 pi f) at {{ freq }} Hz.
VDD vdd 0 {vdd}
V{{ pin }} {{ pin }} 0 DC {{ bias }} AC 1
{% for n in tied %}
V{{ n }} {{ n }} 0 0
{% endfor %}
XDUT {{ dut_nets|join(" ") }} {{ bank_name }}

.control
set noaskquit
ac lin 1 {{ freq }} {{ freq }}
let cpin = abs(imag(i(V{{ pin }}))) / (2 * 3.141592653589793 * {{ freq }})
echo @ cpin $&cpin
.endc
.end
