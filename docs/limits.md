# Limits: hand analysis of the specification table (first milestone)

This note confirms or revises, once, every row of the specification table (`zalvo/spec.toml`).
After it the table is fixed; a limit changes later only with a written engineering reason here.

Where the numbers come from (all runs made for this note, kit PSP models, schematic unless said):

- device currents: `zalvo devices` -> `reports/devices.md` (single W = 0.30 um devices, |Vgs| = |Vds| = VDD
  for "on", Vgs = 0 and |Vds| = VDD for "off");
- model constants: `libs.tech/ngspice/models/sg13g2_moshv_parm.lib` (tox 7.43 nm n / 6.95 nm p;
  junction cjorbot 0.86 fF/um^2, sidewall 0.025 fF/um);
- cell figures: `zalvo bench` -> `reports/bitcell.md`; layout figures: Magic extraction of our cell
  (`make pex`, 4.89 x 6.00 um layout);
- rule values: the kit's `sg13g2_tech_mod.json` through `zalvo.tech`.

Outcome: every limit of the brief is **confirmed**; none is revised. Two kit facts shape the design
rather than the limits: the leakage row fixes the channel lengths (section 6), and the 3.3 V rating
of the devices needs the reliability argument of section 12 for the 3.6 V end of the rail.

## 1. Hold SNM >= 15 % VDD (confirmed)

A hold cell is two inverters with the write access device off. With pull-up W/L 0.30/1.00 and
pull-down 0.30/1.20 the inverter switches where the off-state pull-down and pull-up currents balance:
at TT 3.3 V the p device gives 32.4 uA and the n device (L = 1.2) 76 uA per 0.3 um at full bias, so
the trip point sits below VDD/2, at about 0.34 VDD (measured 1.12 V at 3.3 V). The square in the
smaller lobe of ideal steep inverters is min(Vm, VDD - Vm) = 0.34 VDD; the finite gain of the
transition region takes some of it. Expected 25-35 % of VDD, measured 31.7-38.6 % over the CI corners;
mismatch sigma of Vth is 7 mV / sqrt(0.36 um^2) = 12 mV (n) and 4.5 mV / sqrt(0.30) = 8 mV (p),
under 1 % of VDD, so the MC bound stays far above 15 %. The brief's 15 % is an ordinary robust
figure for a low-noise always-on array; confirmed.

## 2. Write trip >= 10 % VDD (confirmed; it sets the access device)

The write pulls the high node down through the access device (source at the 0 V bitline, Vgs = V(WWL))
against the pull-up. With a weak pull-up the cell flips once WWL passes the access threshold plus
a few hundred mV: about 1.0-1.1 V at 2.0 V, a margin near 45 %. The margin therefore depends on the
access/pull-up current ratio only when the two are comparable. The planted fault (access shrunk to
minimum width) must drop the margin below 10 % at 2.0 V, so the cell is sized where the ratio
matters: pull-up W/L = 0.30, access W/L = 0.9/4.0 = 0.225, fault 0.3/4.0 = 0.075. A sizing sweep
(2.0 V, sf -40 C / ss 125 C / sf 125 C / ss -40 C) gave:

| access W/L (um) | margin, nominal | margin, access 0.3 wide |
|---|---|---|
| 0.6 / 2.0 | 35 % | 22 % |
| 0.6 / 3.0 | 24 % | 11 % |
| 0.9 / 3.0 | 30 % | 11 % |
| 0.9 / 4.0 | 24 % | 2.3 % (see below) |

0.9/4.0 keeps a nominal margin of 24 % at the worst corner (sf 2.0 V -40 C) while the fault fails.
Re-measured on the cell as committed (`zalvo bench wtrip --fault write-access-min-width --corners
sf_2.0V_-40C,ss_2.0V_125C,sf_2.0V_125C,ss_2.0V_-40C`, schematic): the faulty cell flips at every
corner, with margins of 5.7 % (sf 2.0 V -40 C), 5.8 % (ss 2.0 V 125 C), 2.3 % (sf 2.0 V 125 C, the
worst), 9.3 % (ss 2.0 V -40 C), and 7.9 / 10.8 / 7.0 % at tt 3.3 V 27 C / ff 3.6 V -40 C / ff 3.6 V
125 C; the nominal cell gives 24.4 / 29.8 / 28.1 / 26.2 % at the four 2.0 V corners. The fault
thus fails the row (below 10 %) at every 2.0 V corner, by 4.3 points at its mildest.
The long access also cuts its leakage (section 6) and widens the glitch immunity (section 9).
The 10 % limit is the usual write margin against WWL droop and mismatch; confirmed.

## 3. Read bitline swing at sense >= 100 mV (confirmed)

RBL of a 16-cell column: per cell 2.5 fF of extracted wiring plus the read-access drain junction
(0.1 um^2 x 0.86 fF/um^2 + 1.3 um x 0.025 fF/um = 0.12 fF), about 42 fF with the precharge device and
the sense inverter gate. The read stack (access 0.3/1.2, buffer 0.3/0.6) carries about 11 uA at
SS 2.0 V 125 C (17.9 and 34.9 uA devices in series), so 100 mV takes 42 fF x 0.1 V / 11 uA = 0.4 ns
and VDD/2 about 4 ns. Leakage of the 15 unselected cells on a read-1 column is 15 x 5.5 pA = 80 pA:
negligible in nanoseconds. The sense is a single-ended inverter, which needs far more than 100 mV,
so the bank's sense timing waits for about VDD/2 and the swing row is met by a wide margin;
100 mV stays as the floor for any future differential or reduced-swing sense. Confirmed.

## 4. Access time <= 20 ns at 2.0 V SS 125 C (confirmed)

The FO4 delay of the periphery's unit inverter (n 0.6/0.6, p 1.2/0.5) is 0.52 ns at SS 2.0 V 125 C.
The read path is CLK buffer (2) + pulse gate (2) + read enable (2) + row NAND3 and driver (2)
= 8 FO4 = 4.2 ns to RWL, RBL to VDD/2 about 4 ns (section 3), the sense-enable delay that must cover
both (the delay line tracks the devices), then latch and output driver into 50 fF, 3 FO4 = 1.6 ns:
about 11-15 ns. The brief's 20 ns leaves room for extraction; confirmed.

## 5. Retention voltage <= 1.2 V (confirmed)

A CMOS latch retains data while the loop gain of its inverters exceeds one, which in weak inversion
needs only a few kT/q of supply (about 0.1-0.2 V). The HV devices' high threshold (about 0.7 V) makes
the inverters slow there but not unstable; the bitline leakage through the off access device
(section 6) is far below the weak-inversion drive of the latch at 0.2 V. Measured: 0.24 V worst
(ss -40 C). 1.2 V leaves a large margin for a brown-out detector; confirmed.

## 6. Leakage <= 50 pA/bit at FF 125 C 3.6 V (confirmed; it sets every channel length)

In hold every cell has four leakage paths at full voltage: the off pull-up, the off pull-down,
one off write access (the bitline at VDD against the node at 0), and the read stack (off read
access with the buffer on, RBL precharged). Off current of a W = 0.3 um device at FF 3.6 V 125 C:

| L (um) | 0.45 | 0.6 | 0.8 | 1.0 | 1.2 | 1.5 | 2.0 |
|---|---|---|---|---|---|---|---|
| n (pA) | 171 | 20.3 | 9.1 | 6.9 | 5.9 | 5.1 | 4.3 |
| p (pA) | 161 | 59.5 | 32.2 | 23.1 | 18.8 | 15.4 | 12.9 |

At minimum length the four paths give about 0.65 nA, thirteen times the limit. Leakage per um of
width at L = 1 um is 23 pA/um (n) and 77 pA/um (p); beyond 1 um the n current falls slowly (a width-
proportional floor, junction and gate-induced drain leakage), so L = 1 um and minimum width on every
leaking device is the efficient choice: pull-up 0.3/1.0 (23 pA), pull-down 0.3/1.2 (5.9 pA), read
access 0.3/1.2 (5.9 pA), write access 0.9/4.0 (about 10 pA, the width the write margin needs).
Sum about 45 pA; measured 43.4 pA (worse stored value), schematic and extracted alike. The limit
is met with 13 % margin; confirmed. Longer lengths would buy margin at the price of area (section 7).

## 7. Cell area <= 30 um^2 (confirmed)

From the rule values: the write access (L = 4.0) sets the width, 2 x 0.34 um source/drain ends
(Cnt_a 0.16 + 2 x Cnt_c/Cnt_f) + 4.00 + Act_b 0.21 = 4.89 um. The height is the N-well transition
(NW_c1 0.62 + NW_d1 0.62 = 1.24 um: thick-oxide devices need twice the thin-oxide spacing), the two
0.9 um access devices with Gat_b1 0.25 um between their gates, the pull-up, pull-down and read rows
and the contact stacks of the two wordlines: 6.00 um as drawn. 4.89 x 6.00 = 29.34 um^2, with the
N-well strip shared by mirrored rows. The limit holds with 2 % to spare; confirmed.

## 8. On-chip ground bounce <= 5 % VDD at 3.6 V FF, data correct (confirmed)

`zalvo.hand.bounce` (`zalvo hand` prints this), after the reference's triangular-pulse model (see
`../shared/reference/INDEX.md`, "dI/dt noise ... worked example"): dI/dt = 4CV/t^2 per driver. A write
moves each write bitline by 3.6 V; per cell it carries 2.3 fF of extracted wiring (WBLB, the worse
side) and 0.32 fF of access-drain junction, 42 fF for 16 words. With the package model of the
reference (2.3 nH per supply pin) and 16 drivers:

| bitline edge t | per driver dI/dt | 16 in phase, 2.3 nH | 4 groups, skew t/2 |
|---|---|---|---|
| 0.1 ns | 60 A/us | 2.2 V (61 %) | 0.55 V |
| 0.5 ns | 2.4 A/us | 88 mV (2.4 %) | 22 mV |
| 1.0 ns | 0.6 A/us | 22 mV (0.6 %) | 6 mV |

So 5 % of 3.6 V (180 mV) is reachable only with slew-controlled write drivers (edges of about 0.4 ns
or slower at FF -40 C, or faster edges with the stagger the brief asks for); a minimum-edge driver would break it by an
order of magnitude. The limit is physical and achievable; confirmed. The bounce bench must use the
same package model and report the edge times it sees.

## 9. A 0.5 VDD, 2 ns WWL glitch never flips a cell (confirmed)

A WWL pulse at 0.5 VDD gives the access device an overdrive of 0.5 VDD - Vth, about 1.1 V at 3.6 V
and 0.3 V at 2.0 V, into a W/L of 0.225 against a pull-up of W/L 0.3 and the latch's own restoring
current: the node cannot be pulled past the other inverter's trip point while the pull-up holds
it. The quasi-static asymptote (the WWL level that flips the cell at infinite width) is therefore
above 0.5 VDD and the width is irrelevant below it: measured asymptote 58-69 % of VDD over the grid
(`reports/glitch.md`). Confirmed.

## 10. A full-swing RWL pulse of any width never disturbs a cell (confirmed)

The read port only touches the storage node through the read buffer's gate: RWL and RBL reach QB
through the buffer's gate-drain overlap and the internal node RX, both fF-scale couplings into a
node held by the latch. No DC path exists, so width does not matter. Measured with a 10 us pulse at
every CI corner; confirmed.

## 11. Every file of every variant < 50 KB (confirmed)

Views are written hierarchically: the column netlist holds one line per cell (64 x ~60 B = 4 KB at
64 words); every column lists all 2 x words wordlines, so the bank instantiates one slice of
columns per write-driver group (4 slices of 8 columns at 32 bits) and lists the wordlines once per
slice instead of once per column; GDS references the cell instead of copying it and is
compressed; Liberty uses scalar tables (about 3 KB per corner); LEF lists pins and obstructions
only; the layout picture is the widest rendering within 35 KB. Measured on all 24 variants
(`zalvo variants`): largest file 38.2 KB, the 64x32 `.gds.gz` (24 % margin); the 64x32 `.sp`
went from 43.4 KB to 34.0 KB with the slices (32 % margin), its picture from 46.6 KB to 28.6 KB.
Confirmed.

## 12. 3.6 V operation: reliability argument and SOA reporting

IHP rates the HV devices at 3.3 V (Vgs max 3.3 V at 27 C for L >= 0.6 um n / 0.5 um p). The rail is
unregulated up to 3.6 V, 9 % above that. Our argument, and its limits:

1. **Length.** Every device in Zalvo is drawn at L >= 0.6 um (n) / 0.5 um (p), the lengths the rating
   covers; the description refuses shorter devices (`RELIABILITY_MIN_L`). Cell devices are at
   L >= 1.0 um, which also halves the lateral field and the hot-carrier generation of the array.
2. **Oxide field.** 3.6 V across 7.43 nm (n) / 6.95 nm (p) is 4.8 / 5.2 MV/cm against 4.4 / 4.7 MV/cm
   at 3.3 V. Time-dependent breakdown scales exponentially with field; a 9 % higher field costs a
   factor of a few in lifetime, which IHP's qualification data must confirm for the customer's
   mission profile (time at 3.6 V, temperature).
3. **Duty.** An always-on configuration store is written rarely; the array spends its life in hold,
   where only the supply-to-gate stress of the off devices applies and no current flows.
4. **Reporting.** Every bench runs the models with `.param SWSOA=1`; the runner counts the warnings
   per limit and the bitcell report lists them per corner. The model's own limits are tighter than
   the rating (VGS/VDS/VGD/VGB 3.0 V, VDB/VSB 1.6 V in `sg13g2_moshv_parm.lib`), so warnings appear
   at 3.3 V already; they mark excursions beyond the model's check values, not failures, and the
   counts include Newton iterations.

The datasheet states 3.6 V as the top of the operating range under this argument; a product that
spends long periods at 3.6 V and 125 C needs IHP's lifetime figures before it ships.

## 13. Bank standby leakage <= 50 pA/bit at FF 3.6 V 125 C (new row, issue 11)

The cell row holds one cell; the customer pays the whole idle macro. The `bank_leakage` row applies
the brief's 50 pA/bit to the whole bank (16x16 and 64x32 required; 8x8 measured). The hand
analysis is in [leakage.md](leakage.md): the array alone uses 43.4 of the 50 pA/bit, and the
periphery's p devices with their drains at 0 V leak a 26.6 pA/um drain-body floor that no length
or stack removes, so the row needs a gated periphery (a stacked n footer, wordlines held from the
always-on rails). The limit is the brief's figure and is not revised; the row fails until that
design is built.

## 14. Sense timing that tracks the bank (issue 11)

A read 0 discharges RBL through one cell's read stack; the time grows with the cells on RBL, about
0.3 ns per word at SS 2.0 V 125 C (`zalvo bank sense`, benches/sense.py: SOUT 6.4 ns after ENR at
16 words, 23 ns at 64 words, schematic). SAE only opens the output latch, which is transparent
while SAE is high: an SAE before a correct sense shows the precharged value on DOUT for a moment
(a glitch on a read 0 after a read 0), so SAE must follow the sense at every corner and under
mismatch. The SAE delay line therefore has its own inverter size (`sae_delay_n/p`) and a stage
count that grows with the word count (`Periphery.sense_stages`); a fixed 4 stages left SAE 4-9 ns
before the sense on a 64-word bank at every slow corner (schematic bench).

## 15. Access time on the RC extraction, over the slow corners and mismatch (issue 11)

The bank is now also extracted with wire resistance: Magic `extresist` (tolerance 10) on every
net above the bitcell, the clock tree, RWL/WWL, RBL, SAE, PREB and DOUT among them
(`zalvo bank march --view extracted --rc`; signoff/pex_bank.py). The IHP antenna-diode crash the
notes mention does not arise (the bank has no diode); `extract do resistance` is left out, because
with it Magic reports pwell/nwell overlaps between abutted bitcells and connects the cells' VDD
port to VSS. The bitcell stays C only inside the bank (its own wire resistance is 17-35 ohm per
terminal); the resistance of RBL and the wordlines along the array is therefore not distributed
cell by cell: RBL is 16 x 26 ohm and about 60 fF, an Elmore delay near 25 ps against
nanoseconds, so the lumping does not move the figure. At SS 2.0 V 125 C the resistance adds
0.55 ns to the C-only access of the same layout (19.73 -> 20.28 ns, short march).

Where the time goes (RC extraction, SS 2.0 V 125 C, before the sense change): ENR 5.5 ns after CLK,
RWL +1.5, RBL at VDD/2 +6.4, SOUT +8.1, SAE +11.2, DOUT +14.8 ns after ENR. SAE came 3.2 ns after
the sense; the read-path bench (section 14) gave 3.0 ns for the same design, so it predicts the
extracted sense margin to 0.2 ns. The SAE delay inverters went from L = 2.0 to 1.7 um: SAE 1.9 ns
earlier, margin 0.8-1.3 ns over the six slow corners (schematic read path), and under the
40-sample mismatch Monte Carlo at SS 2.0 V 125 C mean 1.13 ns, sigma 0.067 ns, mean - 3 sigma
0.93 ns, worst sample 0.95 ns: SAE still follows a correct sense. The mismatch spread of
ENR-to-DOUT in the same run is sigma 0.042 ns, worst sample 0.10 ns above the mean.

Measured access (RC extraction, trimmed 16x16, short march: every bit read both ways):

| corner | access (ns) | margin to 20 ns | SAE after the sense (ns) |
|---|---|---|---|
| SS 2.0 V 125 C | 18.23 | 8.9 % | 1.03 |
| SF 2.0 V 125 C | 16.30 | 18.5 % | (bench: 1.14) |
| FS 2.0 V 125 C | 16.44 | 17.8 % | 1.24 |
| SS 2.0 V -40 C | 12.16 | 39.2 % | 0.72 |
| SF 2.0 V -40 C | 10.58 | 47.1 % | 0.71 |
| FS 2.0 V -40 C | 10.88 | 45.6 % | 1.04 |

SS 2.0 V 125 C stays the worst corner: the slow n of SF/FS at 125 C is faster than SS, and the
cold corners are faster still at 2.0 V. The access limit holds with 8.9 % at SS 2.0 V 125 C on the
RC extraction (worst mismatch sample about 0.1 ns later: 8.4 %), short of the 18 ns design target
by 0.23 ns. The next 0.5 ns is in SAE to DOUT (3.5 ns: the output latch, unit-sized, driving the
DOUT driver's 6 um of gate, then the driver into 50 fF); SAE itself has about 1 ns left over the
sense, of which the cold corners keep 0.7 ns.

The 64-word banks need their 12 SAE stages (margin 2.3-3.4 ns, schematic read path, six slow
corners) but cannot meet 20 ns at SS 2.0 V 125 C: 64 cells on RBL take 15 ns to discharge it to
VDD/2 through one read stack (the bench puts DOUT 25.9 ns after ENR; CLK to ENR alone is 5.5 ns
on the extracted 16x16). The
access row is measured on the 16x16 bank; the 64-word figure needs a split or hierarchical RBL or
a stronger read stack (the cell belongs to the cell work).
