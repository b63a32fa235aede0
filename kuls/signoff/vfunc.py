"""The Verilog view's function against a simulation of the transistor netlist (part of `make viewcheck`).

The Verilog is written from the Liberty, and viewcheck's regeneration comparison runs the same writer on the same
Liberty: a wrong primitive in the writer (an inverter, a constant, a power-aware branch that ignores A) is in
both and passes. So here the two are run, not read:
- ngspice runs the netlist (the extracted one when built, else the schematic SPICE) at the library's typical
  supplies (VDD 1.2 V, VDDL 0.4 V, mos_tt, 27 C) through the input states A = 0, 1, 0, 1 (1 ns edges, each held
  HOLD_NS); X is sampled at the end of each hold and read as 1 above 90 % of VDD, 0 below 10 %, else x;
- Icarus Verilog runs the committed model through the same states, once as block flows read it and once with
  `define USE_POWER_PINS (VDD = VDDL = 1, VSS = 0), each state held 1 us of model time (its specify delays are
  under 100 ns);
- every sample must agree, and the netlist's samples must all be 0 or 1 (an x there is a failure too).
The model states it ignores the supply levels (no x for a supply off), so supply-off states are not compared.

A row cell (the tap, a fill: check_row) has no function: its extracted netlist holds no element
(kuls.char.row_char) and its Liberty no pin. Icarus Verilog elaborates the committed model twice, as block flows
read it (an instance with no connection) and with `define USE_POWER_PINS (the Liberty's pg_pins connected by
name), with -Wportbind: any error, or any warning (a port of the model left unbound, i.e. a port the Liberty does
not declare), fails.

    python -m kuls.signoff.vfunc --cell kuls_tscwls_x1 [--verilog V] [--netlist N]
"""
from __future__ import annotations

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

from kuls.char import spice

ROOT = Path(__file__).resolve().parents[2]
VDD, VDDL, CORNER, TEMP = 1.2, 0.4, "mos_tt", 27.0
STATES = [0, 1, 0, 1]
HOLD_NS = 150.0
EDGE_NS = 1.0
LOAD_FF = 10.0
HI, LO = 0.9, 0.1  # fractions of VDD that read as 1 / 0


def default_netlist(cell: str) -> Path:
    pex = ROOT / "build" / cell / "pex" / f"{cell}.pex.spice"
    return pex if pex.is_file() else ROOT / "cells" / cell / f"{cell}.spice"


def subckt(netlist: Path, cell: str) -> tuple[str, list[str]]:
    """(name, ports) of the netlist's .SUBCKT `cell` (or `cell__pex`, the extraction's name)."""
    lines: list[str] = []
    for raw in Path(netlist).read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() in (cell.lower(), f"{cell.lower()}__pex"):
            return f[1], [t for t in f[2:] if "=" not in t]
    raise ValueError(f"no .SUBCKT {cell} in {netlist}")


def classify(v: float | None, vdd: float = VDD) -> str:
    if v is None:
        return "x"
    return "1" if v > HI * vdd else "0" if v < LO * vdd else "x"


def sample_times_ns() -> list[float]:
    # 5 ns before each hold ends (and before the next edge; ngspice's `find at=` fails at the last time point)
    return [(k + 1) * HOLD_NS - 5.0 for k in range(len(STATES))]


def netlist_deck(netlist: Path, cell: str) -> str:
    name, ports = subckt(netlist, cell)
    nodes = {"A": "na", "X": "nx", "VDD": "nvdd", "VDDL": "nvddl", "VSS": "nvss"}
    if sorted(ports) != sorted(nodes):
        raise ValueError(f"{netlist}: ports {ports}, expected {sorted(nodes)}")
    pwl, t, prev = ["0 0"], 0.0, 0
    for k, s in enumerate(STATES):
        t = k * HOLD_NS
        if s != prev:
            pwl += [f"{t}n {prev * VDDL}", f"{t + EDGE_NS}n {s * VDDL}"]
        prev = s
    end = len(STATES) * HOLD_NS
    meas = "\n".join(f".meas tran x{k} find v(nx) at={ts}n" for k, ts in enumerate(sample_times_ns()))
    return f"""* kuls.signoff.vfunc: X at the end of each held A state
.lib cornerMOSlv.lib {CORNER}
.include {Path(netlist).resolve()}
.temp {TEMP}
VHI nvdd 0 {VDD}
VLO nvddl 0 {VDDL}
VGND nvss 0 0
VA na 0 PWL({' '.join(pwl)})
XU {' '.join(nodes[p] for p in ports)} {name}
CX nx 0 {LOAD_FF}f
.tran 0.1n {end}n
{meas}
.control
set num_threads=1
run
.endc
.end
"""


def simulate_netlist(netlist: Path, cell: str, run_dir: Path) -> list[float | None]:
    run = spice.prepare_run(run_dir)
    spice.write_deck(run, netlist_deck(netlist, cell))
    log = spice.run_ngspice(run, timeout=600)
    m = spice.parse_measures(log, [f"x{k}" for k in range(len(STATES))])
    return [m[f"x{k}"] for k in range(len(STATES))]


def simulate_verilog(vfile: Path, cell: str, power_pins: bool, workdir: Path) -> list[str]:
    """X (0/1/x/z) at the end of each held state, as Icarus Verilog runs the model."""
    workdir.mkdir(parents=True, exist_ok=True)
    sup = "  supply1 vdd, vddl;\n  supply0 vss;\n" if power_pins else ""  # inout ports need nets
    conn = ".VDD(vdd), .VDDL(vddl), .VSS(vss), " if power_pins else ""
    body = "".join(f"    a = 1'b{s}; #1000000; $display(\"KULSV {k} %b\", x);\n" for k, s in enumerate(STATES))
    tb = workdir / "tb.v"
    tb.write_text("`timescale 1ps/1ps\nmodule kuls_vfunc_tb;\n  reg a;\n  wire x;\n" + sup +
                  f"  {cell} u ({conn}.A(a), .X(x));\n  initial begin\n{body}    $finish;\n  end\nendmodule\n")
    exe = workdir / "sim.vvp"
    cmd = ["iverilog", "-gspecify", "-T", "max", "-o", str(exe)] + (["-DUSE_POWER_PINS"] if power_pins else [])
    p = subprocess.run(cmd + [str(vfile), str(tb)], capture_output=True, text=True, timeout=120)
    if p.returncode != 0:
        raise RuntimeError(f"iverilog failed on {vfile}: {p.stderr.strip()[-500:]}")
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=120, cwd=workdir)
    got = {}
    for ln in p.stdout.splitlines():
        f = ln.split()
        if len(f) == 3 and f[0] == "KULSV":
            got[int(f[1])] = f[2].lower()
    return [got.get(k, "?") for k in range(len(STATES))]


def compare(spice_v: list[float | None], models: dict[str, list[str]]) -> list[str]:
    """Findings: a netlist sample that is no logic level, or a model sample unlike the netlist's."""
    want = [classify(v) for v in spice_v]
    probs = [f"netlist: X = {v if v is None else round(v, 4)} V after A = {s} (state {k}) is no logic level "
             f"(< {LO * VDD:.2f} or > {HI * VDD:.2f} V)" for k, (s, v, w) in enumerate(zip(STATES, spice_v, want))
             if w == "x"]
    for tag, got in models.items():
        for k, (s, w, g) in enumerate(zip(STATES, want, got)):
            if w != "x" and g != w:
                probs.append(f"Verilog ({tag}): X = {g} after A = {s} (state {k}), the netlist gives {w}")
    return probs


def check(cell: str, vfile: Path | None = None, netlist: Path | None = None, workdir: Path | None = None,
          spice_v: list[float | None] | None = None) -> dict:
    """Both simulations and the comparison; `spice_v` reuses a netlist simulation of the same states."""
    vfile = Path(vfile or ROOT / "cells" / cell / f"{cell}.v")
    netlist = Path(netlist or default_netlist(cell))
    workdir = Path(workdir or ROOT / "build" / "viewcheck" / cell / "vfunc")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        return {"pass": False, "problems": ["iverilog/vvp not on PATH"]}
    if spice_v is None:
        spice_v = simulate_netlist(netlist, cell, workdir / "spice")
    models = {tag: simulate_verilog(vfile, cell, pp, workdir / tag)
              for tag, pp in (("plain", False), ("USE_POWER_PINS", True))}
    probs = compare(spice_v, models)
    return {"pass": not probs, "problems": probs, "states_A": STATES, "netlist": str(netlist),
            "verilog": str(vfile), "netlist_X_V": spice_v, "netlist_X": [classify(v) for v in spice_v],
            "verilog_X": models}


def check_row(cell: str, vfile: Path, pg_pins: list[str], workdir: Path) -> dict:
    """check_row (module doc): the model elaborated with no connection and with the pg pins connected by name."""
    if shutil.which("iverilog") is None:
        return {"pass": False, "problems": ["iverilog not on PATH"]}
    workdir.mkdir(parents=True, exist_ok=True)
    probs, runs = [], {}
    for tag, pp in (("plain", False), ("USE_POWER_PINS", True)):
        nets = "".join(f"  wire n_{p};\n" for p in pg_pins) if pp else ""
        conn = ", ".join(f".{p}(n_{p})" for p in pg_pins) if pp else ""
        tb = workdir / f"tb_{tag}.v"
        tb.write_text(f"`timescale 1ps/1ps\nmodule kuls_vfunc_tb;\n{nets}  {cell} u ({conn});\nendmodule\n")
        cmd = ["iverilog", "-Wportbind", "-o", str(workdir / f"{tag}.vvp")] + (["-DUSE_POWER_PINS"] if pp else [])
        r = subprocess.run(cmd + [str(vfile), str(tb)], capture_output=True, text=True, timeout=120)
        out = (r.stdout + r.stderr).strip()
        runs[tag] = {"rc": r.returncode, "output": out[-500:]}
        if r.returncode != 0 or out:
            probs.append(f"Verilog ({tag}): iverilog rc {r.returncode}: {out[-300:] or 'no output'}")
    return {"pass": not probs, "problems": probs, "verilog": str(vfile), "pg_pins": pg_pins, "iverilog": runs}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--verilog", type=Path)
    ap.add_argument("--netlist", type=Path)
    a = ap.parse_args(argv)
    r = check(a.cell, a.verilog, a.netlist)
    print(json.dumps({k: v for k, v in r.items() if k != "problems"}))
    for p in r["problems"]:
        print("  ", p)
    print(f"vfunc {a.cell}: {'PASS' if r['pass'] else 'FAIL'}")
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
