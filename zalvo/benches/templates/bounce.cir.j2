{% include "_head.j2" %}

.include "{{ netlist }}"
* Solver aid (bench only): 1 Tohm from every node to ground. Without it the extracted 64x32 at
* SS 2.0 V 125 C stops at its first step (timestep too small); 2 pA at 2 V beside mA of pin current.
.option rshunt=1e12
* Supply bounce of {{ bank_name }}: {{ cycles|length }} cycles of {{ clock.period_ns }} ns (CLK high {{ clock.high_ns }} ns),
* inputs change {{ setup_ns }} ns before each rising CLK edge, edges {{ edge_ns }} ns.
*
* Pin model (bench elements, not part of the bank): the bank's VDD and VSS reach the board only
* through {{ pin_l_nh }} nH each. Node 0 is the board ground, outside the VSS pin; vddi and vssi
* are the supplies on the chip. The only capacitance between vddi and vssi is what the extracted
* layout (or the schematic devices) has: no decoupling capacitor is added.
* The sources and the DOUT loads ({{ load_ff }} fF, off chip) are ideal bench elements referred to the
* board ground, so the DOUT current loop closes through the pins as on a board.
VDD vddp 0 {vdd}
LVDD vddp vddi {{ pin_l_nh }}n
LVSS vssi 0 {{ pin_l_nh }}n
{% for name, pwl in sources %}
V{{ name }} {{ name }} 0 {{ pwl if pwl.startswith("PULSE") else "PWL(" ~ pwl ~ ")" }}
{% endfor %}
{% for name in outputs %}
C{{ name }} {{ name }} 0 {{ load_ff }}f
{% endfor %}
XDUT {{ dut_nets|join(" ") }} {{ bank_name }}

.control
set noaskquit
save {{ saves|join(" ") }}
tran {{ step }} {{ t_stop_ns }}n 0 {{ tmax }}
* per cycle, two windows: the inputs changing (bench sources) and the bank's own activity from
* {{ settle_ns }} ns before the CLK edge to the next input change. Inner ground and inner VDD against the
* board; peak pin currents in the bank window.
{% for c in windows %}
meas tran gimax{{ c.k }} max v(vssi) from={{ c.t_in }}n to={{ c.t0 }}n
meas tran gimin{{ c.k }} min v(vssi) from={{ c.t_in }}n to={{ c.t0 }}n
meas tran dimax{{ c.k }} max v(vddi) from={{ c.t_in }}n to={{ c.t0 }}n
meas tran dimin{{ c.k }} min v(vddi) from={{ c.t_in }}n to={{ c.t0 }}n
meas tran gmax{{ c.k }} max v(vssi) from={{ c.t0 }}n to={{ c.t1 }}n
meas tran gmin{{ c.k }} min v(vssi) from={{ c.t0 }}n to={{ c.t1 }}n
meas tran dmax{{ c.k }} max v(vddi) from={{ c.t0 }}n to={{ c.t1 }}n
meas tran dmin{{ c.k }} min v(vddi) from={{ c.t0 }}n to={{ c.t1 }}n
meas tran imax{{ c.k }} max i(lvss) from={{ c.t0 }}n to={{ c.t1 }}n
meas tran imin{{ c.k }} min i(lvss) from={{ c.t0 }}n to={{ c.t1 }}n
meas tran jmax{{ c.k }} max i(lvdd) from={{ c.t0 }}n to={{ c.t1 }}n
meas tran jmin{{ c.k }} min i(lvdd) from={{ c.t0 }}n to={{ c.t1 }}n
{% for m in ("gimax", "gimin", "dimax", "dimin", "gmax", "gmin", "dmax", "dmin", "imax", "imin", "jmax", "jmin") %}
echo @ {{ m }}{{ c.k }} $&{{ m }}{{ c.k }}
{% endfor %}
{% endfor %}
{% if stagger %}
* write-driver stagger: first to last group enable, rising and falling (the write-time cost)
{% for ln in stagger %}
{{ ln }}
echo @ {{ ln.split()[2] }} $&{{ ln.split()[2] }}
{% endfor %}
{% endif %}
* data: DOUT at the end of every cycle after a read
{% for m in checks %}
meas tran {{ m.name }} find v({{ m.node }}) at={{ m.t_ns }}n
echo @ {{ m.name }} $&{{ m.name }}
{% endfor %}
* waveforms for the report: inner supplies, pin currents, clock, group enables
set wr_singlescale
set wr_vecnames
wrdata {{ wave_file }} {{ waves|join(" ") }}
.endc
.end
