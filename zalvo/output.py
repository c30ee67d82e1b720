"""Destination folders of the generators: refused early when they name a file, and filled
through a hidden scratch folder beside them, moved in only when every view succeeded (a failed,
interrupted or terminated run leaves nothing half-written)."""
from __future__ import annotations

import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path


class OutputError(ValueError):
    """A destination that cannot take the views (a file, or inside one)."""


def check_out(out: Path) -> Path:
    """The destination folder, refused before any work when it or a parent is a file."""
    out = Path(out).resolve()
    for p in (out, *out.parents):
        if p.exists():
            if not p.is_dir():
                raise OutputError(f"--out {out}: {p} is a file, not a folder")
            break
    return out


@contextmanager
def scratch(out: Path):
    """A hidden `.<name>.*` folder beside `out`; on success it replaces `out` as a whole."""
    out = check_out(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        yield tmp
        if out.exists():
            shutil.rmtree(out)
        tmp.rename(out)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
