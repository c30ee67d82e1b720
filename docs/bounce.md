# Supply bounce: hand analysis, bench, results

Why: the bank runs from an unregulated 2.0-3.6 V rail through package pins. Every edge of a
driver draws a current pulse through the pin inductance, and every bit of a word switches at the
same moment by construction (one WEN per group, one SAE for all output latches). The row
`ground_bounce` (and `vdd_droop` beside it) holds the on-chip supplies within 5 % of VDD at
FF 3.6 V, the fastest corner, with the data correct. The model and the stagger rule are those of
*Técnicas de reducción del ruido de conmutación en circuitos integrados CMOS* (González Jiménez, UPC), section 7.1, and
*Estudi de la influència de les interconnexions en el disseny microelectrònic* (Moll Echeto, UPC), chapter 7; nothing of
them is restated here.

`zalvo hand` prints the hand numbers below (zalvo/hand/bounce.py); `zalvo bounce` runs the bench
(zalvo/benches/bounce.py, deck templates/bounce.cir.j2).

## 1. Hand analysis

### Inputs (the project's)

- Pin: 1 nH in series with VDD and 1 nH with VSS (the worked example of
  *Técnicas de reducción del ruido de conmutación*, section 7.1, also uses 1 nH). Pin resistance and the package's pin-to-pin capacitance are left out, which
  removes damping and decoupling: the bench is the pessimistic case.
- Device currents at FF 3.6 V -40 C (reports/devices.md, |Vgs| = |Vds| = 3.6 V): n at L = 0.6 um
  663 uA/um, p at L = 0.5 um 357 uA/um (between the 0.45 and 0.6 um rows).
- Loads from the Magic extraction of the bank (C only, coupling included; `make bank-pex`
  BANK_ARGS=...), summed over every capacitor on the net, outside the cells plus the extracted
  cell's own wiring times the words, plus the access drain junction (0.33 fF per cell, from its
  AD/PD) and the driver's own drains (about 4 fF):

  | net (extracted wiring + junctions) | 8 words | 16 words | 32 words | 64 words |
  |---|---|---|---|---|
  | WBL, fF | 28.0 | 42.6 | 71.8 | 130.1 |
  | WBLB (heavier: RBL and Q couple to it), fF | 34.7 | 53.7 | 91.8 | 167.8 |
  | DOUT: 50 fF load + 7.5 fF route + drains, fF | 61.5 | 61.5 | 61.5 | 61.5 |
  | WWL of 16 / 32 bits (wiring + 2 access gates 0.9/4.0 per cell, 4.65 fF/um^2), fF | 580 / 1160 | | | |
  | CKI, CKB, SAE, SAEB, WEN<g> (16 bits / 32 bits), fF | 66-80 / 117-148 | | | |
  | ENW, ENR (16 words / 64 words), fF | 85-112 / 295-399 | | | |

### The triangle model per driver

A driver of peak current I moving C by V draws a triangle of duration t = 2CV/I, so its peak
slope is dI/dt = 4CV/t^2 = I^2/(CV): at a given drive a *lighter* load gives a shorter, steeper
pulse. With N drivers in phase on one pin of inductance L the bounce is N L dI/dt. The worked
example of *Técnicas de reducción del ruido de conmutación*, section 7.1 (50 pF, 5 V, 5 ns: 40 A/us, 40 mV on 1 nH, 640 mV for 16) is
`tests/test_bounce.py::test_worked_example`.

| size, case (FF 3.6 V -40 C) | C (fF) | I (mA) | t (ns) | dI/dt per driver (A/us) | all bits in phase on 1 nH |
|---|---|---|---|---|---|
| 16x16 write, bitline pull-down (n 2 x 4.0/0.6 in series) | 53.7 | 1.33 | 0.29 | 9.1 | 146 mV (4.0 %) |
| 16x16 write, bitline restore (p 4.0/0.5) | 53.7 | 1.43 | 0.27 | 10.5 | 168 mV (4.7 %) |
| 16x16 read, DOUT falling, full driver (n 2.0/0.6) | 61.5 | 1.33 | 0.33 | 7.9 | 127 mV (3.5 %) |
| 16x16 read, DOUT rising, full driver (p 4.0/0.5) | 61.5 | 1.43 | 0.31 | 9.2 | 147 mV (4.1 %) |
| 8x32 write, restore of WBLB (35 fF) | 34.7 | 1.43 | 0.18 | 16.3 | 521 mV (14.5 %) |
| 8x32 / 64x32 read, DOUT falling / rising, full driver | 61.5 | 1.33 / 1.43 | 0.33 / 0.31 | 7.9 / 9.2 | 254 / 294 mV (7.1 / 8.2 %) |
| 8x32 / 64x32 read, DOUT falling / rising, first half only (stepped) | 61.5 | 0.66 / 0.71 | 0.67 / 0.62 | 2.0 / 2.3 | 64 / 74 mV (1.8 / 2.0 %) |
| 64x32 write, bitline restore | 167.8 | 1.43 | 0.85 | 3.4 | 108 mV (3.0 %) |

Per driver for 8 / 16 / 32 bits in phase (restore of WBLB): 8 words 130 / 261 / 521 mV, 16 words
84 / 168 / 337 mV, 32 words 49 / 99 / 197 mV, 64 words 27 / 54 / 108 mV.

Two consequences the model makes plain:

1. **The widest, shortest bank is the write case to fear, not the tallest**: with the same driver the
   short bitlines of 8 words give the steepest pulses. A full word of 32 bits at 8 words is the worst
   write; 64x32 has the slowest bitline edges and the most bits.
2. **The read does not shrink with the bank**: the DOUT load is the pin's, so the read bounce grows
   with the bits alone and a 32-bit read is twice a 16-bit one.

The internal drivers are not a concern at this level: a wordline driver (n 2.0/0.6, p 4.0/0.5)
charges 0.58 pF (16 bits) in t = 2.9 ns, dI/dt = 1.0 A/us, 1 mV on 1 nH; a line driver of the
control nets (n 2.4/0.6, p 4.8/0.5, 1.6-1.7 mA) into 85 fF gives t = 0.38 ns, 8.5 A/us, 8.5 mV, and
only a few switch together (CKI with CKB, ENW, SAE with SAEB).

### Where the model is pessimistic, where optimistic

- Only current that crosses the pins bounces the supplies. A bitline *pull-down* discharges a
  capacitance whose far plate is mostly VSS (substrate and wiring to VSS): the loop closes on the
  chip and little of it reaches the pins. The *restore* moves charge from VDD to a plate on VSS:
  that current is drawn across the rails and reaches the pins except for what the on-chip rail
  capacitance supplies. The DOUT current, to a load on the board, crosses the pins entirely: the
  point of *Estudi de la influència de les interconnexions*, chapter 7, that on-chip decoupling does not help output drivers.
- The drivers do not reach their saturation current instantly: their inputs (WEN lines, the
  output latch) have edges of 0.1-0.4 ns at FF, which caps dI/dt for the lightest loads.
- The on-chip capacitance between the rails C_chip and the two pins in series (2 nH) ring. The
  ringing of VDD - VSS inside measured by the bench (16x16, FF 3.6 V -40 C, extracted) is at
  1.5-1.6 GHz, which gives C_chip = 1/((2 pi f)^2 2 nH) = 5.3 pF, of which the extraction's explicit
  VDD-VSS wiring is 0.16 pF: the rest is the devices' junction and gate capacitance of every node
  held at a rail. Ringing period T_LC = 2 pi sqrt(2 nH x 5.3 pF) = 0.65 ns, of the order of the
  pulses themselves: a pulse of about T_LC/2 excites it most. A current injected into the inner
  VSS sees L in parallel with (C_chip in series with the VDD pin's L): L at low frequency, L/2 at
  high frequency, resonant in between. The hand number N L dI/dt can therefore be off by a factor
  0.5-1.5 either way; the bench decides.

## 2. The stagger: group count and skew

*Técnicas de reducción del ruido de conmutación*, section 7.1, gives two rules for skewing the halves of a bus: skew each group by at least its
current pulse, so that the pulses do not add; or skew by half the ringing period, so that the
second edge lands on the first minimum of the ringing of the first and the two cancel. With the
bank's numbers the second rule asks for T_LC/2 = 0.33 ns at 16x16 (C_chip = 5.3 pF), a value that moves
with the bank's size (C_chip grows with the array) and that no delay line can hold over PVT (the
design's delay inverters are 3.4 times slower at SS 2.0 V 125 C than at FF 3.6 V -40 C, the FO4 ratio of
reports/devices.md). The design uses the first rule, which only needs a minimum: at FF the write pulses
last 0.3-0.9 ns (table above; longer where the WEN edge is the slower, 0.66 ns 10-90 % at 16x16
and 1.1 ns at 8x32, measured), so one skew of two delay inverters (n 0.3/2.0, p 0.9/2.0), about
1.5 ns at FF -40 C, separates the groups' pulses with room, and the ringing (decay to < 1 mV in
about 2 ns, measured) of one group has nearly died before the next.

Group count: 4 (`write_groups`), the largest that divides every width of the family (8-32 bits)
into equal groups of at least 2; with the skew above only one group's pulse is on the pins at a
time, so the write bounce is that of bits/4 drivers.

Cost: the last group's write starts (and ends) 3 skews after the first, 4.5 ns at FF 3.6 V -40 C
(measured on the extracted 16x16, WEN0 to WEN3 rising: 4.47 ns). It shortens the time the last
group drives its bitlines inside the access pulse and delays its bitline restore after the pulse;
the datasheet and the Liberty's minimum period carry it per corner (section 4). The
characterization measures it on its own march of the extracted bank (first to last write-group
enable, both edges, at each Liberty corner; until 2026-12-17 it was taken from this bench's runs,
so a variant without them had none in its minimum period).

The DOUT stage: the output latches all open on one SAE edge, so a full-word read switches every
DOUT driver in phase into the board load, where on-chip capacitance does not help. Skewing
groups of output latches would delay the last group's data, which is the access time itself.
Instead each DOUT driver is two equal halves (the stepped, slew-controlled driver of
*Técnicas de reducción del ruido de conmutación*, section 7.1). With stagger on the second half is break-before-make: S1 = not SQ
through one small inverter, S1D = S1 through `out_step_stages` (2) delay inverters, its pull-up
gate NAND(S1, S1D) and its pull-down gate NOR(S1, S1D), so it floats while S1 and S1D disagree
and joins once the first half's pulse has passed (about 1.5 ns at FF). (Until 2026-12-16 the
step logic hung on SQ itself: NAND(not SQ, not SQD) and AND(SQ, SQD) with SQD = SQ delayed; the
inverter takes the delay line's long gate and a NAND off the output latch.) DOUT first moves on half the drive: by the
triangle model a quarter of the full driver's dI/dt (I^2/(CV) with I/2). At SS the first half
alone carries DOUT through VDD/2, so the access time pays only the half driver's extra delay. With
stagger off (`--no-stagger`, and planted fault 3) both halves are inverters on SQ: the plain
driver.

A first version drove the second half as a plain inverter from SQD. The halves then fought each
other for the whole step delay: at SS 2.0 V 125 C (5 ns of step) the DOUT slew went from 0.51 to
3.57 ns and the access time from 19.73 to 22.53 ns (extracted 16x16 march, 96 reads correct),
while at FF the bounce looked fine (the fight is a DC current, no dI/dt). The bounce bench alone
cannot see this; the access time can.

## 3. The bench

`zalvo bounce [--words W --bits B] [--corners=...] [--sweep] [--short] [--no-stagger]`
(zalvo/benches/bounce.py, deck zalvo/benches/templates/bounce.cir.j2).

- DUT: the bank's extracted layout (Magic, C only), trimmed as for the march (benches/trim.py:
  the accessed words complete, the other cells replaced by their extracted load). The on-chip
  capacitance between the rails is what that netlist has; nothing is added.
- Pin model (bench elements, the deck says so): `VDD vddp 0`, `LVDD vddp vddi 1n`, `LVSS vssi 0 1n`.
  The bank's VDD and VSS ports are the inner nodes vddi and vssi; node 0 is the board ground
  outside the VSS pin. The march deck ties the bank's VSS to node 0; this one must not, and a test
  checks that no bank port lands on node 0.
- Stimulus: the march's clock and input timing (benches/bank.py: 40 ns period at 3.3-3.6 V,
  90 ns below 2.5 V, inputs 5 ns before CLK with 0.2 ns edges), ideal sources referred to the board,
  and a 50 fF load on every DOUT to the board (the Liberty's load), so the DOUT current returns
  through the pins as on a board.
- Pattern on the top word A and its neighbour B (`main`): W B = 0, W A = 1..1, W A = 0, W A = 1..1,
  R B, R A, R B, R A. Every write moves one bitline of every bit whatever the data; every read after
  the first toggles every DOUT; B read back after the writes of A checks the neighbour. `short`
  keeps W B = 0, W A = 1..1, R B, R A, R B (the planted-fault test's). `sweep` reads words that differ
  from the last read in k = 1, 2, 4 ... bits, one falling and one rising read per k.
- Measured per cycle, in two windows: the inputs changing (from the input edge to 1 ns before CLK;
  the inputs' ringing has died to < 1 mV by then, measured) and the bank's own activity (1 ns
  before CLK to the next input change). Ground bounce = max |v(vssi)|, VDD droop = max
  |v(vddi) - VDD| (the larger of the dip and the overshoot), both against the board, in % of VDD;
  peak pin currents. The rows take the worst bank window of the pattern; a wrong DOUT at the end of
  any cycle after the first read makes the figure infinite (row fails). The inputs' window is
  reported apart: it is the bench's ideal 0.2 ns sources switching 20-40 input gates at once.
- Step: the solver's largest step TMAX = 20 ps (`--tmax`), 30 points per period of the pins' LC
  ringing (0.65 ns). The bench first ran at 100 ps, trusting the solver to shorten its steps at
  the edges by itself; the check against 20 ps (16x16, FF 3.6 V -40 C, short pattern, 2026-12-16)
  showed it does not do enough: reads 1.50 % ground / 2.34 and 2.55 % VDD in two runs of the same
  100 ps deck against 2.29 / 2.63 % at 20 ps (two 20 ps runs gave the same figures to the digit)
  and 2.15 / 2.40 % at 10 ps. At 100 ps the peaks fall between the solver's points and the step
  sequence (two OpenMP threads in the models, as the decks ran then) varied from run to run; 20 ps
  reads 6-10 % above 10 ps, on the safe side, at a third of its cost. 8x32 at FF 3.6 V -40 C:
  2.85 / 3.99 % (full pattern, 100 ps) against 4.03 / 4.85 % (short pattern, 20 ps). A 20 ps deck
  costs three times the 100 ps one (16x16 short pattern: 1105 s against 346-429 s of one core
  pair). The planted fault's test runs at the rows' 20 ps (section 5).
- Threads: every deck runs on one thread since 2026-12-17 (the project's `.spiceinit`, `set
  num_threads=1`; no deck sets its own), so a figure no longer depends on how OpenMP splits the
  model evaluations. Section 4 gives the rows re-measured so against the two-thread runs.

## 4. Results (extracted, trimmed bank; FF 3.6 V; % of VDD; worst cycle)

Bank window = from 1 ns before CLK to the next input change; the inputs' own window is listed
apart (section 3). Data correct in every run listed (DOUT checked at the end of every cycle after
the first read, the neighbour word read back).

### The design as generated (2026-12-17: replica-timed SAE, DOUT step logic off SQ)

The read-path work of 2026-12-17 changed what switches at a read: SAE now follows the replica column
(docs/limits.md section 14) and the DOUT step logic hangs on the output latch's Q through one
small inverter, feeding a NAND (pull-up) and a NOR (pull-down) instead of two NANDs and two
inverters (zalvo/cells/write_driver.py). Every figure below is a run of 2026-12-17 on the trimmed
extracted bank at the bench's 20 ps step, data correct in every run (`zalvo bounce`; the x32
banks with the short pattern, the 16x16 with the full one); reports/bounce.md has the peak pin
currents, the waveforms and the bits sweep.

| size | corner | writes ground / VDD | reads ground / VDD | margin of the worse row |
|---|---|---|---|---|
| 16x16 | FF 3.6 V -40 C | 0.63 / 0.58 | 2.29 / 2.22 | 54 % |
| 16x16 | FF 3.6 V 125 C | 0.46 / 0.45 | 0.79 / 0.97 | 81 % |
| 16x16 | TT 3.3 V 27 C (datasheet) | 0.37 / 0.33 | 0.85 / 0.94 | |
| 16x16 | SS 2.0 V 125 C (datasheet) | 0.21 / 0.21 | 0.24 / 0.20 | |
| 8x32 | FF 3.6 V -40 C | 0.73 / 0.65 | 4.26 / 4.18 | 15 % |
| 8x32 | FF 3.6 V 125 C | 0.32 / 0.32 | 1.55 / 1.94 | 61 % |
| 16x32 | FF 3.6 V -40 C | 0.80 / 0.72 | **4.38** / 4.23 | **12 %** |
| 16x32 | FF 3.6 V 125 C | 0.43 / 0.43 | 1.72 / 1.98 | 60 % |
| 32x32 | FF 3.6 V -40 C | 0.85 / 0.79 | 4.26 / 3.90 | 15 % |
| 32x32 | FF 3.6 V 125 C | 0.49 / 0.49 | 1.94 / 1.99 | 60 % |
| 64x32 | FF 3.6 V -40 C | 1.05 / 1.00 | 3.49 / 3.55 | 29 % |
| 64x32 | FF 3.6 V 125 C | 0.42 / 0.41 | 2.04 / 1.99 | 59 % |
| 16x16, stagger off | FF 3.6 V -40 C | 2.30 / 2.45 | 2.70 / 3.00 | (fault: passes, section 5) |
| 8x32, stagger off (the planted fault) | FF 3.6 V -40 C | 2.83 / 2.46 | 5.01 / **5.74** | fails, as it must |
| 64x32, stagger off | FF 3.6 V -40 C | 3.20 / 3.07 | 4.40 / **5.11** | fails |

Every size passes both rows at both FF temperatures with stagger on, the 16x32 full-word read
at FF 3.6 V -40 C setting the margin (ground 4.38 %, 12 %). Against the design of 2026-12-16 at
the same step (below) the x32 reads came down from 4.51-4.85 % to 4.18-4.38 % VDD droop: SAE now
opens the output latches while the sense outputs are still settling, so the 32 first halves do
not switch on one edge, and the step logic no longer loads Q. The tallest bank is the quietest
x32 (64x32 3.55 %): the reading here, not a separate run, is that its 2112 cells' junctions and
wiring add on-chip capacitance between the inner VDD and VSS. 12 % is margin, not much of it:
the next lever stays the first DOUT half (section 6).

Bounce against the number of DOUT bits switching (16x16, FF 3.6 V -40 C, 20 ps, `--sweep`:
reads on which 1, 2, 4, 8 and 16 bits toggle): ground 0.27, 0.31, 0.60, 1.18, 2.32 %; VDD 0.32,
0.32, 0.55, 1.09, 2.23 %; least-squares slopes 0.140 and 0.132 % of VDD per bit. The law is
linear in the number of switching outputs, as the tables 7.1-7.8 of *Estudi de la influència de les interconnexions*
(chapter 7) are; the slope times 32 bits
is 4.5 % (ground) and 4.2 % (VDD), what the x32 banks measure on their full-word reads
(3.9-4.4 %).

### The same runs on one thread per deck (2026-12-18)

The table above ran its decks on two OpenMP threads each. Every run of reports/bounce.md was made
again with one thread per deck (commit a2465ca, 2026-12-18, `zalvo bounce` as the report's run
column names each, 20 ps, the decks three to four side by side on a shared 8-core machine; data
correct in every run). reports/bounce.md and `reports/bounce_figures.json` (the rows' figures for
`zalvo spec --unmet`) are these runs.

| size | corner | reads ground / VDD, one thread | the same, two threads (above) | change |
|---|---|---|---|---|
| 16x16 | FF 3.6 V -40 C | 2.29 / 2.21 | 2.29 / 2.22 | VDD -0.01 |
| 16x16 | FF 3.6 V 125 C | 0.79 / 0.97 | 0.79 / 0.97 | none |
| 16x16 | TT 3.3 V 27 C | 0.85 / 0.94 | 0.85 / 0.94 | none |
| 16x16 | SS 2.0 V 125 C | 0.24 / 0.20 | 0.24 / 0.20 | none |
| 8x32 | FF 3.6 V -40 C | 4.26 / 4.19 | 4.26 / 4.18 | VDD +0.01 |
| 8x32 | FF 3.6 V 125 C | 1.55 / 1.94 | 1.55 / 1.94 | none |
| 16x32 | FF 3.6 V -40 C | 4.38 / 4.24 | 4.38 / 4.23 | VDD +0.01 |
| 16x32 | FF 3.6 V 125 C | 1.72 / 1.98 | 1.72 / 1.98 | none |
| 32x32 | FF 3.6 V -40 C | 4.27 / 3.91 | 4.26 / 3.90 | +0.01 / +0.01 |
| 32x32 | FF 3.6 V 125 C | 1.94 / 1.99 | 1.94 / 1.99 | none |
| 64x32 | FF 3.6 V -40 C | 3.49 / 3.56 | 3.49 / 3.55 | VDD +0.01 |
| 64x32 | FF 3.6 V 125 C | 2.04 / 1.99 | 2.04 / 1.99 | none |
| 16x16, stagger off | FF 3.6 V -40 C | 2.71 / 3.00 | 2.70 / 3.00 | ground +0.01 |
| 64x32, stagger off | FF 3.6 V -40 C | 4.39 / 5.13 | 4.40 / 5.11 | -0.01 / +0.02 |

At the 20 ps step the thread count moves no figure by more than 0.02 % of VDD; the margins and
verdicts above stand (the x32 reads at FF 3.6 V -40 C set the margin, 16x32 ground 4.38 %, 12 %).
The writes moved by at most 0.02 % of VDD, except the 16x16 at FF 3.6 V -40 C: 0.61 / 0.64 %
against 0.63 / 0.58 % (its write droop 0.06 higher on one thread, a tenth of the read's). The bits sweep (16x16, FF 3.6 V
-40 C) repeats to the digit: ground 0.27, 0.31, 0.60, 1.18, 2.32 %, VDD 0.32, 0.32, 0.55, 1.09,
2.23 %, slopes 0.140 and 0.132 %/bit. The 16x16 at FF 3.6 V -40 C ran twice on one thread (the
rows' run and the sweep's): the same figures to the last digit saved.

### The design of 2026-12-16 (word-tracking SAE delay; history)

`zalvo bounce --words W --bits B` on the trimmed extracted bank, full pattern; every figure from a
run of 2026-12-16 (reports/bounce.md has the table with the peak pin currents, the waveforms and
the bits sweep). Rows: `ground_bounce` / `vdd_droop`, limit 5 % at FF 3.6 V. **This table ran at
TMAX = 100 ps, which reads the peaks low (section 3); the 20 ps figures follow it.**

| size | corner | writes ground / VDD | reads ground / VDD | stagger cost (ns) | margin of the worse row |
|---|---|---|---|---|---|
| 16x16 | FF -40 C | 0.60 / 0.60 | 1.52-1.59 / 2.65-2.66 | 4.52 | 47 % |
| 16x16 | FF 125 C | 0.34 / 0.35 | 1.14 / 1.35 | 7.73 | 73 % |
| 16x16 | TT 3.3 V 27 C | 0.35 / 0.35 | 1.09 / 1.42 | 6.66 | (datasheet) |
| 16x16 | SS 2.0 V 125 C | 0.13 / 0.11 | 0.23 / 0.16 | 17.92 | (datasheet) |
| 8x32 | FF -40 C | 0.80 / 0.65 | 2.85 / 3.99 | 4.75 | 20 % |
| 8x32 | FF 125 C | 0.33 / 0.30 | 1.86 / 2.22 | 8.15 | 56 % |
| 16x32 | FF -40 C | 0.76 / 0.75 | 2.99 / **4.03** | 4.51 | 19 % |
| 16x32 | FF 125 C | 0.35 / 0.33 | 1.55 / 2.31 | 7.72 | 54 % |
| 32x32 | FF -40 C | 1.03 / 0.94 | 2.35 / 3.22 | 4.65 | 36 % |
| 32x32 | FF 125 C | 0.37 / 0.39 | 1.90 / 2.15 | 8.00 | 57 % |
| 64x32 | FF -40 C | 0.77 / 0.81 | 2.94 / **4.15** | 5.23 | **17 %** |
| 64x32 | FF 125 C | 0.37 / 0.39 | 1.62 / 2.44 | 8.98 | 51 % |
| 16x16, stagger off | FF -40 C | 2.64 / 2.29 | 2.86 / 3.04 | 0 | 39 % |
| 64x32, stagger off | FF -40 C | 2.97 / 3.01 | 4.35 / **5.34** | 0 | **fails** |

At 20 ps (the bench's step now), writes / reads:

| size | corner, pattern | ground (%) | VDD (%) | margin of the worse row |
|---|---|---|---|---|
| 16x16 | FF -40 C, full (and short: the same to the digit) | 0.60 / 2.29 | 0.63 / 2.63 | 47 % |
| 16x16 | FF 125 C, full | 0.35 / 1.06 | 0.35 / 1.05 | 79 % |
| 16x16, stagger off | FF -40 C, full | 2.60 / 2.80 | 2.37 / 2.79 | 44 % |
| 8x32 | FF -40 C, short | 0.75 / 4.03 | 0.68 / **4.85** | **3 %** |
| 16x32 | FF -40 C, short | 0.74 / 3.74 | 0.77 / 4.51 | 10 % |
| 32x32 | FF -40 C, short | 0.99 / 2.81 | 0.92 / **4.83** | **3 %** |

The 16x16 meets both rows with margin; the x32 reads pass by 3-10 %, which is no margin, and
64x32 at 20 ps is not measured (a 64x32 short deck at 20 ps, started and stopped, covered 9 of
240 ns in its first quarter hour on a loaded machine: hours), nor the x32 at FF 125 C. At 100 ps every x32
variant and 16x16 passed both rows at both FF temperatures with the data correct, the worst
being the VDD droop of the 64x32 full-word read at FF 3.6 V -40 C, 4.15 %, set by all 32 DOUT
first halves rising together; scaled by the 8x32's 20 ps / 100 ps ratio (4.85 / 3.99) it would
be about 5.0 %. The x32 full-word read therefore needs a gentler first DOUT step before the rows
can be called met (section 6). At 100 ps the x32 reads spread from 3.2 to 4.2 % with no order
in the word count: the read current is the DOUT drivers' and the step logic's, the same at every
height, and where its peak falls on the pin's ringing decides the rest. The writes grow a little
with the height (0.65 % at 8x32 to 0.94 % at 32x32, VDD) and stay under a quarter of the limit.
The 16x16 FF -40 C 100 ps deck ran twice and gave 1.52 / 2.65 % and 1.59 / 2.66 %, its short
pattern twice 2.34 and 2.55 % VDD: at 100 ps the step sequence (two OpenMP threads in the models)
changes from run to run, one more reason for the 20 ps step.

Bounce against the number of DOUT bits switching (16x16, FF 3.6 V -40 C, 100 ps, `--sweep`: reads on
which 1, 2, 4, 8 and 16 bits toggle): ground 0.23, 0.23, 0.36, 0.78, 1.39 %; VDD 0.21, 0.32,
0.64, 1.28, 2.37 %; least-squares slopes 0.081 % (2.9 mV) and 0.146 % (5.3 mV) per bit. The
offset at one bit is the read machinery; the law is linear in the number of switching outputs,
as the tables 7.1-7.8 of *Estudi de la influència de les interconnexions* (chapter 7) are. The slope on VDD times 32 bits is 4.7 %, close to what the 8x32
measures at 20 ps (4.85 %): the sweep ran at 100 ps, which reads low, and is to be re-run at 20 ps
before its line is used as a bound.

### Earlier designs (history: why the DOUT stage is stepped)

| size | design | corner | writes ground / VDD | reads ground / VDD | inputs ground / VDD | peak I(VSS pin) write / read (mA) | stagger cost (ns) |
|---|---|---|---|---|---|---|---|
| 8x32 | stagger on, first stepped DOUT (halves fighting, section 2) | FF -40 C | 0.84 / 0.65 | 1.95 / 2.33 | 2.83 / 2.86 | 6.2 / 23.4 | 4.67 |
| 8x32 | the same | FF 125 C | 0.32 / 0.30 | 0.97 / 1.00 | 2.23 / 2.24 | 3.7 / 15.1 | 8.00 |
| 16x16 | the same | FF -40 C | 0.69 / 0.56 | 1.01 / 1.01 | 1.94 / 1.90 | 3.6 / 11.9 | 4.52 |
| 16x16 | the same | FF 125 C | 0.33 / 0.34 | 0.57 / 0.43 | 1.45 / 1.44 | 2.8 / 7.5 | 7.73 |
| **8x32** | **stagger on, break-before-make step (as generated)** | **FF -40 C** | 0.81 / 0.64 | **2.75 / 4.30** | 2.76 / 2.80 | 6.4 / 18.6 (VDD pin 29.2) | 4.67 |
| 8x32 | stagger on, break-before-make step (as generated) | FF 125 C | 0.31 / 0.29 | 1.65 / 2.05 | 2.11 / 2.09 | - | 8.00 |
| **16x16** | **stagger on, break-before-make step (as generated)** | **FF -40 C** | 0.61 / 0.59 | 1.52 / 2.65 | 2.03 / 1.80 | 3.4 / 9.7 (VDD pin 15.0) | 4.52 |
| 8x32 | stagger off, one full DOUT driver (before the stepped DOUT driver) | FF -40 C | 2.86 / 2.55 | **5.55** / 4.62 | 2.81 / 2.93 | 19.6 / 32.5 | 0 |
| 8x32 | stagger off (planted fault, halves together), short pattern | FF -40 C | 2.58 / 2.59 | **5.45 / 5.01** | 2.36 / 2.89 | - | 0 |
| 16x16 | stagger off, one full DOUT driver | FF -40 C | 2.61 / 2.31 | 2.75 / 3.09 | 1.94 / 1.91 | 12.5 / 17.0 | 0 |

Rows with the design as generated (break-before-make step; 8x32 FF 3.6 V -40 C, the worst case
by the analysis): ground bounce 2.75 % (margin 45 % under 5 %) and VDD droop 4.30 % (margin 14 %),
both on the full-word read, data correct. The droop is set by all 32 DOUT rising on their first
halves plus the step logic switching at once (peak 29 mA through the VDD pin, 1 ns after SAE); the
second halves join 1.5 ns later with a smaller dip (3.1 %). 14 % is thin: the next step is a first
half smaller than the second (the first pulse scales with the square of its drive), which costs
a little access time at SS; not done for lack of time (section 6). The first stepped version
looked better at FF (1.95 % / 2.33 %) only because its halves fought, which limited the current
into the load and cost 2.8 ns of access at SS (section 2). 16x16 with the break-before-make step:
1.52 % / 2.65 % (margins 70 % / 47 %). 8x32 at FF 3.6 V 125 C with the break-before-make step: 1.65 % / 2.05 % on the reads, 0.31 / 0.29 %
on the writes, data correct, stagger cost 8.00 ns (16x16 at 125 C not re-run with it: 0.57 % /
0.43 % with the first stepped version).

What the numbers say:

- The read with every DOUT driver in phase is the case that fails: 5.55 % at 32 bits (VSS, all
  DOUT falling) against 2.75 % at 16 bits, the doubling the hand analysis predicts. The stepped
  driver brings the 32-bit read to 2.75 % (VSS) and 4.30 % (VDD); part of the read's figure is the
  read machinery itself (a read with no DOUT toggling bounced 1.37 % in the same run: RWL, RBL
  precharge, SAE/SAEB and the output latches).
- The write without stagger stays under 5 % at the sizes measured (2.86 % at 8x32, 2.61 % at 16x16):
  the stagger cuts it to 0.84 % (8x32) and 0.69 % (16x16), a factor 3.4-3.8, as four groups
  should. Sized for their write time, the write drivers alone do not need the stagger to meet 5 %;
  it buys margin on the write and carries the DOUT step, and it costs 4.5-4.7 ns (FF -40 C) to 7.7-8.0 ns
  (FF 125 C) of write window (first to last group enable), which the Liberty's minimum period
  includes.
- The planted fault ("stagger removed": write groups in phase and both DOUT halves together) fails
  the row on the x32 read (section 5); on 16x16 it would not (2.75 %), which is why the fault is
  planted at 32 bits, on the 8-word bank, the cheapest x32 to simulate.
- The inputs' window (2.2-2.9 %) is the bench's ideal sources: 32 DIN, the address and WE switching
  with 0.2 ns edges, whose gate-charging current returns through the bank's pins. It is not the
  bank's doing and not in the rows; a system that drives the inputs from logic on the same pins
  must count it.

Hand analysis against the bench (FF 3.6 V -40 C, VSS, all bits in phase):

| case | hand N L dI/dt | bench | bench / hand |
|---|---|---|---|
| 16x16 read, full driver, DOUT falling | 127 mV (3.5 %) | 99 mV (2.75 %) | 0.78 |
| 8x32 read, full driver, DOUT falling | 254 mV (7.1 %) | 200 mV (5.55 %) | 0.79 |
| 8x32 read, full driver, DOUT rising (VDD) | 294 mV (8.2 %) | 166 mV (4.62 %) | 0.57 |
| 8x32 read, stepped driver (first version) | 64 mV (1.8 %) first half | 70 mV (1.95 %), of which about 60 mV without DOUT | - |
| 16x16 write restore, no stagger | 168 mV (4.7 %) | 94 mV (2.61 %) | 0.56 |
| 8x32 write restore, no stagger | 521 mV (14.5 %) | 103 mV (2.86 %) | 0.20 |

The reads agree within 20-45 %: the DOUT current crosses the pins whole, as the model assumes;
the bench is lower because part of the falling current returns through C_chip and the VDD pin
(the two pins in parallel above the ringing frequency) and the driver's current does not rise
as a perfect triangle. The writes are two to five times lower than the triangle: the bitline
*pull-down* loop closes on the chip (no pin current), and the restore current of the short
bitlines cannot rise faster than the WEN line that turns the drivers on (0.66 ns 10-90 % at 16x16,
1.1 ns at 8x32, measured, against the triangle's 0.18-0.27 ns); the lighter the bitline, the
more the model overstates. The hand model is therefore the right tool for the reads and an upper
bound for the writes, and the rule "the widest, shortest bank is the worst write" holds only in
that bound: measured, 8x32 and 16x16 write within 10 % of each other.

### What the DOUT step costs in access time (extracted 16x16 march, SS 2.0 V 125 C, 96 reads correct)

| DOUT stage | access rise / fall (ns) | DOUT slew (ns) | access_time row (<= 20 ns) |
|---|---|---|---|
| one full driver (committed macro, before the stepped DOUT driver) | 18.62 / 19.73 | 0.51 | pass, 1.3 % margin |
| first stepped version (halves fighting) | 22.53 / 22.45 | 3.57 | fail |
| break-before-make step, SAE delay of 7 stages (the stepped DOUT driver alone) | 20.32 / 21.37 | 0.93 | fail by 1.37 ns |
| break-before-make step with the word-tracking SAE delay of 2026-12-16 (4 stages at 16 words) | 18.11 / 19.16 | 0.93 | pass, 4.2 % margin |
| **step logic off SQ, replica-timed SAE and the faster front end (2026-12-17, as generated)** | **14.89** (RC extraction 16.68) | | **pass, 25.6 % margin (RC 16.6 %)** |

The half driver moves DOUT through VDD/2 more slowly at SS, and SQ now also drives the step
logic (the first delay inverter's long gate, a NAND): +1.6-1.7 ns. The two rows pull against each
other: the FF bounce wants a weak first step, the SS access a strong one (the devices carry 5.7
times more current at FF 3.6 V -40 C than at SS 2.0 V 125 C). The word-tracking SAE delay of 2026-12-16
paid it back: the generated bank meets the access row at 19.16 ns (macros/zalvo_sram_16x16,
characterization of 2026-12-16, C-only extraction). 4.2 % is a thin margin; the
access target (18 ns on the RC extraction) and the ways left to reach it are the read-path work
(docs/limits.md section 15): take the step logic off
SQ (one unit inverter from SQ feeding the delay line and the NANDs), a first half sized between
the two limits, or the SAE slack, which the extracted bank shows larger than the schematic sense
bench does (a probe of the extracted 16x16 at SS 2.0 V 125 C: RBL through VDD/2 2.9 ns after RWL,
SAE 5.0 ns after that, DOUT 3.9 ns after SAE).

## 5. Planted fault and CI

Planted fault 3, `stagger-removed` (`tests/faults/stagger_removed.patch`), is a patch that the
test applies to a copy of zalvo/: the circuit generators ignore the stagger the description asks
for (write groups enabled together, both DOUT halves driven together) while the description, and
so the rows the figures count in, still says stagger on. `tests/test_bounce_bench.py::
test_stagger_removed_fails_the_bounce_row` runs `zalvo bounce --words=8 --bits=32
--corners=ff_3.6V_-40C --short` (the bench's own 20 ps step, the step of the rows) from the
patched copy in its own build folder, and requires the patched bank to fail the `vdd_droop` row
while the bank as generated stays under the same 5 % limit by the committed figures of the same
command made on today's netlist (`reports/bounce_figures.json`, keyed by the netlist's
fingerprint: a changed netlist leaves no figure and fails the test);
`test_stagger_removed_fails_the_ground_bounce_row` judges the same run on `ground_bounce`, the
row the fault was first checked on. (Until 2026-12-19 the design's deck ran beside the fault's in
every CI run; its committed figures took its place to keep CI within its hour.) The patched deck
took about 33 minutes of processor time in CI's run of 6a95256 (2026-12-20, five decks on two
cores); at 100 ps the same deck took 10 minutes on one core and read 5.10 % droop and 4.49 % ground, under the limit, so the
coarse step cannot stand in for it.

The same two commands on one thread per deck (commit 4a7de17, 2026-12-17, each pinned to one core
of the 8-core machine, shared with other runs, 29-32 minutes each): with the patch ground bounce 5.02 % and VDD
droop 5.74 % on the read (writes 2.83 / 2.46 %), as generated 4.26 / 4.19 % (writes 0.73 /
0.65 %), data correct in both. The droop row fails by 15 % of its limit with the patch and passes
with 16 % margin without it; the ground row fails by 0.4 % of its limit with the patch, a thin
verdict that stays in the tests as written. The earlier runs below were at 50 ps, chosen for CI's time.

The 50 ps run on 5b23e4a's design (2026-12-17, two OpenMP threads per deck, both on two free
cores of the 8-core machine, 8 minutes,
extracted and trimmed, data correct in both): with the patch VDD droop 5.34 % and ground bounce
4.73 % on the read (writes 2.40 / 2.82 %), write stagger measured by the deck -0.004 ns; as
generated 3.90 / 4.32 % on the read (writes 0.64 / 0.75 %), stagger 4.65 ns. The droop row fails
by 7 % of its limit with the patch and passes with 22 % margin without it. At the bench's own
20 ps the same unstaggered bank read 5.74 % droop and 5.01 % ground (a run of the earlier
`--fault` option on the same design, 2026-12-17), the same bank with stagger 4.18 / 4.26 %; at
100 ps the unstaggered read 5.05 % droop and 4.77 % ground (the coarse step reads low, section 3),
too close to the limit for a detector, which is why the test then ran at 50 ps and checked the
droop only (20 ps took 26 minutes of CI's two cores for the fault alone, 50 ps 13); the ground
row's case was put back at 20 ps as above.

Where the fault matters: only at 32 bits. At 16 bits the unstaggered bank stays under 5 %
(16x16 FF -40 C, as generated: writes 2.30 / 2.45 %, reads 2.70 / 3.00 %), so a fault planted
there could not be caught; like every size measured, the unstaggered banks do not fail on their
write (the write drivers, sized for their write time, need the stagger for margin, not to meet
5 %).

## 6. Not done

- **Margin on the x32 reads** (12-16 % at FF 3.6 V -40 C): the lever is the first DOUT half (a
  first half smaller than the second, or a slew-limited gate drive of it), paid in access time at
  SS 2.0 V 125 C, where the 16x16 now has 16.6 % (RC extraction) and the 64x32 none
  (docs/variants.md).
- The bits sweep ran at FF 3.6 V -40 C on the 16x16 only.
