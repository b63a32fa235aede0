"""Shared ngspice running helpers for the KULS benches and the characteriser.

The API is three steps, each usable alone:

    run_dir = prepare_run(folder)                 # fresh folder + the kit's .spiceinit copied beside the deck
    write_deck(run_dir, text)                     # deck.sp
    log = run_ngspice(run_dir)                    # ngspice -b, one thread, PDK=ihp-sg13g2; raises on failure
    m = parse_measures(log)                       # {"name": float or None} from `.meas` / `meas` lines

or `simulate(folder, text)` which does all four and returns (measures, log). `read_wrdata` reads a table written by
the ngspice command `wrdata` (with `set wr_singlescale` and `set wr_vecnames`) into numpy columns.

Every run gets its own folder (ngspice writes its .spiceinit lookup, logs and data there). The deck itself chooses
the models (`lib_line(corner)` gives the kit line) and must set `set num_threads=1` in its control block or use
`control_header()`.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

PDK = "ihp-sg13g2"
MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")


class SpiceError(RuntimeError):
    """ngspice could not run the deck (non-zero exit, fatal error in the log, or a timeout)."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_ngspice_dir() -> Path:
    return pdk_root() / PDK / "libs.tech" / "ngspice"


def lib_line(corner: str) -> str:
    """The kit model line for a MOS corner section of cornerMOSlv.lib (mos_tt, ..., mos_tt_mismatch, mos_tt_stat)."""
    base = corner.replace("_mismatch", "").replace("_stat", "")
    if base not in MOS_CORNERS:
        raise ValueError(f"unknown MOS corner {corner!r}: the kit's cornerMOSlv.lib has {MOS_CORNERS}")
    return f".lib cornerMOSlv.lib {corner}"


def control_header() -> str:
    """Lines that every control block starts with: one thread, ASCII tables with a single time column."""
    return "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"


def prepare_run(folder: str | os.PathLike, clean: bool = True) -> Path:
    """Create (empty) the run folder and copy the kit's .spiceinit into it."""
    run_dir = Path(folder)
    if clean and run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    src = kit_ngspice_dir() / ".spiceinit"
    if not src.is_file():
        raise SpiceError(f"kit ngspice init file missing: {src}")
    shutil.copyfile(src, run_dir / ".spiceinit")
    return run_dir


def write_deck(run_dir: str | os.PathLike, text: str, name: str = "deck.sp") -> Path:
    path = Path(run_dir) / name
    path.write_text(text if text.endswith("\n") else text + "\n")
    return path


def ngspice_env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK"] = PDK
    env["PDK_ROOT"] = str(pdk_root())
    env["OMP_NUM_THREADS"] = "1"
    return env


_FATAL = re.compile(r"(^|\n)\s*(Error|ERROR)[: ].*|simulation\(s\) aborted|doAnalyses: .*(abort|Timestep too small)"
                    r"|Fatal error|could not find|unknown subckt|Unknown model", re.IGNORECASE)


def run_ngspice(run_dir: str | os.PathLike, deck: str = "deck.sp", timeout: float = 1800.0,
                extra_args: list[str] | None = None, check: bool = True) -> str:
    """Run `ngspice -b deck` inside run_dir with one thread; return stdout+stderr (also saved as ngspice.out).

    Raises SpiceError on a non-zero exit or a fatal message (unless check=False). Measure failures are not fatal
    here: they come back as None from parse_measures."""
    run_dir = Path(run_dir)
    exe = shutil.which("ngspice") or "ngspice"
    cmd = [exe, "-b", *(extra_args or []), deck]
    t0 = time.monotonic()
    try:
        p = subprocess.run(cmd, cwd=run_dir, env=ngspice_env(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, timeout=timeout, text=True, errors="replace")
    except subprocess.TimeoutExpired as e:
        raise SpiceError(f"ngspice timed out after {timeout:.0f} s in {run_dir}") from e
    out = p.stdout
    (run_dir / "ngspice.out").write_text(out)
    (run_dir / "runtime_s.txt").write_text(f"{time.monotonic() - t0:.3f}\n")
    if check:
        bad = [m.group(0).strip() for m in _FATAL.finditer(out)
               if "measure" not in m.group(0).lower()]  # failed .meas lines are reported as None instead
        if p.returncode != 0 or bad:
            tail = "\n".join(out.splitlines()[-25:])
            raise SpiceError(f"ngspice failed in {run_dir} (rc={p.returncode}; {bad[:3]})\n{tail}")
    return out


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.MULTILINE)
# ngspice 45: " .meas tran NAME when ... failed!" (netlist .meas) or " meas tran NAME ... failed!" (control meas)
_MEAS_FAIL = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+([A-Za-z_][\w.]*)\b.*failed!?\s*$"
                        r"|^\s*([A-Za-z_][\w.]*)\s*=\s*failed", re.IGNORECASE | re.MULTILINE)


def parse_measures(log: str, names: list[str] | None = None) -> dict[str, float | None]:
    """`name = value` lines of ngspice's .meas/meas output -> {name(lower case): float}; failed ones -> None.

    Without `names` every `word = number` line of the log comes back (ngspice prints other such lines too);
    with `names`, exactly the requested names are returned (None if missing or failed)."""
    res: dict[str, float | None] = {}
    for m in _MEAS.finditer(log):
        try:
            v = float(m.group(2))
        except ValueError:
            continue
        res[m.group(1).lower()] = v if math.isfinite(v) else None
    for m in _MEAS_FAIL.finditer(log):
        res[(m.group(1) or m.group(2)).lower()] = None
    if names is not None:
        return {n.lower(): res.get(n.lower()) for n in names}
    return res


def read_wrdata(path: str | os.PathLike) -> dict[str, "np.ndarray"]:
    """Read a `wrdata` table (written with wr_singlescale and wr_vecnames) -> {vector name (lower case): column}."""
    import numpy as np

    lines = Path(path).read_text().splitlines()
    head = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(head):
        raise SpiceError(f"{path}: {len(head)} names for {data.shape[1]} columns")
    return {n.lower(): data[:, i] for i, n in enumerate(head)}


def simulate(folder: str | os.PathLike, text: str, timeout: float = 1800.0,
             names: list[str] | None = None) -> tuple[dict[str, float | None], str]:
    """prepare_run + write_deck + run_ngspice + parse_measures."""
    run_dir = prepare_run(folder)
    write_deck(run_dir, text)
    log = run_ngspice(run_dir, timeout=timeout)
    return parse_measures(log, names), log


def cell_netlist(build: str | os.PathLike, cell: str, given: str | None = None) -> Path:
    """The netlist a bench runs on: `given`, else the cell's extracted one; a clear error when it is missing."""
    netlist = Path(given or Path(build) / cell / "pex" / f"{cell}.pex.spice")
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist {netlist} missing (run `make pex` first)")
    return netlist
