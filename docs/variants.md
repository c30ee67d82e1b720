# The variant family: what changes with size

The family (8-64 words, 8-32 bits, write-driver stagger on/off) is one description
(`zalvo/description.py`, `zalvo/generate.py: family()`); only the array and the lines that cross it
grow. The rows that depend on size are measured per variant (`zalvo spec --variant 64x32`); this
note estimates the worst of them by hand before simulating it.

## Access time of 64x32 at SS 2.0 V 125 C, by hand (written before the first 64x32 run)

The read path is: CLK -> access pulse -> read enable -> row decoder and driver -> RWL; RWL opens
the read stacks of 32 cells; the selected cell pulls RBL down through its read stack; the single
sense inverter flips SOUT; the DOUT latch (transparent while SAE is high) and the output driver
pass it to DOUT. SAE is set by a fixed delay line after the read enable
(`periphery.sae_stages`), so it does not follow the word count.

Numbers (extracted cell and bank, Magic, `make bank-pex BANK_ARGS="--words 64 --bits 32"`):

- RBL per cell: 2.5 fF of wiring and coupling (cell extraction, `column.rbl_cap_per_cell_ff`;
  in the bank extraction 1.33 fF stays in the cell subcircuit, the rest is neighbour coupling),
  plus the read-access drain junction, 0.102 um^2 x 0.86 fF/um^2 + 1.28 um x 0.025 fF/um = 0.12 fF:
  2.6 fF per cell.
- RBL of one column outside the cells: 8.1 fF of top-level wiring (RBL0 of the 64x32 extraction),
  the precharge drain (p 1.0/0.5, about 0.5 fF) and the sense inverter gate (0.66 um^2 of gate at
  4.6 fF/um^2, 3 fF).
- RBL total: 64 x 2.6 + 8 + 3.5 = 178 fF for 64 words; 16 x 2.6 + 5 + 3.5 = 50 fF for 16 words.
- Read-stack current at SS 2.0 V 125 C: about 11 uA (access 0.3/1.2 at 17.9 uA in series with the
  buffer 0.3/0.6 at 34.9 uA, docs/limits.md section 3).
- Sense inverter trip point: about VDD/2, so RBL must fall by 1.0 V.

RBL fall to the sense trip: 178 fF x 1.0 V / 11 uA = 16 ns at 64 words (4.5 ns at 16 words).

The rest from the 16x16 extracted bank (`macros/zalvo_sram_16x16/characterization.json`,
SS 2.0 V 125 C): access 19.7 ns, clock to SAE 11.8 ns (schematic), read swing at SAE 2.05 V: there
RBL has finished before SAE and the access is set by SAE plus the latch and output driver (7.9 ns).
The RWL of the 16x16 rises about 8 FO4 = 4.2 ns after CLK (docs/limits.md section 4), say 5.5 ns
extracted; the 32-cell RWL of the 64x32 adds about 0.5 ns (32 read-access gates of 1.7 fF each and
twice the wire on the same driver).

64x32: SOUT flips at 6 + 16 + 0.5 = 22.5 ns, long after SAE (about 12 ns), so the access is set by
the bitline, not by SAE: DOUT at 22.5 ns + latch D->Q and output driver into 50 fF (2-4 ns)
= **about 26 ns (24-28 ns)**. That misses 20 ns by about 30 %. The read still returns the right
data, since the DOUT latch stays transparent until the pulse ends (31.7 ns pulse, SAE falls about
36 ns after CLK), with 8-12 ns to spare. At SAE RBL has fallen (12 - 6) ns x 11 uA / 178 fF = 0.37 V:
the read-swing row (>= 100 mV at sense) holds, the access-time row does not.

At FF 3.6 V -40 C the read stack carries roughly eight times the current and the access is a few
ns; the march there is not at risk.

What it takes to meet 20 ns at 64 words (the design, not the limit): the bitline time must come
down by 7-8 ns, e.g. RBL split in two halves of 32 cells with a local sense (halves the 16 ns), or a
wider read buffer. Sense timing that tracks the word count (a replica column) fixes when the
latch closes, not how fast RBL falls. The sense timing is the read-path work (docs/limits.md section 14).

## Measured (extracted, trimmed banks; `zalvo bank march --view extracted`)

Runs of this branch, Magic C extraction of each variant's own layout, unaccessed words trimmed to
their extracted load, ngspice print step 50 ps (solver step up to 200 ps), DOUT load 50 fF.

| variant | corner | march | access (ns) | margin to 20 ns | RBL swing at SAE (mV) | bank leakage (pA/bit, schematic) |
|---|---|---|---|---|---|---|
| 8x8 | SS 2.0 V 125 C | pass, 48 bit transitions timed | 17.78 | 11 % | 2121 | 61.7 |
| 8x8 | TT 3.3 V 27 C | pass | 6.81 | 66 % | 3505 | 0.9 |
| 8x8 | FF 3.6 V -40 C | pass | 4.69 | 77 % | 3839 | 6.4 |
| 8x8 | FF 3.6 V 125 C | pass | 7.59 | 62 % | 3813 | 449.5 (limit 50: fails) |
| 16x16 | SS 2.0 V 125 C | pass (committed characterization) | 19.73 | 1.3 % | 2055 | 29.7 |
| 64x32 | SS 2.0 V 125 C | short march pass (2 words, 32 bit transitions timed) | 27.74 (rise 24.99) | -39 % (fails) | 1277 | not measured |
| 64x32 | FF 3.6 V -40 C | full march pass: 320 DOUT checks, 192 bit transitions timed, 0 errors | 7.11 (rise 6.53) | 64 % | 2508 | not measured |
| 64x32 | TT 3.3 V 27 C | short march pass | 10.45 (rise 9.54) | 48 % | 2190 | not measured |
| 64x32 | FF 3.6 V 125 C | short march pass | 11.33 (rise 10.34) | 43 % | 2400 | not measured |
| 16x16 | FF 3.6 V 125 C | pass (committed characterization) | 8.35 | 58 % | 3697 | 201.5 (limit 50: fails) |

The bank standby leakage per bit (whole bank idle, array and periphery) fails at FF 3.6 V 125 C
for the small banks: the periphery's leakage is shared by fewer bits (8x8 449.5, 16x16 201.5
pA/bit against 43 pA for the cell alone). The periphery device lengths are open work (docs/leakage.md).

### 64x32 against the estimate

Measured 27.7 ns (falling DOUT; rising 25.0 ns) at SS 2.0 V 125 C on the extracted, trimmed 64x32,
short march (`benches/bank.py: march(short=True)`: two words written with complementary data and
read back, every bit timed on both edges), data correct; the estimate above said 24-28 ns. The
20 ns row fails by 7.7 ns (39 %). The number matched, the mechanism only partly: at SAE the
read-0 bitline was already at 0.75 V (read-1 at 2.03 V, 1277 mV apart), below the sense trip, so
SAE itself comes later in the 64x32 than the estimate's 12 ns; the 64x32 extraction puts 399 fF on
ENR and 117 fF on SAE (wires across 32 columns and 64 rows), which the fixed-length sense delay
line does not follow. The end of the access (precharge back on) came 55.6 ns after CLK and RBL
recovered in 5.9 ns, inside the 90 ns march period. The sense timing (a delay that tracks the word
count and the line loads) is the read-path work (docs/limits.md section 14); until it is done
`zalvo spec --variant 64x32` lists
access_time as failing.

### The full 64x32 march at SS 2.0 V 125 C did not finish

The full march (14 cycles of 90 ns, 1.35 us) on the trimmed extracted 64x32 was stopped at 908 ns
after 2 h (this machine ran 20-28 loaded processes on 8 cores): ngspice kept every node of the
bank and its data had passed 3.7 GB, warning at its 3.9 GB limit (the FF deck, 600 ns, printed
the warning into one of its measurement lines), with 6.1 GB resident. The march deck now saves
only the nodes its measurements read (`benches/bank.py: saved_nodes`). The SS figures above come
from the short march; the full SS march is to be re-run (`make bank-march BANK_ARGS="--words 64
--bits 32"`).

## The read path rebuilt: where the 64x32 stands (2026-12-17)

The sense enable is now timed by a replica column and the row decoder gates chunk b of the
address with the enables (docs/limits.md sections 14 and 15). Measured on the extracted, trimmed
64x32 (C-only, short march: 32 bits read both ways, data correct), SS 2.0 V 125 C:

| design | access (ns) | named nets, ns after CLK |
|---|---|---|
| word-tracking SAE delay line (12 stages) | 42.06 | CKI 2.49, ENR 8.77, RWL 10.71, RBL VDD/2 19.94, SAE 36.49 |
| replica column, skewed sense, pulse from its own clock buffer | 25.53 | ENR 6.69, RWL 8.64, RBL 18.36, replica RBL 18.27, SAE 21.25, DOUT 25.13 |
| + enables gating chunk b (ENR drives 8 gates, not 64 row gates and 0.4 pF) | 23.38 | |
| 32x32, replica column, old decoder (for the bitline below) | 19.08 | RWL 6.15, RBL 11.69, SAE 15.10 |

The delay line had SAE 16.5 ns after the bitline; the replica puts it 2.9 ns after the replica
RBL crosses VDD/2 (the replica sense trips at 0.62 VDD, then a NAND2 and the SAE driver). The
64x32 still misses 20 ns by 3.4 ns (17 %): from RWL to RBL at VDD/2 the 64-cell bitline takes
9.7 ns, the 32-cell one 5.5 ns (32x32 above). On the read-path bench (schematic, SAE margin over
the sense): SS/SF/FS 2.0 V 125 C 3.20 / 2.89 / 2.86 ns, SS/SF/FS 2.0 V -40 C 2.15 / 1.89 / 1.91 ns,
SOUT 17.0 ns after ENR at SS 2.0 V 125 C.

What it takes, by these numbers:

- **Two RBL segments of 32 cells** (the upper half sensed in a row above the array, its result
  brought down on Metal4 over the array to a NAND sense at the foot; the replica split the same
  way): the bitline from 9.7 to about 5.5 + 0.8 ns (the 32-cell time plus the top sense, its
  inverter and 380 um of Metal4), about 20 ns in all: at the limit, not under the 18 ns target.
- **Then the rest of the path**: SAE to DOUT is 3.9 ns (the unit output latch and the first DOUT
  half, held back by the bounce rows) and RWL comes 4-5 ns after CLK; together with the split,
  four segments of 16 (the 16x16's 3.4 ns bitline) or a small-swing latch sense against a
  replica-timed reference are what bring 64 words under 18 ns.

The 64-word access therefore stays in the failing list of `zalvo spec --variant 64x32`.

The committed 64x32 views (2026-12-17, `make macro-64x32`) come from its own characterization: the
full march (words 0, 1, 62 and 63 written and read both ways, 192 DOUT transitions
timed, 0 errors at every corner) on the extracted, trimmed 64x32, C only, at the four Liberty
corners: access TT 3.3 V 27 C 8.29 ns, SS 2.0 V 125 C 23.42 ns (fails 20 ns by 17 %), FF 3.6 V
-40 C 5.55 ns, FF 3.6 V 125 C 8.63 ns; SAE after the slowest sense of a read 0 by 3.29 / 0.84 ns
(SS 125 C / FF -40 C); read swing at SAE 1279 mV (SS 125 C); write stagger 17.08 ns at SS 2.0 V
125 C. The SS march deck ran 72 minutes and the FF -40 C one 52 (four decks side by side on a
shared machine), too long for CI's hour: CI signs off the 64x32's layout (DRC, LVS) and reads its
committed views; the march runs by `make macro-64x32`.

### The march rows on one thread per deck (2026-12-17/18)

The committed characterizations of the 16x16 and the 64x32 ran their decks on two OpenMP threads
each. Since commit 4a7de17 every deck runs on one (the project's `.spiceinit`). Re-measured with
`zalvo bank march --view extracted --words W --bits B --corners
tt_3.3V_27C,ss_2.0V_125C,ff_3.6V_-40C,ff_3.6V_125C` at 4a7de17, the four decks of a size side by
side on four cores of the shared 8-core machine (64x32: 24-39 minutes per deck, where the
two-thread decks took 47-72; 16x16: 10-13 minutes):

| variant | corner | access (ns), one thread | committed, two threads | RBL swing at SAE (mV), one / two threads | write stagger (ns), one / two threads |
|---|---|---|---|---|---|
| 16x16 | TT 3.3 V 27 C | 5.484 | 5.484 | 2650 / 2650 | 7.001 / 6.991 |
| 16x16 | SS 2.0 V 125 C | 14.914 | 14.914 | 1686 / 1686 | 18.924 / 18.919 |
| 16x16 | FF 3.6 V -40 C | 3.726 | 3.726 | 2826 / 2826 | 4.743 / 4.712 |
| 16x16 | FF 3.6 V 125 C | 5.811 | 5.811 | 2689 / 2689 | 8.109 / 8.092 |
| 64x32 | TT 3.3 V 27 C | 8.291 | 8.291 | 1954 / 1954 | 6.378 / 6.378 |
| 64x32 | SS 2.0 V 125 C | 23.417 | 23.417 | 1279 / 1279 | 17.080 / 17.080 |
| 64x32 | FF 3.6 V -40 C | 5.552 | 5.552 | 2145 / 2145 | 4.328 / 4.328 |
| 64x32 | FF 3.6 V 125 C | 8.625 | 8.625 | 1964 / 1964 | 7.424 / 7.424 |

Access and read swing repeat to the digit at every corner, data correct in every march (96 DOUT
transitions timed at 16x16, 192 at 64x32). The 16x16's write stagger moved by 0.1-0.7 % (at most
0.031 ns, FF -40 C), the 64x32's did not; why the enables' edges move and DOUT's do not was not
looked into. The committed views keep the two-thread figures; the rows read the same either way
(64x32 access 23.42 ns at SS 2.0 V 125 C fails 20 ns by 17 %).

## A segmented read bitline for 64 words: the read-path bench on the schematic (2026-12-17)

A study outside the project (the project's read-path bench, `benches/sense.py`, rendered for
64x32 and its column and replica subcircuits rewritten outside the generator): the 64 cells split into S local
RBLs, each with its own precharge p (the column's 1.0/0.5); each pair of local RBLs meets in a
unit NAND2 that drives an n pull-down (L = 0.6) on a global RBL; the global RBL keeps the
precharge and the skewed sense inverter; the replica column split the same way. The global RBL
carries 0.18 fF/um over 384 um (64 rows of 6.0 um) in place of the per-cell RBL wiring; each
local RBL its 16 or 32 cells' wiring plus 2 fF. Times after ENR, schematic, one bit's read path:

| corner | RBL | RWL | global RBL VDD/2 | SOUT | SAE | DOUT | DOUT against one RBL |
|---|---|---|---|---|---|---|---|
| SS 2.0 V 125 C | one of 64 cells (as built) | 3.86 | 19.45 | 17.02 | 20.21 | 22.44 | |
| SS 2.0 V 125 C | 2 segments of 32 | 3.86 | 14.79 | 14.96 | 16.96 | 18.89 | -3.55 |
| SS 2.0 V 125 C | 4 segments of 16, pull-down 2 um | 3.86 | 10.65 | 10.82 | 12.81 | 14.75 | -7.69 |
| SS 2.0 V 125 C | 4 segments, pull-down 1 / 4 um | 3.86 | 10.84 / 10.77 | | | 15.01 / 14.83 | |
| SS 2.0 V -40 C | one of 64 cells (as built) | 2.78 | 11.83 | 11.76 | 13.92 | 15.23 | |
| SS 2.0 V -40 C | 4 segments of 16, pull-down 2 um | 2.78 | 7.04 | 7.18 | 8.54 | 9.71 | -5.52 |

Two segments buy 3.6 ns, too little against the 3.4 ns the extracted 64x32 misses by plus the
2 ns more the 18 ns target asks. Four segments of 16 (each the 16x16's bitline) buy 7.7 ns at
SS 2.0 V 125 C; subtracted from the extracted 23.38 ns that is about 15.7 ns (13 % under the
18 ns target), to be measured on the drawn layout. The pull-down's width hardly matters (1-4 um
within 0.26 ns): the local bitline sets the time. SAE still follows the sense by 2.0 ns (the
replica segmented alike). What it costs: a local-sense row between the two segments of each pair
(two rows for 64 words, each holding per column one NAND2, one pull-down and the two segments'
precharge p, with the precharge line across), and idle leakage: each NAND2 sits with its output low, its two
p devices off with their drains at 0 V (26.6 pA/um each, docs/leakage.md section 2): at the unit
gate's 1.2 um about 64 pA per NAND2, 4 nA for the 64x32 (2 pA/bit), less with 0.3 um p devices.
This is the design for the 64-word access, open work; layout, DRC/LVS and the extracted march are next.
