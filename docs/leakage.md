# Standby leakage of the whole bank: hand analysis

The cell row (`leakage`, docs/limits.md section 6) holds one cell to 50 pA. What an always-on
customer pays is the supply current of the whole macro while idle, so the table has a second row,
`bank_leakage`: the bank idle (CLK and CE low, every input at 0 V, the array holding a
checkerboard, the output latches holding DOUT), total VDD current divided by the bits, at FF 3.6 V
125 C, limit 50 pA/bit (the figure as first requested), required for 16x16 and 64x32
(`zalvo bank leakage --words W --bits B`; the 8x8 bank is measured too, where the periphery
weighs most per bit). The bench takes the worse of DOUT all 1 and all 0 (the output drivers leak
through their wide p device while DOUT = 0); the Liberty carries both states as `leakage_power`.

Numbers below: `reports/devices.md` (single devices) and `reports/bank_leakage_zalvo_sram_16x16.md`
(`zalvo bank leakage --by-gate reports`: the current every p device of the idle bank draws from
VDD, grouped by gate), all schematic, FF 3.6 V 125 C.

## 0. Measured (schematic, FF 3.6 V 125 C, `zalvo bank leakage`)

| bank | DOUT = 1 (pA/bit) | DOUT = 0 (pA/bit) | row figure (worse) | margin to 50 pA/bit |
|---|---|---|---|---|
| 8x8 (`zalvo bank leakage --words 8 --bits 8`, design before the stepped DOUT driver, recorded here 2026-12-16) | 428.4 | 469.4 | 469.4 | -839 % (fails) |
| 16x16 (`zalvo bank leakage`, the same design and date) | 201.5 | 222.0 | 222.0 | -344 % (fails) |
| 16x16, planted fault `periphery-short` (the former `zalvo bank leakage --fault` option, the same design, 2026-12-16) | - | - | 227.1 | fails |
| 16x16 with the stepped DOUT driver of 2026-12-16 (as generated, `zalvo generate` characterization of 2026-12-16) | 234.7 | 257.4 | 257.4 | -415 % (fails) |
| 16x16 with the replica column, the skewed sense inverter and the faster front end (as generated, characterization of 2026-12-17) | 260.0 | 266.4 | 266.4 | -433 % (fails) |
| 8x8, the same design (`zalvo bank leakage --words 8 --bits 8`, 2026-12-17) | 551.1 | 564.1 | 564.1 | -1028 % (fails) |
| 64x32, the same design (its characterization, 2026-12-17) | 106.3 | 107.9 | 107.9 | -116 % (fails) |
| 16x16, the same design with planted fault 11 (`tests/faults/periphery_short.patch` on a copy of zalvo/, `zalvo bank leakage` from the copy, tests/test_bank_leakage.py, 2026-12-17, on 5b23e4a's design) | 270.9 | 277.4 | 277.4 | +4.1 % over the design: caught (the test asks for +1 %) |

The stepped DOUT driver (docs/bounce.md section 2) adds per bit two delay inverters, two NAND2,
two inverters and the tristate half, each leaking through its off network: +35 pA per bit at
DOUT = 0, +33 at DOUT = 1 against the single driver measured above (not broken down by gate yet:
`zalvo bank leakage --by-gate reports` does it). The gated periphery of section 4 would remove it
with the rest.

## 1. The budget

The array alone costs what the cell row measures, 43.4 pA/bit at the worse stored value (a
checkerboard averages the two values). At 50 pA/bit that leaves about 7 pA/bit for everything else:

| bank | bits | limit (nA) | array (nA, 43.4 pA/bit) | left for the periphery (nA) |
|---|---|---|---|---|
| 8x8 | 64 | 3.2 | 2.8 | 0.4 |
| 16x16 | 256 | 12.8 | 11.1 | 1.7 |
| 64x32 | 2048 | 102 | 89 | 13.6 |

## 2. What a device leaks at FF 3.6 V 125 C (reports/devices.md, per um of width)

| device | channel (D-S) | drain-body (junction + GIDL) | total off | stack of two |
|---|---|---|---|---|
| p, L = 0.50 (periphery) | 74.7 | 26.8 | 101.5 | 59.8 |
| p, L = 1.0 | 21.1 | 26.6 | 47.7 | 37.1 |
| p, L = 4.0 | 3.8 | 26.5 | 30.3 | 28.6 |
| n, L = 0.60 (periphery) | 28.1 | 1.2 | 29.3 | 8.9 |
| n, L = 2.0 | 13.8 | 0.6 | 14.4 | 6.8 |

Two facts decide the design. (1) An off p device whose drain sits at 0 V leaks 26.6 pA per um of
width from its n-well into its drain whatever its length: gate-induced drain leakage and the
drain junction, both set by the drain-to-well voltage, not by the channel. Long L or a stack only
removes the channel part (at most a factor 3.4 at L = 0.5); the floor stays. (2) The same width of
n device leaks three times less at minimum length and has almost no drain-body floor.

## 3. Where the idle 16x16 bank's current goes

In idle every gate output sits at a rail; a gate leaks through its off network, and an output at
0 V leaks through the full width of its p devices (channel + floor). Hand count of the off p width
with the outputs at 0 V (CLK, CE, inputs at 0 V: CKI, ENR, ENW, SAE, PREB, WEN0-3, 6 of the 8
predecode lines, every RWL/WWL at 0 V), times 101.5 pA/um, beside the measured by-gate table:

| block (16x16) | off p width at 0 V | hand (nA) | measured (nA) |
|---|---|---|---|
| wordline drivers, 32 x p 4.0/0.5 (every RWL and WWL low) | 128 um | 13.0 | 12.99 |
| input and output latches, 38 x 5 p 1.2/0.5 | 2-3 devices each | 9-14 | 12.08 |
| line drivers of the low control nets, 15 of 19 x p 4.8/0.5 | 72 um | 7.3 | 7.52 |
| DOUT drivers, 16 x p 4.0/0.5, DOUT = 0 | 64 um | 6.5 | 6.50 |
| sense inverters, 16 x p 0.6/0.5 (SOUT low) | 9.6 um | 1.0 | 1.64 |
| NAND2/NAND3/INV/INV2/delay gates | - | - | 2.90 |
| cell pull-ups, 512 x p 0.3/1.0 (array) | - | (array) | 7.45 |
| write drivers and RBL precharge: the array's bitline leakage and the write NANDs' n stacks | - | (array) | 5.77 |
| **total** (supply current 56.84 nA, 222.0 pA/bit) | | | 56.83 |

So the periphery draws about 44 nA against a budget of 1.7 nA: four times the array. Even with
every periphery p device made infinitely long the floor alone would remain: about 400 um of p
drains at 0 V x 26.6 pA/um = 10.7 nA, 42 pA/bit on top of the array. **No choice of lengths or
stacks meets the row for 16x16; for 64x32 (budget 13.6 nA, 128 wordline drivers alone 512 um of
p) neither.** The bias across those drains has to go.

## 4. What meets it: a gated periphery (design, not yet built)

- A sleep **header** (p) does not work here: its own width carries the periphery's read current
  (16 DOUT drivers into 50 fF, about 1.6 mA at SS 2.0 V), hundreds of um, and leaks 26.6-101 pA/um
  itself.
- A sleep **footer** (n, VSS side) does: the gated periphery's nodes float up to VDD, so no p drain
  sits at 0 V and the p floor disappears; the footer leaks as an n stack, 8.9 pA/um at L = 0.6. A
  footer of 2 x 100 um in series (about the read current at 0.1 V drop at SS 2.0 V) costs
  about 0.9 nA: inside the 16x16 budget with little to spare, comfortably inside the 64x32 one.
- With the periphery floating high, the array must be held from outside it: WWL and RWL must stay
  at 0 V, so the wordline drivers' pull-downs stay on the true VSS and their gates must be held
  high (a clamp on the true rails, gated by the always-on sleep signal); the wordline drivers'
  pull-ups then leak their floor (128 um at 16x16) unless they sit on their own n-well and rail,
  switched by a small header one driver wide (only one wordline is ever on). The write bitlines
  and RBL may float: with WWL and RWL at 0 V a cell does not see them.
- Wake-up: CE high switches the footer on; the input latches are transparent while CLK is low and
  re-acquire their inputs; the first CLK edge must wait for the virtual VSS to settle and for RBL
  to precharge. That recovery is a setup of CE to CLK in the Liberty, to be measured.
- Interface cost: DOUT is not held while CE is low (the output latches are in the gated domain) -
  a change the Verilog model, Liberty and datasheet must state once the gated periphery is built.

What the arithmetic of sections 1-3 leaves for it, and what this stop (2026-12-17) learned:

- The write bitlines do not float in a footer-gated periphery: the gated write NANDs' p devices
  (4 um each) out-leak the 16 cells' write-access devices and hold WBL/WBLB near VDD, so the
  array keeps its cell-row figure, about 43 pA/bit. At 16x16 the whole periphery, footer,
  wordline-driver wells and always-on control included, must stay under 1.7 nA (6.6 pA/bit):
  the 2 x 100 um footer alone is about 0.9 nA and 32 wordline drivers' floors 3.4 nA unless their
  wells are switched. The 16x16 row is therefore within reach only with switched wordline-driver
  wells and a margin of a few percent at best; real margin needs a cell that leaks less (the
  pull-up's 26.6 pA/um floor and the write access are most of its 43 pA).
- The transient bench (`zalvo bank leakage`, 10 ns from a fixed initial state) cannot measure a
  gated bank: the floating domain charges through picoamperes over milliseconds. A try with the
  periphery behind a footer (text surgery on the netlist, footer gate at 0 V) read 33.9 nA with
  DOUT = 1 and 68.6 nA with DOUT = 0 at 16x16 FF 3.6 V 125 C, figures of the initial state, not of
  the standby one. The gated design needs a DC operating point with node sets instead.
- Tried on 2026-12-17 (16x16 schematic, FF 3.6 V 125 C, a study outside the project): a transient
  of 10 ms with the step limit raised to 20 us reproduces the bench's figure on the bank as
  generated (68.2 nA at 1 ms and at 10 ms, 266.4 pA/bit, in 3-4 minutes), so a long transient is
  a valid standby bench for an ungated bank. With the periphery behind a 2 x 100 um footer and the
  wordline-driver pull-ups on a switched rail it is not: the first operating point took 20 minutes
  of gmin stepping, and from `uic` the solver crawled at 0.2-0.4 us steps (2 ms would take about
  five hours). A plain DC operating point of the ungated bank without node sets on every latch
  lands on a wrong solution (1.6 mA). The gated bench therefore wants an operating point with a
  node set on every latch and floating node of the gated domain, written by the generator that
  knows them.
- The same bench's initial operating point is what makes the 64x32 slow (eight decks still in it
  after more than an hour on shared cores, 2026-12-17). Starting from the fixed states with `uic`
  and settling 20 us instead was tried on the 16x16 at the four Liberty corners against the bench
  as it is: FF 3.6 V 125 C within 2 % (0.2446 uW both states; the bench 0.2396 / 0.2455), SS 2.0 V
  125 C +1.4 %, but FF 3.6 V -40 C +9 to +12 % and TT 3.3 V 27 C +130 %, and the two DOUT states came
  out the same: where the leakage is picoamperes the nodes have not settled in 20 us, and the output
  latches (fixed on one node) lose their state. Not a substitute; the next item has what is.
- Why the 64x32 decks never finished, and the bench that does (2026-12-17, schematic, `rusage`):
  at 16x16 (FF 3.6 V 125 C, one core) 98 % of the time was device loading, 323 Newton iterations,
  207 of them the initial operating point; at 32x16 the same 323 iterations took 721 s of loading
  against 55 s, thirteen times for twice the bank. The cost was the `.ic` lines: in every
  operating-point iteration ngspice clears the matrix row of each `.ic` node with a search over
  all nodes, so the work grows with the square of the bank (1088 `.ic` nodes at 32x16, 4256 at
  64x32). The bench now fixes each cell by a 1 mA current kick into its high node (bench only:
  above the on current of any cell device, so no other state holds), faded out from 1 to 5 ns,
  Gear integration (the kick's end rings under the trapezoidal rule), and reads the current over
  15-20 ns; only the output latches (one per bit) keep `.ic`. It also skips the plain Newton start
  (`.option noopiter`: from 0 V it never converges on a whole bank; 104 -> 58 s at 16x16 alone,
  the same current to the last printed digit). Against the `.ic` bench, the same netlists:
  16x16 FF 3.6 V 125 C 68.2037 / 66.5452 nA (DOUT = 0 / 1; the `.ic` bench 68.2044 / 66.5457),
  TT 3.3 V 27 C 0.1391 nA (DOUT = 1; 0.1389), 32x16 FF 3.6 V 125 C 95.4694 nA (95.4704); the current
  is flat to 0.01 % from 13 ns on. 32x16 in 167 s where the `.ic` deck took 740 s (both on
  shared cores). Kicking the low node too, or the output latches, does not work: a cell's low node
  pushed below ground leaves its read stack's middle node charged (+17 %, it discharges over
  milliseconds), and a kick on the latches made the DOUT = 1 operating point fail. Source
  stepping (`gminsteps=0`) lands on the same node voltages but leaves a 1e-12 S conductance from
  every node to ground in the transient (+23.6 nA at 16x16): the bench keeps gmin stepping.
- The skewed sense inverter of the read-path work of 2026-12-17 (p 2.0/0.5 where it was 0.6/0.5) sits with
  its drain at 0 V in idle (RBL precharged, SOUT low): the by-gate table puts 3.57 nA on the 16
  sense p devices of the 16x16 (223 pA each, where 0.6 um drew about 67 pA), plus 0.22 nA on the
  replica column's: about 10 pA/bit more at 16x16. A gated periphery recovers it (SOUT floats
  high); it buys about 1 ns of the 16x16's access at SS 2.0 V 125 C and 4 ns of the 64x32's.

The gated periphery is open work; the row stays failing until it is built, drawn, DRC/LVS clean and
re-measured. Planted fault 11, `periphery-short` (every periphery device drawn longer than the
reliability minimum moved back to it, a patch on a copy of the description), is caught by the
leakage test through its rise over the design (+4.1 %, section 0), not by the row, which the
design fails already.

## 5. The array's own share: a source bias in standby (study, 2026-12-17)

Section 1 leaves the periphery 7 pA/bit because the cells take 43 of the 50. A cell leaks less when
its sources sit a little above the substrate while it holds: the storage devices see body bias,
and the write and read access devices, whose gates stay at the true VSS (WWL = RWL = 0), see a
negative gate-source voltage. A study outside the project (the bitcell of the description with the
n sources on a node VSSV and the n bodies on VSS, WBL = WBLB = RBL = VDD, WWL = RWL = 0, DC
operating point, mean of a cell storing 1 and one storing 0, schematic):

| VSSV (V) | 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.6 |
|---|---|---|---|---|---|---|
| FF 3.6 V 125 C (pA per cell) | 42.1 | 25.7 | 23.0 | 21.8 | 20.9 | 19.7 |
| SS 2.0 V 125 C (pA per cell) | 6.69 | 4.21 | 3.86 | 3.73 | 3.64 | 3.50 |

The first 0.1 V takes 39 % off (the access devices' channel); beyond 0.2 V little is left to gain,
the rest being mostly the pull-up's drain-body floor (section 2). At 0.2 V the array costs about
23 pA/bit and the periphery gets 27 pA/bit instead of 7, which makes the gated periphery of
section 4 (about 5 pA/bit of its own by hand at 16x16) a design with margin rather than one at the
limit. The cell then holds 1.8 V at the 2.0 V corner, well above the 1.2 V retention row. What it
asks of the layout: the cells' n sources on their own rail (VSSV) apart from their substrate taps
(true VSS), a footer that ties VSSV to VSS while CE is high and a clamp that holds it near 0.2 V
while CE is low, and the wordline drivers' pull-downs on the true VSS. The hold SNM and the write
and read rows at the reduced cell voltage, and the wake-up of VSSV, are to be measured before it is
built; it is the companion of section 4 for the `bank_leakage` row.
