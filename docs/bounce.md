# Supply bounce: hand analysis, bench, results (issue 9)

Why: the bank runs from an unregulated 2.0-3.6 V rail through package pins. Every edge of a
driver draws a current pulse through the pin inductance, and every bit of a word switches at the
same moment by construction (one WEN per group, one SAE for all output latches). The row
`ground_bounce` (and `vdd_droop` beside it) holds the on-chip supplies within 5 % of VDD at
FF 3.6 V, the fastest corner, with the data correct. The model and the stagger rule are those of
the reference documents (../shared/reference/INDEX.md: "dI/dt noise of output drivers, staggered
bus switching ... worked example" and "package R/L/C per pin, switching noise vs number of
switching outputs ... on-chip decoupling"); nothing of them is restated here.

`zalvo hand` prints the hand numbers below (zalvo/hand/bounce.py); `zalvo bounce` runs the bench
(zalvo/benches/bounce.py, deck templates/bounce.cir.j2).

## 1. Hand analysis

### Inputs (ours)

- Pin: 1 nH in series with VDD and 1 nH with VSS (issue 9; the reference's worked example also
  uses 1 nH). Pin resistance and the package's pin-to-pin capacitance are left out, which
  removes damping and decoupling: the bench is the pessimistic case.
- Device currents at FF 3.6 V -40 C (reports/devices.md, |Vgs| = |Vds| = 3.6 V): n at L = 0.6 um
  663 uA/um, p at L = 0.5 um 357 uA/um (between the 0.45 and 0.6 um rows).
- Loads from the Magic extraction of the bank (C only, coupling included; `make bank-pex`
  BANK_ARGS=...), summed over every capacitor on the net, outside the cells plus the extracted
  cell's own wiring times the words, plus the access drain junction (0.33 fF per cell, from its
  AD/PD) and the driver's own drains (about 4 fF):

  | net (FF 3.6 V, extracted) | 8 words | 16 words | 32 words | 64 words |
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
example of the reference (50 pF, 5 V, 5 ns: 40 A/us, 40 mV on 1 nH, 640 mV for 16) is
`tests/test_bounce.py::test_worked_example`.

| size, case (FF 3.6 V -40 C) | C (fF) | I (mA) | t (ns) | dI/dt per driver (A/us) | all bits in phase on 1 nH |
|---|---|---|---|---|---|
| 16x16 write, bitline pull-down (n 2 x 4.0/0.6 in series) | 53.7 | 1.33 | 0.29 | 9.1 | 146 mV (4.0 %) |
| 16x16 write, bitline restore (p 4.0/0.5) | 53.7 | 1.43 | 0.27 | 10.5 | 168 mV (4.7 %) |
| 16x16 read, DOUT falling (n 2.0/0.6) | 61.5 | 1.33 | 0.33 | 7.9 | 127 mV (3.5 %) |
| 16x16 read, DOUT rising (p 4.0/0.5) | 61.5 | 1.43 | 0.31 | 9.2 | 147 mV (4.1 %) |
| 8x32 write, restore of WBL (28 fF) | 28.0 | 1.43 | 0.14 | 20.2 | 646 mV (18 %) |
| 64x32 write, bitline restore | 167.8 | 1.43 | 0.85 | 3.4 | 108 mV (3.0 %) |
| 64x32 read, DOUT falling / rising | 61.5 | 1.33 / 1.43 | 0.33 / 0.31 | 7.9 / 9.2 | 254 / 294 mV (7.1 / 8.2 %) |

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
  reference's point that on-chip decoupling does not help output drivers.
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

The reference gives two rules for skewing the halves of a bus: skew each group by at least its
current pulse, so that the pulses do not add; or skew by half the ringing period, so that the
second edge lands on the first minimum of the ringing of the first and the two cancel. With our
numbers the second rule asks for T_LC/2 = 0.33 ns at 16x16 (C_chip = 5.3 pF), a value that moves
with the bank's size (C_chip grows with the array) and that no delay line can hold over PVT (our
delay inverters are 3.4 times slower at SS 2.0 V 125 C than at FF 3.6 V -40 C, the FO4 ratio of
reports/devices.md). We use the first rule, which only needs a minimum: at FF the write pulses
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
the datasheet and the Liberty's minimum period carry it per corner (section 4).

The DOUT stage: the output latches all open on one SAE edge, so a full-word read switches every
DOUT driver in phase into the board load, where on-chip capacitance does not help. Skewing
groups of output latches would delay the last group's data, which is the access time itself.
Instead each DOUT driver is two equal halves; with stagger on the second half's input comes
through `out_step_stages` (2) delay inverters (the stepped, slew-controlled driver of the
reference's section 7.1). DOUT first moves on half the drive: by the triangle model a quarter of
the full driver's dI/dt (I^2/(CV) with I/2); the second half joins about 1.5 ns later at FF, once
the first pulse is over, and restores the full static drive. At SS the first half alone carries
DOUT through VDD/2, so the access time pays only the half driver's extra delay (section 4). With
stagger off (`--no-stagger`, and the planted fault) both halves switch together: the plain driver.
