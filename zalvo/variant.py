"""Variants of the family by name, and the figures that belong to each.

A variant is named `<words>x<bits>` (write-driver stagger on, the default) or
`<words>x<bits>-nostagger`. The rows whose figure depends on the size (SIZE_ROWS) are measured per
variant: a bench that measures one saves its figures as `<prefix(bank)>_<bench>.json` in the
results folder (e.g. `zalvo_sram_64x32_march_extracted.json`,
`zalvo_sram_64x32_nostagger_leakage.json`). Every other results file holds figures of the cell,
shared by all variants. `zalvo spec --variant 64x32` holds the cell's figures and that variant's
size-dependent figures against the table; a size row no bench has measured for the variant yet
shows as "not measured".
"""
from __future__ import annotations

import re
from pathlib import Path

from .description import Bank, DescriptionError, Periphery
from . import results
from .results import Figure, results_dir

# rows measured per variant (spec.toml ids): bank timing, the bank's own read swing, the bank's
# standby leakage per bit, ground bounce, and the size of the variant's files
SIZE_ROWS = ("access_time", "read_swing", "bank_leakage", "ground_bounce", "vdd_droop",
             "file_size")

_TAG = re.compile(r"^(\d+)x(\d+)(-nostagger)?$")
_FILE = re.compile(r"^zalvo_sram_(\d+)x(\d+)(_nostagger)?_")


def bank_of(words: int, bits: int, stagger: bool = True) -> Bank:
    """The bank of a family member (write groups capped by the width)."""
    return Bank(words=words, bits=bits, stagger=stagger,
                periphery=Periphery(write_groups=min(Periphery().write_groups, bits)))


def tag(bank: Bank) -> str:
    return f"{bank.words}x{bank.bits}" + ("" if bank.stagger else "-nostagger")


def prefix(bank: Bank) -> str:
    """Results-file prefix of the variant's size-dependent figures."""
    return bank.name + ("" if bank.stagger else "_nostagger")


def parse(text: str) -> Bank:
    m = _TAG.match(text.strip())
    if not m:
        raise DescriptionError(f"variant {text!r}: write <words>x<bits>, e.g. 64x32 or "
                               f"64x32-nostagger")
    return bank_of(int(m.group(1)), int(m.group(2)), m.group(3) is None)


def _file_tag(stem: str) -> str | None:
    m = _FILE.match(stem)
    return None if not m else f"{m.group(1)}x{m.group(2)}" + ("-nostagger" if m.group(3) else "")


def own_row(f: Figure, bank: Bank) -> Figure:
    """A variant without stagger is judged on the rows as they stand: the bounce bench files its
    figures under `<row>_nostagger` (so that they stay out of the table of every variant at once)
    and here they are that variant's own rows again."""
    if not bank.stagger and f.row.endswith("_nostagger"):
        f.row = f.row[:-len("_nostagger")]
    return f


def load(build: Path | None = None, variant: str | None = None) -> list[Figure]:
    """Figures for `zalvo spec`. Without a variant: every figure, each size-dependent one marked
    with its variant (detail["variant"]). With one: the cell's figures (size rows left out: the
    cell benches' 16-cell column is not this variant) and that variant's own figures."""
    d = results_dir(build)
    want = tag(parse(variant)) if variant else None
    out: list[Figure] = []
    for p in sorted(d.glob("*.json")) if d.is_dir() else []:
        v = _file_tag(p.stem)
        figs = results.read(p)
        if v is not None:
            for f in figs:
                f.detail = dict(f.detail, variant=v)
            if v == want:
                figs = [own_row(f, parse(v)) for f in figs]
        if want is None:
            out += figs
        elif v == want:
            out += [f for f in figs if f.row in SIZE_ROWS]
        elif v is None:
            out += [f for f in figs if f.row not in SIZE_ROWS]
    return out
