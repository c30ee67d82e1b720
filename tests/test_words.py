"""The project's own words in every committed text file: none of the words WORDS lists (a word
for the specification outside its own terms, issue numbers, first person), the two reference
documents cited by title and section (never by file name or index), no machine path. The patterns
are spelled in pieces so that this file does not match itself.
Left out: the first-person check in generated views (.v, .lib, .lef, .sp, .cdl, .json), where
the write-enable pin is named in lower case."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BINARY = (".png", ".gz", ".gds")
VIEWS = (".v", ".lib", ".lef", ".sp", ".cdl", ".json")
WORDS = {
    "the word b-rief": re.compile(r"\bbr" r"ief\b", re.I),
    "an issue number": re.compile(r"\biss" r"ues?\s*#?\d+", re.I),
    "first person": re.compile(r"(?<![\"'\w])(?:[Ww]" r"e|[Oo]" r"urs?|[Oo]" r"urselves)(?![\"'\w])"),
    "a machine path": re.compile(r"(?<![\w$}.~-])/(?:wo" r"rk|op" r"t|tm" r"p|ro" r"ot|ho" r"me|usr/local|mnt|srv)/"),
    "a reference file name": re.compile(r"switching-noise" r"-reduction|interconnect" r"-influence|"
                                        r"shared/refer" r"ence|IND" r"EX\.md|001_9" r"bc"),
}


def committed_text_files() -> list[Path]:
    r = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-co", "--exclude-standard"],
                       capture_output=True, text=True)
    assert r.returncode == 0, f"git ls-files failed: {r.stderr.strip()}"
    files = [ROOT / f for f in r.stdout.split() if not f.endswith(BINARY)]
    assert len(files) > 100, "the file list looks short"
    return [f for f in files if f.is_file()]


def offending(path: Path) -> list[str]:
    out = []
    text = path.read_text(errors="replace")
    for what, pat in WORDS.items():
        if what == "first person" and path.suffix in VIEWS:
            continue
        for i, line in enumerate(text.splitlines(), 1):
            if pat.search(line):
                out.append(f"{path.relative_to(ROOT)}:{i}: {what}: {line.strip()[:100]}")
    return out


def test_no_file_uses_words_outside_the_projects_own():
    found = [x for f in committed_text_files() for x in offending(f)]
    assert not found, "\n".join(found)


@pytest.mark.parametrize("line, what", [
    ("the br" "ief's figure", "the word b-rief"),
    ("see Iss" "ue 11", "an issue number"),
    ("iss" "ue #9 owns it", "an issue number"),
    ("W" "e use the first rule", "first person"),
    ("with o" "ur numbers", "first person"),
    ("ORFS default /op" "t/orfs/flow", "a machine path"),
    ("(`/wo" "rk/shared/x`)", "a machine path"),
    ("../shared/refer" "ence/IND" "EX.md", "a reference file name"),
])
def test_each_pattern_catches_its_case(tmp_path, line, what):
    f = tmp_path / "doc.md"
    f.write_text(f"A clean line.\n{line}\n")
    got = [x for x in _offending_in(f, tmp_path)]
    assert len(got) == 1 and what in got[0], got


@pytest.mark.parametrize("line", ['("we", wave(ops))', "pin WE of the bank", "$PDK_ROOT/ihp-sg13g2/libs.tech",
                                  "a tmp_path/x folder", "weak read buffer", "four hours"])
def test_clean_lines_pass(tmp_path, line):
    f = tmp_path / "doc.md"
    f.write_text(line + "\n")
    assert not _offending_in(f, tmp_path)


def _offending_in(f: Path, root: Path) -> list[str]:
    global ROOT
    keep, ROOT = ROOT, root
    try:
        return offending(f)
    finally:
        ROOT = keep
