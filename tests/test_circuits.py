"""kuls_tscwls_x1 netlists: the committed CDL/SPICE are a fresh export of the Hdl21 source, the CDL's
connectivity is the brief's TSCWLS topology (read here from the brief, independently of the generator), the
sizes respect the layout constraints, and the sizing bench (paper's bench, schematic) passes at mos_tt 0.4 V.

The Hdl21 code runs in its own interpreter (build/venv-hdl21), called through subprocess."""
from __future__ import annotations

import re
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from kuls.char import bench

ROOT = Path(__file__).resolve().parents[1]
PYH = ROOT / "build" / "venv-hdl21" / "bin" / "python"
CELL = "kuls_tscwls_x1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
SPICE = ROOT / "cells" / CELL / f"{CELL}.spice"

PORTS = ["A", "X", "VDD", "VDDL", "VSS"]
# The brief's netlist: name -> (type, d, g, s, b)
TOPOLOGY = {
    "MI1P": ("p", "VINB", "A", "VDDL", "VDDL"),
    "MI1N": ("n", "VINB", "A", "VSS", "VSS"),
    "MI2P": ("p", "VIN", "VINB", "VDDL", "VDDL"),
    "MI2N": ("n", "VIN", "VINB", "VSS", "VSS"),
    "MC1": ("n", "VN", "VINB", "VSS", "VSS"),
    "MC2": ("n", "VC", "VIN", "VSS", "VSS"),
    "MC3": ("p", "VM", "VM", "VDD", "VDD"),
    "MC4": ("p", "VC", "VM", "VDD", "VDD"),
    "MC5": ("p", "VN", "VOB", "VM", "VDD"),
    "MC6": ("n", "VZ", "VINB", "VSS", "VSS"),
    "MC7": ("p", "VZ", "VC", "VDD", "VDD"),
    "MCK": ("n", "VM", "VSS", "VN", "VSS"),
    "MB1P": ("p", "VOB", "VZ", "VDD", "VDD"),
    "MB1N": ("n", "VOB", "VZ", "VSS", "VSS"),
    "MB2P": ("p", "X", "VOB", "VDD", "VDD"),
    "MB2N": ("n", "X", "VOB", "VSS", "VSS"),
}
SI = {"f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"), "u": Decimal("1e-6"),
      "m": Decimal("1e-3"), "": Decimal(1)}


def si(v: str) -> Decimal:
    m = re.fullmatch(r"'?([0-9.]+(?:e-?\d+)?)([fpnum]?)'?", v.strip().lower())
    assert m, f"bad value {v!r}"
    return Decimal(m.group(1)) * SI[m.group(2)]


def logical_lines(text: str) -> list[str]:
    """SPICE/CDL lines with '+' continuations joined, comments and blanks dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckt(text: str, inst_prefix: str):
    """-> (name, ports, {device: (model, d, g, s, b, params)}) of the single subckt in `text`."""
    lines = logical_lines(text)
    heads = [l for l in lines if l.upper().startswith(".SUBCKT")]
    assert len(heads) == 1, heads
    name, *ports = heads[0].split()[1:]
    devs = {}
    for l in lines:
        if l[0].upper() != inst_prefix:
            continue
        f = l.split()
        params = dict(kv.split("=", 1) for kv in f[6:])
        devs[f[0][1:]] = (f[5], f[1], f[2], f[3], f[4], params)
    return name, ports, devs


def export_to(outdir: Path) -> None:
    p = subprocess.run([str(PYH), "-m", "kuls.circuits.export", CELL, "--outdir", str(outdir)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr


def test_committed_netlists_equal_fresh_export(tmp_path):
    export_to(tmp_path / "a")
    export_to(tmp_path / "b")
    for ext in ("cdl", "spice"):
        fresh = (tmp_path / "a" / f"{CELL}.{ext}").read_bytes()
        assert fresh == (tmp_path / "b" / f"{CELL}.{ext}").read_bytes(), f"{ext} export is not deterministic"
        assert fresh == (ROOT / "cells" / CELL / f"{CELL}.{ext}").read_bytes(), \
            f"cells/{CELL}/{CELL}.{ext} is stale: run `make netlists`"


def test_cdl_topology_is_the_briefs():
    name, ports, devs = parse_subckt(CDL.read_text(), "M")
    assert name == CELL
    assert ports == PORTS
    assert set(devs) == set(TOPOLOGY), f"devices {sorted(devs)}"
    for dev, (tp, d, g, s, b) in TOPOLOGY.items():
        model, *terms, _ = devs[dev]
        assert model == f"sg13_lv_{tp}mos", (dev, model)
        assert terms == [d, g, s, b], (dev, terms)


def test_cdl_line_form_is_the_kits():
    """`MMC1 VN VINB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1`: M lines, 4 nets, model, w l ng m."""
    kit = Path("/opt/pdk") / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    form = re.compile(r"^M\S+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos (?=.*\bw=\S+)(?=.*\bl=\S+)(?=.*\bng=\d+)"
                      r"(?=.*\bm=1\b).*$")
    dev_lines = [l for l in CDL.read_text().splitlines() if l[:1] in ("M", "X", "x")]
    assert len(dev_lines) == len(TOPOLOGY)
    assert all(form.match(l) for l in dev_lines), dev_lines
    if kit.exists():  # the same form is what the kit's own stdcell CDL (LVS reference) uses
        assert form.match("MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1")
        assert any(form.match(l) for l in kit.read_text().splitlines())


# a finger is at most as wide as the frame's device rows are high (docs/frame.md: NMOS rows 0.48..1.44, PMOS rows
# 2.06..3.42), read here from the frame's page, not from the generator
FINGER_MAX = {"sg13_lv_nmos": Decimal("0.96e-6"), "sg13_lv_pmos": Decimal("1.36e-6")}


def test_sizes_respect_layout_constraints():
    _, _, devs = parse_subckt(CDL.read_text(), "M")
    for dev, (model, *_t, p) in devs.items():
        w, l, ng = si(p["w"]), si(p["l"]), int(p["ng"])
        wf = w / ng
        assert 1 <= ng <= 4, (dev, ng)
        assert Decimal("0.15e-6") <= wf <= FINGER_MAX[model], (dev, wf)
        assert Decimal("0.13e-6") <= l <= Decimal("1.0e-6"), (dev, l)


def test_frame_rows_hold_the_finger_limits():
    """The limits above are the generator's row heights from the kit's rules: a wider finger would be split into
    more fingers than the schematic's ng."""
    from kuls.layout.gen import Gen
    from kuls.rules import load_rules
    from kuls.sticks import Stick

    rows = Gen(Stick("x", (), (), (), ()), {}, load_rules()).rows
    assert rows["NB"].wmax == rows["NT"].wmax == int(FINGER_MAX["sg13_lv_nmos"] * Decimal(1e9))
    assert rows["PB"].wmax == rows["PT"].wmax == rows["VL"].wmax == int(FINGER_MAX["sg13_lv_pmos"] * Decimal(1e9))


def test_spice_equals_cdl():
    """The ngspice netlist (x-instances) has the same devices, nets and sizes as the LVS CDL."""
    nc, pc, dc = parse_subckt(CDL.read_text(), "M")
    ns, ps, ds = parse_subckt(SPICE.read_text(), "X")
    assert (ns, ps) == (nc, pc)
    assert set(ds) == set(dc)
    for dev in dc:
        assert ds[dev][:5] == dc[dev][:5], dev
        for k in ("w", "l", "ng", "m"):
            assert si(ds[dev][5][k]) == si(dc[dev][5][k]), (dev, k)


def test_generator_rejects_oversized_finger(tmp_path):
    code = ("from kuls.circuits.pieces import MosSize, NMOS\n"
            "MosSize(1.2, 0.13, 1).check(NMOS, 'MC1')\n")
    p = subprocess.run([str(PYH), "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and "finger width" in p.stderr


def test_sizing_bench_passes_at_tt_0v4(tmp_path):
    r = bench.bench_result(SPICE, CELL, "mos_tt", tmp_path, kind="schematic", vddl=0.4)
    f = r["figures"]
    assert r["judge"]["pass"], r["judge"]["reasons"]
    assert 0.45 <= f["duty"] <= 0.55
    assert f["x_at_a_high_v"] >= 0.9 * 1.2 and f["x_at_a_low_v"] <= 0.1 * 1.2
    assert 0 < f["delay_s"] < 100e-9
    assert 0 < f["energy_j"] < 1e-12 and 0 < f["static_w"] < 100e-9


def test_sizing_bench_catches_a_broken_cell(tmp_path):
    """The bench must fail a cell whose second stage cannot pull VZ down (MC6 gate tied to VSS)."""
    txt = SPICE.read_text()
    broken = re.sub(r"(xMC6\s*\n\+\s*VZ) VINB", r"\1 VSS", txt)
    assert broken != txt
    f = tmp_path / f"{CELL}.spice"
    f.write_text(broken)
    r = bench.bench_result(f, CELL, "mos_tt", tmp_path, kind="schematic", vddl=0.4)
    assert not r["judge"]["pass"]
