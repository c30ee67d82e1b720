# Limits: hand analysis of the specification table (first milestone)

This note checks every row of the specification table (`zalvo/spec.toml`) by hand. Each limit is
the figure as first requested; a limit is never eased (`zalvo/spec.py` refuses a table with an
eased one), and a stricter one needs a written engineering reason here and in the table.

Where the numbers come from (all runs made for this note, kit PSP models, schematic unless said):

- device currents: `zalvo devices` -> `reports/devices.md` (single W = 0.30 um devices, |Vgs| = |Vds| = VDD
  for "on", Vgs = 0 and |Vds| = VDD for "off");
- model constants: `libs.tech/ngspice/models/sg13g2_moshv_parm.lib` (tox 7.43 nm n / 6.95 nm p;
  junction cjorbot 0.86 fF/um^2, sidewall 0.025 fF/um);
- cell figures: `zalvo bench` -> `reports/bitcell.md`; layout figures: Magic extraction of the project's cell
  (`make pex`, 4.89 x 6.00 um layout);
- rule values: the kit's `sg13g2_tech_mod.json` through `zalvo.tech`.

Outcome: every limit, as first requested, is **confirmed**; none is revised. Two kit facts shape the design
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
under 1 % of VDD, so the MC bound stays far above 15 %. The requested 15 % is an ordinary robust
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
Re-measured on the cell as committed (`zalvo bench wtrip --corners
sf_2.0V_-40C,ss_2.0V_125C,sf_2.0V_125C,ss_2.0V_-40C` from a copy of zalvo/ patched with planted
fault 1, `tests/faults/write_access_min_width.patch`, schematic): the faulty cell flips at every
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
about 11-15 ns. The requested 20 ns leaves room for extraction; confirmed.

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

`zalvo.hand.bounce` (`zalvo hand` prints this), after the triangular-pulse model of
*Técnicas de reducción del ruido de conmutación en circuitos integrados CMOS* (González Jiménez, UPC), section 7.1: dI/dt = 4CV/t^2 per driver. A write
moves each write bitline by 3.6 V; per cell it carries 2.3 fF of extracted wiring (WBLB, the worse
side) and 0.32 fF of access-drain junction, 42 fF for 16 words. With the package model of
*Técnicas de reducción del ruido de conmutación*, sections 7.2-7.5 (2.3 nH per supply pin) and 16 drivers:

| bitline edge t | per driver dI/dt | 16 in phase, 2.3 nH | 4 groups, skew t/2 |
|---|---|---|---|
| 0.1 ns | 60 A/us | 2.2 V (61 %) | 0.55 V |
| 0.5 ns | 2.4 A/us | 88 mV (2.4 %) | 22 mV |
| 1.0 ns | 0.6 A/us | 22 mV (0.6 %) | 6 mV |

So 5 % of 3.6 V (180 mV) is reachable only with slew-controlled write drivers (edges of about 0.4 ns
or slower at FF -40 C, or faster edges with the requested stagger); a minimum-edge driver would break it by an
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
unregulated up to 3.6 V, 9 % above that. The argument, and its limits:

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

## 13. Bank standby leakage <= 50 pA/bit at FF 3.6 V 125 C (new row)

The cell row holds one cell; the customer pays the whole idle macro. The `bank_leakage` row applies
the 50 pA/bit as first requested to the whole bank (16x16 and 64x32 required; 8x8 measured). The hand
analysis is in [leakage.md](leakage.md): the array alone uses 43.4 of the 50 pA/bit, and the
periphery's p devices with their drains at 0 V leak a 26.6 pA/um drain-body floor that no length
or stack removes, so the row needs a gated periphery (a stacked n footer, wordlines held from the
always-on rails). The limit is the figure as first requested and is not revised; the row fails until that
design is built. Measured on 2026-12-17 (schematic, FF 3.6 V 125 C, the worse DOUT state): 8x8
564.1, 16x16 266.4, 64x32 107.9 pA/bit.

## 14. Sense timing that tracks the bank

A read 0 discharges RBL through one cell's read stack; the time grows with the cells on RBL, about
0.2-0.3 ns per word at SS 2.0 V 125 C. SAE only opens the output latch, which is transparent while
SAE is high: an SAE before a correct sense shows the precharged value on DOUT for a moment (a
glitch on a read 0 after a read 0), so SAE must follow the sense at every corner, size and under
mismatch, and every nanosecond it waits beyond that is access time lost.

The earlier design timed SAE by a delay line whose stage count grew with the word count. On the
extracted 16x16 that line fired SAE 5.0 ns after RBL crossed VDD/2 at SS 2.0 V 125 C (its own line
loads are not in the schematic bench), and on the extracted 64x32 the 12 stages put the access at
42.06 ns. A delay line tracks neither the layout's RBL nor the ratio of bitline to gate delay over
the corners.

**Replica column** (zalvo/cells/column.py `replica_subckt`, one column beside the bits): the same
bitcells on the same kind of RBL with the same precharge and sense inverter. Its write bitlines
are tied (WBL to VSS, WBLB to VDD in the top cap), so every write of a row stores 0 in that row's
replica cell, and a read of any written row discharges the replica RBL through the replica cell
of that row, on the same RWL, with the same load, at every corner, size and layout. SAE = RDEN
and the replica sense output, made next to the replica (a NAND2 and the SAE/SAEB line drivers);
RDEN is the read enable on its own driver and ends SAE with the pulse, before the precharge
restarts. A read of a word never written may find its replica cell at 1: SAE then does not rise,
the output latches stay closed and DOUT keeps the previous word (the datasheet says so). The
margin over the data bits comes from the replica sense driving a gate where a data sense drives a
latch input, and from the two gate delays to SAE; it scales with the discharge time.

**Sense inverter skewed high** (`sense_n` 0.3/2.0, `sense_p` 2.0/0.5): it trips at 0.62 VDD at SS
2.0 V 125 C (0.55-0.70 VDD over the corners, DC sweep) where the old 0.6/0.6 + 0.6/0.5 inverter
tripped at 0.46 VDD: a read 0 needs a third less swing. A read 1 leaves RBL at VDD (15 unselected
cells leak 80 pA against tens of fF), so the high trip costs no read-1 margin.

Measured on the read-path bench (schematic, `zalvo bank sense`, times after ENR; margin = SAE -
SOUT):

| bank | corner | SOUT (ns) | SAE (ns) | DOUT (ns) | margin (ns) |
|---|---|---|---|---|---|
| 16x16 | SS 2.0 V 125 C | 6.49 | 8.45 | 10.36 | 1.96 |
| 16x16 | SF 2.0 V 125 C | 5.67 | 7.46 | 9.23 | 1.79 |
| 16x16 | FS 2.0 V 125 C | 5.60 | 7.37 | 9.01 | 1.77 |
| 16x16 | SS 2.0 V -40 C | 4.40 | 5.67 | 6.87 | 1.28 |
| 16x16 | SF 2.0 V -40 C | 3.80 | 4.93 | 6.02 | 1.14 |
| 16x16 | FS 2.0 V -40 C | 3.75 | 4.89 | 5.90 | 1.14 |

Mismatch, 40-sample fixed-seed Monte Carlo at SS 2.0 V 125 C (every device of the read path, the
replica's included): margin mean 1.95 ns, sigma 0.103 ns, mean - 3 sigma 1.64 ns, worst sample
1.76 ns: SAE follows a correct sense with 16 sigma to spare. The 64-word and fast-corner figures
are in docs/variants.md.

## 15. Access time on the RC extraction, over the slow corners and mismatch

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

The read path was rebuilt this way (2026-12-17), each step measured on the extracted 16x16 at
SS 2.0 V 125 C (C-only extraction, short march, every bit read both ways):

| design | access (ns) | where the time went (probe of named nets, ns after CLK) |
|---|---|---|
| SAE delay line (4 stages), sense 0.6/0.6 + 0.6/0.5 | 19.12 | CKI 1.94, ENR 5.05, RWL 6.42, RBL VDD/2 9.36, SAE 14.34 |
| replica column, skewed sense | 16.83 | ENR 5.38, RWL 6.76, RBL 10.12, SAE 12.27, SAEB 13.42 |
| + access pulse from its own clock buffer (CLK -> INV -> INV2 -> pulse gates; the access kind decoded from the latches before the edge), PREB from CK1, SAEB from SAE0, DOUT step logic off SQ through one inverter | 14.52 | PREB 2.99, ENR 3.34, RWL 4.72, RBL 8.05, SAE 10.69, SAEB 10.94 |
| + row decoder with the enables gating chunk b (PBR/PBW lines, NAND2 row gates; for the 64-word bank, docs/variants.md) | 14.89 | PREB 3.08, PBR 3.80, RWL 4.94, RBL 8.47, SAE 11.03, SAEB 11.30 |

In the last design the read of a 1 after a 0 goes: SAEB 11.32, the output latch's Q 13.16, DOUT
14.99 ns: the unit-sized latch output and the first DOUT half into 50 fF take 3.7 ns. That half is
the one the supply-bounce rows hold back (docs/bounce.md), so it is left as it is.

Measured access on the RC extraction (trimmed 16x16, short march, SAE from the replica):

| corner | access (ns) | margin to 20 ns | to the 18 ns design target |
|---|---|---|---|
| SS 2.0 V 125 C | 16.68 | 16.6 % | 7.3 % |
| SF 2.0 V 125 C | 14.63 | 26.9 % | |
| FS 2.0 V 125 C | 14.68 | 26.6 % | |
| SS 2.0 V -40 C | 11.27 | 43.7 % | |
| SF 2.0 V -40 C | 9.70 | 51.5 % | |
| FS 2.0 V -40 C | 9.83 | 50.9 % | |

SS 2.0 V 125 C stays the worst corner. The wire resistance adds 1.8 ns to the C-only figure of
the same layout (14.89 -> 16.68 ns), more than the 0.55 ns of the earlier design: the faster
edges now meet the resistance of the long control lines (PBR bus, SAE, RDEN) that the old, slower
edges hid. Under mismatch (section 14) the read path's ENR-to-DOUT spread is small against the
margin (40 samples at SS 2.0 V 125 C, schematic: ENR to DOUT mean 10.35 ns, worst sample 10.53 ns,
0.18 ns later; on the RC figure that is 16.86 ns, 15.7 % under 20 ns and 6.3 % under 18 ns).

The 64-word bank is the subject of docs/variants.md: the same changes take it from 42.06 to
23.38 ns (C-only, SS 2.0 V 125 C); the rest is the 64-cell bitline.

**The timing views follow the RC extraction.** Until 2026-12-18 the characterization (the march
and the clock-to-DOUT tables behind the Liberty, the Verilog model's T_ACCESS and the datasheet's
per-corner table) ran on the C-only extraction, while the access row and the datasheet's own
tables reported the RC figure: the committed 16x16 Liberty gave 14.92 ns at SS 2.0 V 125 C, 0.12
ns and 50 fF, against 16.68 ns reported beside it. `zalvo generate` now characterizes on the
trimmed RC extraction: the full march at SS 2.0 V 125 C gives 16.68 ns (`make all`, 2026-12-18,
the 16x16 as committed), the short march of the slow corners above the same 16.68 ns. The
other Liberty corners move by the same 11-12 % (TT 3.3 V 27 C: 5.48 -> 6.14 ns). The 64x32's
committed views are still from its C-only extraction (README, "The macro in a digital flow").

## 16. Setup and hold: the window the bank obeys

Setup and hold are not rows of the table; they are what the Liberty promises a flow: a
transition of an input at least `setup` before the CLK edge is taken, one at least `hold` after it
is not. The bank keeps that promise only if every transition the Liberty allows leads to the
access of the new inputs (setup side) or of the old ones (hold side), and to nothing else.

**Why the input latch's instant is not the bank's.** The input latches are transparent while CLK
is low and close through the loaded latch clock lines (CLK -> INV -> INV2 -> line driver -> CKB,
CKI), while the access pulse starts from its own lightly loaded buffer (CLK -> INV -> INV2 ->
pulse gates, section 14) and the access's kind is decoded from the latch outputs before the edge.
The pulse is therefore on before the latches close. A change that the latch still takes:

- ADDR: reaches the row gates after the enables; the old row's wordline rises first, and with
  several bits moving the rows in between (16x16, every bit falling at TT: row 12 up with the
  data 0.30 ns after CLK). At TT the 16x16 read words 2 and 3 at once and returned their AND
  with ADDR[0] falling 0.4375 ns after CLK, which the latch takes (case c-addr-race).
- DIN: reaches the write drivers when part of the write pulse is gone; the new word is not
  written.
- WE falling (write to read), CE falling (access to none): the kind decode and the pulse gate
  still see the old value when the pulse starts: a write wordline rises in a read, a wordline in
  a cycle without access. These classes must now change before the edge (positive setup).

The Liberty once carried the latch's instant alone (bisection on the periphery, the latch node
read 4 ns after the edge). The mend is in the figures, not in the race: starting the pulse only
after the latches have closed and the address has been decoded would add those gate delays to
every access (the access row has 16.6 % of margin on the RC extraction, section 15) and change
every figure of the bank. A setup or hold that the bank obeys costs the flow a few tenths of a
nanosecond of input window instead.

**The window bench** (zalvo/benches/setup_hold.py, templates/timing_window.cir.j2). For every
corner, grid point (data ramp x CLK ramp) and data transition, a bisection on the schematic bank
(the two test rows complete, the other rows trimmed to their load as the extracted march does)
of the offset at which a try passes. A try passes when, once the access pulse is over (1.1 times
the pulse measured on the periphery, plus 1 ns), DOUT holds the word the access leaves (the read
word, or the earlier DOUT after a write or no access), every cell of the test rows holds its
word, and no wordline but the access's own has risen above 10 % of VDD at any time. 10 % of VDD
keeps every access device of another row off: a DC sweep of one read access device (0.3/1.2 um)
and one write access device (0.9/4.0 um) at Vds = VDD, kit PSP models, 2026-12-18, gives at a
gate of 10 % of VDD at most 9.9 nA and 11 nA (FF 3.6 V 125 C; 1/7,500 of the read device's on
current), 20-74 pA at TT 3.3 V 27 C and SS 2.0 V 125 C, and a threshold (100 nA x W/L) of
0.40-0.58 V over the four Liberty corners, above 10 % of VDD (0.20-0.36 V) at each. The write
wordline's own limit for a cell flip is far higher (60 % of VDD at any width, section 9); the
bench holds every wordline to the read device's.

The tests of each class: ADDR a read and a write, every address bit moving between the two test
rows (all bits change, so a late bit raises some other row); DIN a write with every bit moving
(the row holding a mixed word before, so half its bits must flip); WE read to write and back; CE
no access to a read, and to a write. A class's figure at each grid point is the largest of its
tests'.

**Where the bisection runs, and where one try stands for it.** At the march's edges (grid point
0, 0: 0.12 ns data and CLK ramps, the anchor) each window is a bisection: it starts at the
latch's instant, doubles its step outward until a try passes, tries the latch end too (a whole
bus moving shifts the instant: DIN falling at TT on the 16x16, the old data is still written
0.03 ns inside the one-pin instant) and stops within 0.02 ns. At each of the other eight grid
points one try is run at that point's own latch instant plus the anchor's distance from its
latch plus 0.02 ns. When it passes, it is the entry: a transition that early (setup) or that
late (hold) is shown to be taken or ignored on the bank; the window itself may be closer to the
edge by up to the try's distance, which this bench does not measure. When it fails, a second try
0.08 ns further is the entry if it passes (the window then lies within 0.08 ns of it), and a
point whose two tries fail is bisected from the second. `window_searched` in
characterization.json marks which entries are bisections. The reason is time: a try of the 16x16 takes 15-37 s on one core (TT
22 s, SS 2.0 V 125 C 37 s, of which 10 s is the operating point; 2026-12-18), a bisection about
seven tries, and the 864 bisections of the whole grid (six tests, two kinds, two edges, nine
points, four corners) took more than four hours on seven cores.

**What it changed** (the 16x16, `zalvo.benches.setup_hold.setup_hold()` at the four Liberty
corners on the committed netlist, schematic, pulse widths from its committed characterization,
2026-12-18; the latch's instant from the Liberty of commit 9d87de9). The figures at the smallest
slews, a class's larger of its tests, each a bisection within 0.02 ns; the Liberty carries them
and the eight other grid points of each table (864 entries: 193 bisections, 671 single tries):

| corner | class | setup rise / fall: latch -> bank (ns) | hold rise / fall: latch -> bank (ns) |
|---|---|---|---|
| tt_3.3V_27C | ADDR | -0.312 -> -0.338 / -0.453 -> -0.259 | +0.328 -> +0.352 / +0.469 -> +0.463 |
| tt_3.3V_27C | DIN | -0.281 -> -0.237 / -0.438 -> -0.403 | +0.297 -> +0.241 / +0.453 -> +0.407 |
| tt_3.3V_27C | WE | -0.328 -> -0.073 / -0.469 -> +0.046 | +0.344 -> +0.388 / +0.484 -> +0.489 |
| tt_3.3V_27C | CE | -0.344 -> -0.379 / -0.469 -> +0.076 | +0.359 -> +0.404 / +0.484 -> +0.489 |
| ss_2.0V_125C | ADDR | -0.719 -> -0.774 / -1.047 -> -0.713 | +0.734 -> +0.799 / +1.062 -> +1.047 |
| ss_2.0V_125C | DIN | -0.672 -> -0.527 / -1.000 -> -0.906 | +0.688 -> +0.552 / +1.016 -> +0.910 |
| ss_2.0V_125C | WE | -0.734 -> -0.270 / -1.062 -> +0.042 | +0.750 -> +0.844 / +1.078 -> +1.093 |
| ss_2.0V_125C | CE | -0.766 -> -0.861 / -1.094 -> +0.111 | +0.781 -> +0.876 / +1.109 -> +1.114 |
| ff_3.6V_-40C | ADDR | -0.234 -> -0.230 / -0.328 -> -0.174 | +0.250 -> +0.254 / +0.344 -> +0.338 |
| ff_3.6V_-40C | DIN | -0.203 -> -0.169 / -0.312 -> -0.288 | +0.219 -> +0.183 / +0.328 -> +0.312 |
| ff_3.6V_-40C | WE | -0.234 -> -0.050 / -0.328 -> +0.037 | +0.250 -> +0.274 / +0.344 -> +0.348 |
| ff_3.6V_-40C | CE | -0.250 -> -0.276 / -0.344 -> +0.061 | +0.266 -> +0.290 / +0.359 -> +0.354 |
| ff_3.6V_125C | ADDR | -0.359 -> -0.375 / -0.500 -> -0.326 | +0.375 -> +0.389 / +0.516 -> +0.510 |
| ff_3.6V_125C | DIN | -0.312 -> -0.248 / -0.484 -> -0.440 | +0.328 -> +0.263 / +0.500 -> +0.454 |
| ff_3.6V_125C | WE | -0.359 -> -0.105 / -0.516 -> +0.019 | +0.375 -> +0.419 / +0.531 -> +0.526 |

The setup of WE and CE falling turns positive at every corner (the change must come before the
edge): +0.02 to +0.11 ns. ADDR falling loses 0.15-0.33 ns of its latch's setup, DIN 0.02-0.15
ns; a rising ADDR or CE mostly gains a little, since every address bit moves in the ADDR tests and the
latch figure is one pin's. The 8x8 (same run, same date; its datasheet and Liberty carry it)
moves the same way, WE and CE falling to +0.04 to +0.16 ns (178 bisections of 864 entries).
With the bank's figures the case c-addr-race passes at the four corners on both sides
(`tests/test_case_addr_race.py`, 2026-12-18). The 64x32 is not judged (README, "The macro in a
digital flow").

The run (six of eight shared cores, the 8x8 on the other two): latch instants 21 min, the 96
bisections at the smallest slews 40 min, the 768 first tries about 66 min (208 failed), the 208
second tries 16 min (97 failed), the 97 bisections after them 25 min; 2 h 48 min in all.

**Judged on the schematic, not on the layout.** The window bench runs on the schematic bank. A
second bench, the march with every class's inputs changing at its Liberty figure
(`tests/test_views_measured.py`, 2026-12-18, TT 3.3 V 27 C, the smallest slews), finds the setups
safe on the schematic and on the trimmed RC extraction, and the holds short: on the schematic DIN
at 0.41 ns and ADDR at 0.46 ns are still taken (0.51 and 0.56 ns are not); on the RC extraction
DIN, ADDR and CE at 0.8 ns are still taken and 1.1 ns are not, against 0.41-0.49 ns in the
Liberty. The case is a listed miss (tests/misses.toml) until the window is judged on the
extracted bank.
