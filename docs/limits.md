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
