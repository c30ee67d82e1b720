"""Sense timing of the read path: does SAE open the output latch after the sense inverter has
resolved a read 0, over corners, bank sizes and mismatch?

The deck (templates/sense_path.cir.j2) is one bit's read path on the schematic: ENR drives the
PBR gate of the accessed row, its line the row's NAND2 and RWL driver; RWL opens the accessed cell's read stack, which discharges RBL
(its other cells store 1), and the replica cell of the same row, which discharges the replica RBL;
the replica sense (SR) with the read enable raises SAE (zalvo.cells.column.replica_subckt); the sense inverter
flips SOUT, the output latch passes it to DOUT once SAE is high. The rest of the bank is its load:
the other PBR gates on ENR, the other rows' NAND2 on the PBR line, the other bits' read-access
gates on RWL, every bit's output latch on SAE/SAEB, and the wire capacitance the Magic extraction
of the 16x16 bank puts on each net, scaled with the size (WIRE_FF). Margin = t(SAE) - t(SOUT) at VDD/2: SAE after a correct sense
when positive. With `samples` the kit's mismatch sections vary every device (setseed, mc_source).
"""
from __future__ import annotations

from pathlib import Path

from ..cells import bitcell as bitcell_netlist
from ..cells import column as column_netlist
from ..cells.decoder import chunks, enabled_lines
from ..cells import library
from ..corners import Corner
from ..description import Bank
from ..ngspice import BUILD, Deck, render, run_many
from .bank import EDGE_NS, LOAD_FF
from .bitcell import mc_stats

# Wire capacitance of the extracted zalvo_sram_16x16 (C-only Magic extraction, sum of every
# capacitor on the net): a decoder bus line 3.9 fF per row it runs along (PBR0 62 fF along 16
# rows), SAE and SAEB 59-67 fF across 16 bits, RDEN 37 fF across 16 bits, RWL 1.92 fF per cell
# inside the bitcell plus 2.2 fF to the decoder; ENR stays inside the control corner (taken as
# 20 fF). RBL wiring per cell is Column.rbl_cap_per_cell_ff (the description's figure from the
# same extraction).
WIRE_FF = dict(bus_per_row=3.9, sae_per_bit=4.1, rden_per_bit=2.3, rwl_per_bit=1.92,
               rwl_stub=2.2, enr=20.0)
T0_NS = 2.0          # ENR rises here (PREB released 1 ns before)
STEP = "20p"         # print step; the solver's own step is limited to TMAX
TMAX = "50p"
KEYS = ("tenr", "trwl", "trbl", "tsout", "tsr", "tsae", "tdout")


def decoder_lines(bank: Bank) -> tuple[list[int], dict[str, list[str]]]:
    """Chunk a's values and the enabled chunk-b lines of the bank's row decoder."""
    return list(range(2 ** len(chunks(bank.addr_bits)[0]))), enabled_lines(bank)


def deck(bank: Bank, corner: Corner, samples: int = 0, seed: int = 1, tag: str = "") -> Deck:
    per, col = bank.periphery, bank.column
    w, b = bank.words, bank.bits
    pa, pb = decoder_lines(bank)
    subs = library.gates(bank, "ngspice") + [bitcell_netlist.subckt(bank.cell),
                                              column_netlist.subckt(col, bank.cell, per),
                                              column_netlist.replica_subckt(col, bank.cell, per)]
    xa = column_netlist.instance("A", w, dict(WBL="vdd", WBLB="vdd", R0="rwl", RBL="rbl",
                                              PREB="preb", SOUT="sout", VDD="vdd"))
    rep = dict(R0="rwl", RBL="rblr", PREB="preb", RDEN="enr", SAE="sae", SAEB="saeb", VDD="vdd")
    xr = "XR " + " ".join(rep.get(p, "0") for p in column_netlist.replica_ports(w)) + \
        f" {column_netlist.replica_name(w)}"
    # long enough for the slowest corner (SS 2.0 V): 0.3 ns of RBL discharge per cell, the
    # enables, the latch and the output driver
    t_stop = T0_NS + 0.4 * w + 20.0
    mm = corner if not samples else Corner(corner.process, corner.vdd, corner.temp, True)
    text = render("sense_path.cir.j2", mm, title="sense timing of the read path",
                  view="schematic", soa=False, subckts="\n".join(s.text() for s in subs),
                  bank_name=bank.name, words=w, bits=b,
                  t_pre=T0_NS - 1.0, t0=T0_NS, edge=EDGE_NS, replica=xr,
                  inv=library.INV, line=library.LINE, nand2=library.NAND2,
                  pb_lines=len(pb["R"]), rows_per_line=len(pa),
                  wl_driver=library.WL_DRIVER, latch=library.LATCH,
                  out_driver=library.OUT_DRIVER, column=xa, rax_model=bank.cell.rax.model,
                  rax_w=bank.cell.rax.w, rax_l=bank.cell.rax.l, load_ff=LOAD_FF,
                  c_enr=WIRE_FF["enr"], c_pbr=WIRE_FF["bus_per_row"] * w,
                  c_sae=WIRE_FF["sae_per_bit"] * b,
                  c_rwl=WIRE_FF["rwl_per_bit"] * b + WIRE_FF["rwl_stub"],
                  c_rbl=col.rbl_cap_per_cell_ff * w, c_rden=WIRE_FF["rden_per_bit"] * b,
                  samples=samples, seed=seed, step=STEP, tmax=TMAX,
                  t_stop=round(t_stop, 1))
    n = max(samples, 1)
    kind = f"mc{samples}" if samples else "nom"
    return Deck(f"{bank.name}{tag}_sense_{kind}_{corner.name}", text,
                tuple(f"{k}_{i}" for i in range(n) for k in KEYS), timeout=3600)


def _samples(res, n: int) -> list[dict]:
    out = []
    for i in range(n):
        t = {k: res[f"{k}_{i}"] * 1e9 for k in KEYS}
        base = t["tenr"]
        d = {k[1:] + "_ns": t[k] - base for k in KEYS[1:]}
        d["margin_ns"] = t["tsae"] - t["tsout"]
        out.append(d)
    return out


def margin_stats(samples: list[dict]) -> dict:
    """The samples and their statistics (ns): of the margin, which must stay positive, mean -
    3 sigma and the least; of the access (ENR to DOUT), the greatest."""
    m = mc_stats([x["margin_ns"] for x in samples], "ge")
    d = mc_stats([x["dout_ns"] for x in samples], "le")
    return dict(samples=samples, n=m["n"], mean_ns=m["mean"], min_ns=m["worst"],
                sigma_ns=m["sigma"], bound_ns=m["bound"], dout_mean_ns=d["mean"],
                dout_max_ns=d["worst"], dout_sigma_ns=d["sigma"])


def worst_sample(samples: list[dict]) -> dict:
    """The sample with the least margin (the datasheet's worst sample)."""
    return dict(min(samples, key=lambda x: x["margin_ns"]))


MC_DECKS = 2    # a Monte Carlo run is split into this many decks (seeds seed, seed+1, ...)


def run(bank: Bank, corners: list[Corner], samples: int = 0, seed: int = 1,
        build: Path | None = None, tag: str = "") -> dict:
    """{corner: {"samples": [...], "mean"/"sigma"/"min" of the margin}}; times from ENR (ns).
    With `samples`, the samples are split over MC_DECKS decks run side by side, each with its own
    fixed seed: the same samples every run."""
    parts = MC_DECKS if samples >= 2 * MC_DECKS else 1
    n = [samples // parts + (k < samples % parts) for k in range(parts)] if samples else [0]
    decks = [deck(bank, c, n[k], seed + k, f"{tag}_{k}" if samples else tag)
             for c in corners for k in range(len(n))]
    res = run_many(decks, build or BUILD)
    out = {}
    for j, c in enumerate(corners):
        s = [x for k in range(len(n))
             for x in _samples(res[j * len(n) + k], max(n[k], 1))]
        out[c.name] = margin_stats(s)
    return out
