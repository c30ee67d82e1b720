# Zalvo

A Python generator of always-on 8T SRAM banks on IHP SG13G2, built only from the thick-oxide
devices `sg13_hv_nmos` / `sg13_hv_pmos`, for an unregulated 2.0-3.6 V rail at -40 to 125 C.
One typed description (`zalvo/description.py`) writes every view: SPICE and LVS netlists, GDS,
LEF, Liberty per corner, behavioural Verilog, datasheet; benches and sign-off checks read the same
description.

## Two commands

On a fresh machine of this kind (the EDA tools, the IHP kit under `$PDK_ROOT`, the kit's KLayout
Python as `$PYTHON_EXE` and OpenROAD-flow-scripts as `$FLOW_HOME` are already installed; the
Makefile sets `PDK=ihp-sg13g2`, and `zalvo` refuses any other `PDK`):

```
make setup all      # install the Python packages, then the main job: generate and sign off the 16x16 bank
make test           # the test suite but the tests marked long (what CI runs, through .ci/run)
```

`make setup` makes `.venv/` (Python 3.11) and installs the project with its own dependencies from
`pyproject.toml` (jinja2, numpy, matplotlib, pillow, klayout, pytest). The main job runs the cell
benches (CI corners, 40-sample Monte Carlo), the WWL glitch search, the cell's DRC/LVS/extraction
and its extracted benches, writes the views of the whole variant family (the file-size row), then
signs off the 16x16 bank (full-deck DRC, deep LVS, Magic extraction), runs its supply-bounce bench
at the four Liberty corners, the short march on its trimmed RC extraction at the six slow corners
(`make bank-march-rc`) and the sense bench there and under mismatch (`make bank-sense`), and
generates its views into `macros/zalvo_sram_16x16/`: the Liberty and datasheet figures come from
a characterization whose clock-to-DOUT march and tables run on the trimmed RC extraction at the
four Liberty corners (the march corners SS 2.0 V 125 C and FF 3.6 V -40 C among them) and whose
setup/hold tables come from 3 x 3 slew grids judged on the schematic bank (below); every table of
the committed datasheet comes from these runs. It ends with `zalvo spec`. Everything it builds
goes to `build/` (ignored by git). Timed on 2026-12-18 on a copy of this tree (commit 9eab678
and this change, `ZALVO_JOBS=4` on eight cores shared with other runs): 1 h 29 min, with the
pins, setup/hold and leakage parts of the characterization carried over from the one committed
with 69b6b41 (its setup/hold from the window run; `build/char/`, each part keyed by its inputs,
which had not changed); it reproduced the
cell, glitch, bounce and sense figures committed before to the digit shown. The window itself
adds about three hours (its run alone, on six of eight shared cores: 2 h 48 min, docs/limits.md
section 16). Magic's `extresist` does not split the nets the same way on every run (two
extractions of one GDS differ in their resistor nodes and a few capacitances), so a new
extraction re-measures the timing parts. CI's short march at SS 2.0 V 125 C runs on its own RC
extraction, the kind the committed tables come from (`zalvo bank march --view extracted --rc
--short --corners ss_2.0V_125C`, 2026-12-21, code of this README: clock-to-DOUT 16.68 / 16.24 ns
rise / fall against the committed Liberty's 16.70 / 16.24 ns at the march's edge and load, 0.1
%; read swing 1471 mV against the committed 1470 mV), and `tests/test_bank_march.py` fails when
the two differ by more than 1 %. Until 2026-12-21 CI marched the C-only extraction, which gives
14.89 / 14.38 ns there (11 % faster): a row met on it could fail on the RC one. In that run, one thread per deck,
four decks side by side: the bounce decks at 20 ps 26-28 minutes (53 at SS 2.0 V 125 C), the four marches on the RC extraction 9-14
minutes, the four clock-to-DOUT table decks 5-9, the six short marches of the slow corners 4.
The 64x32 (`make macro-64x32`) takes longer: on its C-only extraction its marches ran 24-39
minutes on one thread (docs/variants.md) and its table decks 42-56; on its RC extraction
(2026-12-18, four decks side by side on a loaded machine) the TT and FF marches 45-49 minutes and
the SS march past an hour (it stopped at the runner's guard, then 3600 s, now four hours); its
eight idle-leakage decks 5-7 minutes, and its setup/hold window some hundreds of core-hours
(below).

`make test` runs pytest on two workers (pytest-xdist, one test module at a time each, the longest
modules first: `tests/conftest.py`), every test but those marked long; CI (`.ci/run`) first
installs what it uses (`.ci/tools`: missing Debian packages by apt-get, then every program it runs
checked once, a missing one stopping CI with one line naming it; `make setup`: the Python
packages by pip), calls it, then prints the rows CI holds on the 16x16, `zalvo spec --variant
16x16` and `--variant 64x32` (the figures this CI run measured and the committed ones made on
today's cell and netlist, each committed one marked so), the list of what is not met or not built
(below), the planted faults with their verdicts and a table of time per stage and per test
module. It fails when a test fails, a tool is missing, a held row fails, the list cannot be made,
or a planted fault was missed or has no verdict. It runs with `PDK=ihp-sg13g2` and passes with an
empty `HOME`. CI of d4ec48f on a clean clone (`CI=true taskset -c 4,5 bash .ci/run`, empty `HOME`,
2026-12-21, nothing else running on the machine): 622 tests passed, the six listed misses it
runs failing as listed, 11 of 11 planted faults caught, **59.3 minutes on two cores (the tests
58.6): 0.7 minutes inside the hour on this machine, a risk, not a margin.** Longest modules: planted fault 3's
bounce deck 38.2 minutes on one worker, while the other ran the case c-addr-race 22.3, the short
march at SS on the RC extraction beside planted fault 2 18.1 (11.5 on the C-only extraction in
the CI of 9fbc14a), the case c-addr-onebit 9.1 (new) and the 24 variants' views 6.5; that worker
sets the time. CI of 9fbc14a took 50.6 minutes here, and the project's CI ran 6043fa9 in 33.2
minutes on its machine; the time moves with how the two workers' decks share the cores. A trial
of these tests before the views were rewritten, with seven other simulations on the machine's
other six cores, took 72.8 minutes. `make test-long` (code of 3d490d2, two workers on four
cores, 2026-12-20): its 15 tests in 34 minutes, the two listed misses failing as listed.

**What CI does not run.** The tests' simulations together are more than two cores carry in
CI's hour: CI with all of them, the 16x16's bounce at both corners included, ran past 100
minutes on two cores (a clean clone of 6a95256, 2026-12-20, stopped unfinished).
The tests marked long leave CI and run with `make test-long` (same two workers): the second
bench of every Liberty entry type of the 16x16 (`tests/test_views_measured.py`, below: six marches
on the RC extraction, 8-25 minutes each in that run beside four other decks), the full march on
the extracted 16x16 at SS 2.0 V 125 C and FF 3.6 V -40 C (`tests/test_bank_march.py`, 21.5
minutes beside planted fault 2's march), the window bench on the 8x8 (`tests/test_setup_hold.py`,
its two tests 7.4 and 1.3 minutes) and the sense Monte Carlo (`tests/test_sense.py`, 8.3 minutes
of one core); these four measured on 2026-12-20 with pytest's own timing, a few modules side by
side on seven cores. The two listed misses of long tests are among them, so CI's list shows
them "not run in this build"; the six listed misses of `tests/test_liberty.py` (setup/hold not
judged on every path at every slew, section "Setup and hold" below) run in CI and are shown as
seen. What CI keeps of them: the short march at SS 2.0 V 125 C (the access row's corner)
on the RC extraction beside planted fault 2 (on its C-only extraction, which its patch is
written against), the latch tests of the window bench, and the views' cases read from the
committed files (c-views-agree, c-minmax, c-addr-race on the committed netlist).

The rows CI holds (`.ci/held.toml`, `.ci/report.py CI --held`): every row of the specification on
the central 16x16, at every corner of the row's own table where it has three or fewer and at
typical and at least two extremes where it has more, over this run's figures and the committed
ones where marked (`tests/test_ci_held.py` checks the list against `zalvo/spec.toml`). On figures
this CI run measured: the cell rows on the schematic cell at all their corners and Monte Carlo
corners, and hold SNM, write trip and cell leakage also on the extracted cell; the bank's read
swing and access time on the RC extraction of the bank at SS 2.0 V 125 C (the short march, the
extraction the committed views come from); bank leakage at
FF 3.6 V 125 C (listed as not met: 266 pA/bit); the file sizes of the 24 variants. A met row that
misses its limit at one corner, or that this run did not measure there (or measured as NaN),
fails CI; so does a row listed as not met that passes. **Not measured in CI** but held on the
committed figures made on today's netlist, so that a change of the netlist, which leaves no
committed figure, fails CI until the bench is run again and its figures committed: read swing and
access time at TT 3.3 V 27 C and FF 3.6 V -40 C (the characterization's march on the RC
extraction, `macros/zalvo_sram_16x16/characterization.json`: 6.14 and 4.18 ns, 2285 and 2514
mV), and ground bounce and VDD droop at FF 3.6 V -40 C and 125 C (the full pattern,
`reports/bounce_figures.json`, 2.29 / 2.21 % and 0.79 / 0.97 %, `zalvo bounce` of 2026-12-18).
The bounce bench does not fit CI's time: its short pattern on the trimmed extracted 16x16 at FF
3.6 V -40 C took 30.2 minutes on one core at its 20 ps step (2026-12-20, other runs on the
machine's other cores); at 50 ps it took 13.8 minutes but read the droop 9 % low (2.01 against
2.21 %), so no coarser step stands in for it; planted fault 3's 8x32 deck at 20 ps takes one of
CI's cores for about 35 minutes.

CI also includes the eleven planted faults, the 16x16 macro's DRC and LVS as `zalvo generate`
writes it, the family's sign-off at 8x8 and 64x32 with and without stagger, the view tests of
every committed macro (16x16, 64x32, 8x8), the case c-addr-race, the case c-addr-onebit on the
committed 16x16 and 8x8 (`tests/test_case_addr_onebit.py`), the case c-views-agree on every
committed macro (`tests/test_case_views_agree.py`), the case c-minmax
(`tests/test_case_minmax.py`: each worst value of the views, the hold SNM's smaller lobe, the
datasheet's setup/hold columns, the DOUT edge that sets max_capacitance, T_ACCESS, the minimum
CLK low, a spec row's worst corner, on unequal inputs in both orders, and the committed
datasheet's setup/hold columns against the committed characterization), the case c-minmax2
(`tests/test_case_minmax2.py`: the benches' worst values, the case's hand-worked inputs fed in
both orders to the benches' own functions: the march's read swing and access time, the Monte
Carlo figure of hold SNM and write trip (mean - 3 sigma, n - 1) and its worst sample, the read
disturb of the worse stored value, the cell leakage of the worse state, the bank's standby
leakage of the worse DOUT state, the clock-to-DOUT table's slowest bit, one cycle's ground bounce
and VDD droop, a bounce run's worst cycle and the glitch envelope's lowest asymptote; and, with
ngspice replaced by the case's figures, the figures of the march, the write-trip Monte Carlo, the
read disturb, the cell leakage and the bounce cycles and run as the benches make them), the case
c-spec-nan (`tests/test_case_spec_nan.py`), and the tests that regenerate figures quoted in the
docs (`docs/limits.md` sections 2 and 11).
The 64x32's march and bounce do not run in CI (39 minutes per march deck on one thread); its
table reads its committed characterization and bounce figures instead (access 23.42 ns at SS
2.0 V 125 C and bank leakage 107.9 pA/bit: both fail, `macros/zalvo_sram_64x32/`). Tests that make
up figures to check the tables write them under a `synthetic` folder, which the CI report leaves
out.

### What is not met or not built
`zalvo spec --unmet` (zalvo/unmet.py) is the one list, printed at the end of CI: for every
variant of the family (8-64 words x 8-32 bits, stagger on and off) its size rows that fail or
that no run measured, the cell rows likewise, what the specification lists as asked for and not
built (`[[unbuilt]]` in zalvo/spec.toml: the 10T column-select cell, slew-adaptive write drivers,
the sg13_lv 1.2 V option), each variant whose views from its own characterization are not
committed, and the listed test misses. Each line carries its best figure (or "not built") and the
reason. Figures come from the build folder and from committed ones made on today's netlist of the
variant or cell (`macros/*/characterization.json`, `reports/bounce_figures.json`,
`reports/bitcell_figures.json`, each checked by its netlist's fingerprint). It is empty only when
everything is built and met. A file it reads that does not parse, a figure in one whose value is
no number, or a missing `reports/bounce_figures.json`, `reports/bitcell_figures.json` or
`tests/misses.toml` stops it (exit 2, one line naming the file; `tests/test_unmet.py`); a variant
without `characterization.json` is listed as not built.

Listed misses (`tests/misses.toml`): a test case that fails today stays in the suite as written,
with its reason in that file; its assertion failure is recorded and does not fail the run (a crash
or a set-up error still does), the list shows what the run saw, and a listed case that starts
passing is reported ("NOW PASSES") to be taken off the file.

### Planted faults
Eleven deliberate test bugs, listed in `tests/faults/faults.toml`, each with the check that must
catch it: a patch of a copy of `zalvo/` (write access at minimum width, stagger removed from the
generators, the long periphery devices at minimum length), a patch of a copy of a generated
netlist (a weak read buffer in the extracted 16x16; in the 16x16 CDL one W one grid step wider,
one L one step shorter, an inverter's ports swapped, the macro's DIN[1] and DIN[0] swapped) or a
KLayout script on a copy of the generated GDS (RBL bridged to VSS in one cell, a gate contact
5 nm inside Cnt.e, the via joining one column's write enable removed). The tests apply each to a
copy in the fault's own folder (`$ZALVO_FAULT_RUNS` in CI, outside the folders whose figures
count as the design's), run the product's ordinary command on it (`zalvo bench`, `bank march
--netlist`, `bank leakage`, `bounce`, `lvs`, `drc`) and require it to fail the check that the
design as generated passes in the same run; the periphery fault, whose row the design fails
already, by its rise over the design. CI prints the list with each verdict and both figures, and
fails when a fault was missed or has no verdict. The product has no fault switch.

`zalvo lvs` on a macro compares it through a wrapper that instantiates it by position in the
order of its LEF and Verilog pins (`zalvo/signoff/lvs.py`), so a reference netlist whose macro
`.subckt` line lists the ports in another order fails, where the kit's deck alone pairs the top
pins by name and passes it.

### The trimmed array
Transistor-level runs on the extracted bank keep the accessed words complete (0, 1, 14, 15 for the
16x16 march: every cell of those rows, every column, the replica column's included) and replace
the cells of the other words by the load they present, cut from the extracted cell itself: the write-access devices on WBL/WBLB/WWL,
the read stack on RBL/RWL (storage nodes tied as a cell storing 0, the worst leakage onto RBL) and
every extracted capacitor (`zalvo/benches/trim.py`). The periphery is not trimmed. The bank is
extracted by Magic with capacitance, coupling included (`zalvo bank march --view extracted`, the
bounce bench), and with the wire resistance above the cell as well (`--rc`, extresist): the
timing views (the characterization's march and clock-to-DOUT tables) are measured on that one.
The bitcell alone is extracted with R as well.

### The read path
A read raises the decoded RWL (the enables gate one chunk of the predecoded address, the row
gates are NAND2); the accessed cell discharges its RBL, a sense inverter skewed high (trip at
0.55-0.70 VDD) flips, and the output latch passes it to DOUT once SAE rises. SAE is timed by a
replica column beside the bits: the same cells on the same RBL, its write bitlines tied so that
every write of a row stores 0 in the row's replica cell; the replica RBL falls like the slowest
data RBL of that row, and SAE follows it (docs/limits.md sections 14-15). A word never written
since power-up may therefore read back as the previous DOUT.

## Where things are

| folder | what |
|---|---|
| `zalvo/description.py` | the typed description: bitcell, column, periphery, bank, with validation |
| `zalvo/tech.py`, `kit.py`, `corners.py` | rule values, layers and corner sections read from the kit |
| `zalvo/cells/` | circuits: `bitcell`, `column`, `decoder`, `control`, `write_driver`, `logic`, `bank` |
| `zalvo/layout/` | layouts drawn with klayout.db from the same description |
| `zalvo/views/` | `liberty`, `lef`, `verilog`, `datasheet`; `agree`: the committed views read back and compared pair by pair |
| `zalvo/benches/` | benches (`templates/*.cir.j2` are the ngspice decks), `bitcell`, `glitch`, `bank`, `timing`, `setup_hold` (the window judged on the bank) |
| `zalvo/signoff/` | `drc`, `lvs` (the macro through a wrapper that sees its port order), `pex` |
| `zalvo/hand/` | hand analysis (supply bounce) |
| `zalvo/spec.toml`, `spec.py` | the specification table (limits, and what is asked for and not built) and its check (`zalvo spec`) |
| `zalvo/unmet.py` | the list of what is not met or not built (`zalvo spec --unmet`) |
| `zalvo/variant.py`, `variants_report.py` | variants by name (`64x32`, `64x32-nostagger`), the figures of each (size rows from its own runs), `reports/variants.md` |
| `zalvo/generate.py`, `output.py` | `zalvo generate` / `variants`; destinations filled through a scratch folder |
| `docs/limits.md`, `docs/variants.md` | hand analysis of every row of the table; what changes with size (64x32 access) |
| `reports/` | cell report, device table, glitch curves, supply bounce, the variant family, each naming its runs; the committed figures the list reads (`bitcell_figures.json`, `bounce_figures.json`) |
| `macros/` | generated views of the 16x16 bank (`make macro`), the 64x32 (`make macro-64x32`) and the 8x8; GDS excluded: `make` rebuilds it |
| `examples/orfs/` | the macro in an OpenROAD-flow-scripts design (`make orfs-example`) |
| `tests/faults/` | the planted faults: deliberate test bugs (patches, KLayout scripts) that the tests apply to copies, with their list `faults.toml` |
| `tests/misses.toml`, `tests/misses.py` | the listed misses (test cases that fail today, with their reasons) and the pytest plugin that records them |
| `.ci/run`, `.ci/tools`, `.ci/report.py`, `.ci/held.toml` | CI: what it installs and checks, the stages, the tables and lists it prints, the rows it holds on the 16x16 |

## Commands

```
zalvo spec [--json] [--variant 64x32]    # each row: figure, corner, limit, the figure as first requested;
                                         # --variant: that size's own table (size rows from its own runs
                                         # and its committed views and bounce figures, marked committed);
                                         # a NaN figure fails its row ("not a number at CORNER"), a value
                                         # that is no number or a file that does not parse stops it (exit 2)
zalvo spec --unmet [--json]              # what is not met or not built, every variant (CI prints it)
zalvo bench [snm wtrip read ...] [--corners ci|grid|NAMES] [--view extracted] [--mc N]
zalvo generate --words 16 --bits 16 --out DIR [--no-stagger] [--no-char] [--no-layout]
zalvo bank march [--view extracted] [--corners ...] [--netlist FILE]   # bank march, access time
zalvo bank march --view extracted --rc --short --corners ...   # on the RC extraction (extresist)
zalvo bank leakage [--words W --bits B] [--by-gate reports]
                                         # standby leakage of the whole bank idle, FF 3.6 V 125 C
zalvo bank sense [--mc 40]               # SAE against the sense of a read 0: slow corners, mismatch
zalvo variants --out DIR [--signoff [WxB ...]] [--char [WxB ...]] [--report reports/variants.md]
                                         # the 8-64 x 8-32 family: views and file sizes; DRC/LVS and
                                         # characterization of the variants named (alone: all)
zalvo glitch | drc | lvs | pex | layout   # options of each: zalvo drc --help
zalvo lvs --gds M.gds.gz --top zalvo_sram_16x16 --netlist M.cdl   # a macro as generate writes it
zalvo hand                               # supply-bounce hand analysis
zalvo bounce [--words 8 --bits 32] [--sweep] [--no-stagger]  # docs/bounce.md
make test-long                           # the tests marked long, too long for CI's hour (above)
make corners | mc500 | glitch            # full PVT grid, 500-sample MC, glitch curves on the grid
make bounce [BOUNCE_ARGS=...]            # supply bounce stagger on/off, bits sweep, reports/bounce.md
make bank-drc | bank-lvs | bank-pex | bank-march | macro   # the bank's steps one by one
make variants [VARIANTS_CHAR="8x8 64x32"]  # the family signed off and characterized (hours),
                                         # reports/variants.md; `make variants-views`: views only
make orfs-example [ORFS_MACRO=64x32]    # the macro routed in an OpenROAD-flow-scripts design
make macro-64x32                         # every view of the 64x32 bank into macros/zalvo_sram_64x32/
```

Simulations run in parallel over the cores (`ZALVO_JOBS` sets how many); each deck and its log stay
in `build/sim/<deck>/`.

## The macro in a digital flow

The views a place-and-route flow takes as they are (`macros/zalvo_sram_16x16/`, regenerated by
`make macro`):

- **LEF** (`zalvo/views/lef.py`): CLASS BLOCK; every signal pin a Metal4 stub on the bottom edge,
  centred on a vertical Metal4 track of the flow; the outline a whole number of `CoreSite` sites
  and rows, its width also a whole number of Metal4 pitches (the pins stay on track when the
  placer mirrors the macro). The tracks are read from the OpenROAD-flow-scripts platform's
  `make_tracks.tcl` (`$ORFS_FLOW/platforms/ihp-sg13g2`, `ORFS_FLOW` default `$FLOW_HOME`);
  `ZALVO_TRACKS=<make_tracks.tcl | tracks.info>` selects another file. The two disagree on this
  kit: the platform puts the vertical Metal4 tracks at 0.42 um, the kit's tech LEF and LibreLane
  `tracks.info` at 0.48 um, so a macro is on one grid or the other (`zalvo/tracks.py`). The
  obstruction covers Metal1-Metal4 and starts on Metal4 exactly where the pins end; the Metal4 jogs
  from the tracks to the blocks' stubs lie under it. ANTENNAGATEAREA / ANTENNADIFFAREA come from a
  net extraction of the layout (CLK drives gates; the other inputs enter transmission gates, so
  they show diffusion only; DOUT is a driver's drain).
- **Liberty** (`zalvo/views/liberty.py`, one file per corner): NLDM tables of clock-to-DOUT and DOUT
  transition against CLK slew x DOUT load (3 x 3, measured on the trimmed RC extraction of the
  bank, the slower of its two extractions, in one deck per corner: each DOUT bit carries its own
  load, each pair of reads its own CLK edge); `voltage_map`, `pg_pin`, `related_power_pin` /
  `related_ground_pin` on every pin; read and write energy per access as internal power on CLK;
  `min_period` on CLK = the longer of the access (its end, RBL recovery, setup) and CLK high +
  the write stagger + CLK low (`timing.clock_limits`); `max_capacitance` on DOUT = the smaller of
  the load at which the slowest corner still meets the 20 ns access limit and the load at which
  the slowest DOUT transition (any corner, CLK slew, edge) reaches `default_max_transition` (the
  largest CLK slew of the tables, 1.8 ns), or the smallest load measured, 10 fF, where no load
  meets the access limit, as for the 64x32 today; setup and hold of every input class as NLDM
  tables against data slew x CLK slew (3 x 3, the same edges), judged on what the bank does
  (below).
- **Datasheet and Verilog model**: the datasheet's clock-to-DOUT per corner is the Liberty's entry
  at the march's CLK edge and load (0.12 ns, 50 fF); its minimum period, pulse widths, setup and
  hold (the larger of the two edges at the smallest slews), pin capacitance and leakage are the
  Liberty's; the model's `T_ACCESS` is the slowest clock-to-DOUT of the characterization, either
  bench, any corner. `tests/test_case_views_agree.py` (case c-views-agree, `zalvo/views/agree.py`)
  reads every committed macro's views and the example SDC back and fails on any pair that
  differs, on a Liberty faster than an access time its datasheet reports for the same corner, on
  an SDC period under a macro's min_period at any corner, and on a max_capacitance whose delay
  or transition breaks its limit at any corner. `tests/test_views_measured.py` measures every
  Liberty entry type of the committed 16x16 again with a bench other than the one that wrote it
  (below; `make test-long`, not CI).

**Setup and hold** (`zalvo/benches/setup_hold.py`, docs/limits.md section 16). The input latches
are transparent while CLK is low and close after the access pulse has started, so a change that
the latch still takes can first raise the old row's wordline or reach the write drivers too late:
the instant at which the latch takes the new value is not the bank's. Each setup and hold is
therefore a bisection on the schematic bank (its two test rows complete, the other rows trimmed
to their load), judged once the access pulse is over: the access of the new inputs (setup) or of
the old ones (hold) done (DOUT, or the written cells) and no other wordline above 10 % of VDD at
any time. Every class has the tests of the accesses its pins can change on every path its pins
take to the array (ADDR: a read and a write with every address bit moving, and a read and a
write with each address bit moving alone; DIN: a write with every bit moving; WE: read to write
and back; CE: no access to a read, and to a write), and its table entry is the largest of them.
One address bit alone deselects the old row through its own predecoder path only, and the bits
of the chunk gated by the enables (the upper half of the address) reach the row gates last:
with every bit moving the old row is cut through the fastest path, so those tests alone set
ADDR entries that let one slow bit change where the bank read neither word (case c-addr-onebit,
below). DIN bits each have their own latch and driver, so a bit moving alone takes the path it
takes with the others; WE and CE are one pin each. At the march's edges (the smallest slews)
each entry of an every-pin test is a bisection within 0.02 ns, starting at the latch's instant
(a bisection on the periphery) and trying that end too; a test of one address bit is first tried
at its class's entry and bisected from there when it fails, so every class entry there is a
bisection; at the other eight grid points one try (an every-pin test: at the point's own latch
instant plus the anchor's distance plus 0.02 ns; one bit alone: at the class's entry there,
moved by as much as the bit's anchor entry lies beyond the class's) is the entry when it
passes, a second try 0.08 ns further when only that one passes, and a bisection from there when
both fail (a tried entry is shown to be safe, not shown to be tight). The case c-addr-race (`tests/test_case_addr_race.py`) holds the
committed 16x16 to its Liberty: ADDR[0] falling, and every DIN bit rising or falling, one
bisection step inside each setup and past each hold the committed Liberty states, read and
written on the committed netlist. The case c-addr-onebit (`tests/test_case_addr_onebit.py`)
holds the committed 16x16 and 8x8 to theirs with one address bit moving alone (16x16: ADDR[3]
falling and rising and ADDR[2] falling in a read, ADDR[3] falling in a write; 8x8: ADDR[1] and
ADDR[0] falling in a read), 1/64 ns inside the ADDR setup of the bit's edge at the corners the
case names, on the committed netlists: every one of its 15 cases failed on the Liberty committed
before (2026-12-20, e.g. the 16x16 at TT read 0x0000 with ADDR[3] falling 0.2429 ns after CLK,
and the 8x8 at SS 2.0 V 125 C read 0x00 with ADDR[1] falling 0.9132 ns after it); with the
tests of each bit alone the ADDR setup fall moved by 0.09-0.31 ns at the smallest slews
(docs/limits.md section 16) and all 15 pass. **The tests of one bit alone are not judged off
the smallest slews on the 16x16 (any corner) and on the 8x8 at SS 2.0 V 125 C and FF 3.6 V 125
C**: the Liberty there carries the every-bit tests' entries (its header says so), which on the
8x8 at TT, where the whole grid was judged, were short by 0.17-0.27 ns; `zalvo spec --unmet`
lists both macros as not built for it. The 16x16's grid off the anchor (1,024 tries of 50-120 s)
did not fit the run.
**The 64x32's setup and hold are not judged on the bank**: its committed Liberty still carries
the latch's instants, and the bank does not obey them: one try of the window bench 1/64 ns inside
each (trimmed 64x32 schematic, TT 3.3 V 27 C, the smallest slews, 2026-12-18) read DOUT
0x00000000 with fourteen other read wordlines up to 3.34 V (ADDR falling 0.4844 ns after CLK),
raised the write wordline of the row to 1.57 V in a read (WE falling 0.5156 ns after), raised a
read wordline to 3.30 V in a cycle without access (CE falling 0.5313 ns after) and left the word
unwritten (DIN rising 0.3594 ns after). The list of what is not built names it. A try of the
64x32 takes 260-420 s on one core, so the grid of its six every-pin tests (96 bisections of
about seven tries and 768 single tries) is some 130 core-hours, and the twelve tests of its six
address bits alone add twice as many points again; none were run; `make macro-64x32` would run
them.

**Every Liberty entry type measured again by a second bench** (`tests/test_views_measured.py`,
marked long: `make test-long` runs it, CI does not; on the trimmed RC extraction of the 16x16
as `zalvo generate` makes it, against the committed Liberty): the short
march (not the table deck that wrote the tables) at TT 3.3 V 27 C and SS 2.0 V 125 C gives
clock-to-DOUT per edge within 1 %, DOUT transition per edge within 4 % and the read and write
energy within 8 % of the Liberty's entries at the march's edge and load (measured 2026-12-18:
0.1-0.5 %, 0.3-1.2 % and 0-5.2 %); at SS every other pair of DOUT bits carries max_capacitance,
and those bits stay within the access limit and the max transition, with one of the two reached
there within 10 % (the transition: 3.6 % under); at TT the march clocked at the Liberty's
min_period (CLK high min_pulse_width_high) reads and writes right and at half of it does not; the
march with a cycle without access after the writes and one between the reads (`march_ce`: CE
falls and rises, and an access in those cycles would show), each class's inputs changing at
the Liberty's setup, reads and writes right, and so it must with them changing at the Liberty's
hold after the edge before; pin capacitance by small signal within 30 % of the charge bench;
leakage with every cell set by `.ic` within 1 % of the kick bench (FF 3.6 V 125 C). Only TT is run
for the clock, setup and hold cases, only the smallest slews, and only on the side where the
bank must work (a Liberty entry too long by any amount passes). **The holds fail there**, and
by more on the extracted bank than on the schematic the window bench judged them on. TT, the
smallest slews, one class at a time, 2026-12-18: on the schematic 16x16 the march takes DIN
changing 0.41 ns after CLK (the Liberty's DIN hold) into 9 of 16 bits and ADDR changing 0.46 ns
after it (its hold) writes another word, while 0.51 and 0.56 ns pass, and CE and WE pass at
their holds (0.49 ns); on the trimmed RC extraction (`march_ce`) DIN, ADDR and CE changing 0.8
ns after CLK are still taken and 1.1 ns pass, WE passes at 0.49 ns. The extracted bank takes
its inputs later than the schematic one (not yet traced to a net): the committed holds, judged
on the schematic bank, are 0.3-0.7 ns short on the layout. Every class at its setup passes on
both in that march (2026-12-18, the Liberty of then); its address changes move several bits at
once, and with one slow bit alone that Liberty's ADDR setup was short on the schematic (case
c-addr-onebit, above), so the march's pass did not show the setups safe. The case is a listed
miss (tests/misses.toml) until the window is judged on the extracted bank.

`make orfs-example` runs `examples/orfs/` through OpenROAD-flow-scripts (synth, floorplan, place,
CTS, route, finish) on ihp-sg13g2: a small top that registers every macro input and output, the
macro placed by the flow's macro placer, a PDN macro grid that joins the core's TopMetal2 stripes
to the macro's Metal5 straps (`examples/orfs/pdn.tcl`; the platform reads the macro's Liberty only
through `ADDITIONAL_TYP_LIBS` / `_SLOW_` / `_FAST_`). It then checks the logs (no MPL-0002, no
"no routing tracks" on the macro pins, 0 detailed-route violations, no PSM message: VDD and VSS
of the macro connected) and runs the kit's KLayout DRC on the final GDS with density on: the only
violations allowed are the density rules of an unfilled tile. Measured here on 2026-12-18
(16x16 views as committed with this README, the SDC's 90 ns clock, 8 shared cores with
simulations running, `NUM_CORES=2`): the flow 1.2 min, the DRC 99 s, every check passed; the
macro with every pin on track, 0 route violations, PSM: VDD and VSS connected; DRC: AFil.g1 and M1.k (maximum Activ and Metal1 density,
from the decap filler of the core rows) and M2.j-M5.j (minimum density, no fill) and nothing
else. `make macro-64x32` writes the 64x32 views (`macros/zalvo_sram_64x32/`: the same benches on
the 64x32 bank, its march and clock-to-DOUT tables on its own trimmed RC extraction) and
`make orfs-example ORFS_MACRO=64x32` runs the example on them. **The committed 64x32 timing
views are from its C-only extraction**: its characterization ran on 2026-12-17, before the timing
views moved to the RC extraction; on 2026-12-18 its RC characterization stopped at the runner's
guard (then 3600 s; the SS 2.0 V 125 C march at 1.18 of 1.35 us, four decks on a loaded
machine) and was not run again. Its Liberty, Verilog model and datasheet timing table were
rewritten from that committed characterization with today's writers (minimum period with the
write stagger, max_capacitance with the transition limit, the datasheet's clock-to-DOUT the
Liberty's): its clock-to-DOUT is the C-only one, which on the 16x16 at SS 2.0 V 125 C is 1.8 ns
(11 %) faster than the RC one; its access row fails either way (23.42 ns C only). `make
orfs-example ORFS_MACRO=64x32` on its views as committed with this README (2026-12-18, the
SDC's 90 ns clock, `NUM_CORES=2` on shared cores): flow 1.5 min, every check passed, 0 route
violations, VDD and VSS connected, DRC 164 s with only minimum-density rules (M2.j-M5.j, TM1.c,
TM2.c). The 8x8's views are committed too (`zalvo generate --words 8 --bits 8 --out
macros/zalvo_sram_8x8` on 2026-12-18, its pins, setup/hold and leakage parts carried over from
its characterization committed with 69b6b41, its datasheet's bounce table from `zalvo bounce --words 8 --bits 8 --corners
ff_3.6V_-40C,ff_3.6V_125C,tt_3.3V_27C,ss_2.0V_125C` in the same build folder); the view tests
cover every macro committed.

**Voltage domains (read before using the example for a chip).** The macro runs from its own
unregulated 2.0-3.6 V rail; the platform's standard cells run at 1.2 V. The example ties both to
one VDD net so the flow can build and check one power grid; that is a flow demonstration, not a
circuit that works. A real design needs the macro on its own supply domain and level shifters on
every signal that crosses: 1.2 V outputs cannot switch the macro's thick-oxide inputs (threshold
about 0.7 V, full swing needed at up to 3.6 V), and DOUT at up to 3.6 V must not reach 1.2 V
thin-oxide gates. The timing the flow reports mixes a 1.2 V cell library with the macro's 3.3 V
typical corner, so its paths across the boundary are indicative only.

## Notes

- ngspice reads a `.spiceinit` the project writes beside each deck: absolute paths to the kit's
  OSDI models, the kit's name, and one thread per run (`set num_threads=1`; no deck sets its own:
  runs share the cores side by side). Each deck runs in a fresh folder of its own.
- The kit's DRC and LVS decks run under `$PYTHON_EXE` (override with `ZALVO_KIT_PYTHON`).
- Package substitutions: none; every Python package the project imports is served by PyPI.
