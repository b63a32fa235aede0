"""Ties: which net each well and the substrate of a layout are on, read with the kit's own LVS deck files.

    python -m kuls.signoff.ties --gds build/X/X.gds --top X --cdl cells/X/X.cdl [--cell X] [--name N] [--run-dir D]

The kit's LVS (run_lvs.py) compares devices: a cell without any (kuls_tap, the fills, and the kit's own
sg13g2_fill_1) leaves both of its netlists empty after the deck's alignment and fails ("Netlists don't match"),
and it never says which net a well or the substrate is on. Here KLayout runs, flat, the files the kit's
sg13g2.lvs includes up to its device extraction -- custom_classes, layers_definitions, every *_derivations.lvs
and devices_connections.lvs (NWell - ntap - Cont, pwell_sub - pwell - ptap - Cont, Cont - Metal1 - Via1 - ... -
Metal3, the labels) -- included by their paths under $PDK_ROOT into a deck written to the run folder, and writes
every net of the top cell: its label and its shapes on the bodies (nwell_drw: a well; pwell_sub: the substrate,
one body under the whole layout, the pwell pieces beside the wells joined to it) and on the ties (ntap, ptap).

judge() holds that against the cell's schematic ports and its family's entry in the tap policy
(kuls.layout.taps.POLICY): every port is the label of a net, no net carries a label that is not a port or two
labels (a short), the substrate is on the policy's supply, every well on one of the policy's well supplies and
each of those has a well; a tapless cell has no tie shape and no body on a supply. Writes
build/results/ties_<name>.json and exits 1 on any fault.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional

from kuls.layout.taps import Ties, policy
from kuls.signoff import write_result

REPO = Path(__file__).resolve().parents[2]
# the kit deck's files, in the order its sg13g2.lvs includes them, up to (not including) the device extraction
KIT_FILES = ("custom_classes.lvs", "layers_definitions.lvs", "general_derivations.lvs", "mos_derivations.lvs",
             "rfmos_derivations.lvs", "bjt_derivations.lvs", "diode_derivations.lvs", "res_derivations.lvs",
             "cap_derivations.lvs", "esd_derivations.lvs", "ind_derivations.lvs", "tap_derivations.lvs",
             "devices_connections.lvs")
# the kit deck's layer variables whose shapes are reported per net: bodies, ties, and the labelled metals
LAYERS = {"nwell": "nwell_drw", "pwell": "pwell", "substrate": "pwell_sub", "ntap": "ntap", "ptap": "ptap",
          "metal1": "metal1_con", "metal3": "metal3_con"}


def kit_rule_decks() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" \
        / "rule_decks"


def deck_text(rule_decks: Path) -> str:
    """The extraction deck: the kit's files included by absolute path, then a JSON dump of the nets."""
    inc = "\n".join(f"# %include {rule_decks / f}" for f in KIT_FILES)
    layers = ", ".join(f'"{k}" => {v}' for k, v in LAYERS.items())
    return f"""# written by kuls.signoff.ties: the kit's LVS derivations and connections, no device extraction
require 'json'
class KulsQuietLogger
  def info(msg); end
  def warn(msg); end
  def error(msg); raise msg; end
end
logger = KulsQuietLogger.new
source($input, $top)
$run_mode = 'flat'
flat
{inc}
kuls_nl = netlist
kuls_l2n = l2n_data
kuls_out = []
kuls_nl.each_circuit do |c|
  next unless c.name == $top
  c.each_net do |n|
    shapes = {{}}
    {{ {layers} }}.each do |k, lay|
      r = kuls_l2n.shapes_of_net(n, lay.data, true).merged
      shapes[k] = r.each.map {{ |p| b = p.bbox; [b.left, b.bottom, b.right, b.top] }} unless r.is_empty?
    end
    kuls_out << {{ "name" => n.name.to_s, "expanded" => n.expanded_name, "shapes" => shapes }}
  end
end
File.write($out, JSON.pretty_generate({{ "top" => $top, "nets" => kuls_out }}))
"""


def extract(gds: Path, top: str, run_dir: Path, timeout: int = 600) -> Dict:
    """Run the deck on gds/top in run_dir; the nets as the deck wrote them."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    deck = run_dir / "ties.lvs"
    deck.write_text(deck_text(kit_rule_decks()))
    out = run_dir / "nets.json"
    cmd = [os.environ.get("KLAYOUT", "klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top={top}",
           "-rd", f"out={out}"]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True, timeout=timeout)
    (run_dir / "klayout.out.txt").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or not out.is_file():
        raise RuntimeError(f"tie extraction of {top} failed (exit {p.returncode}): {(p.stderr or p.stdout)[-800:]}")
    data = json.loads(out.read_text())
    data["command"] = " ".join(cmd)
    return data


@dataclass
class Body:
    kind: str                 # "substrate" or "well"
    box: List[int]            # nm
    net: Optional[str]        # the net's label, None when it has none (a body on no supply)


@dataclass
class Reading:
    labels: List[str] = field(default_factory=list)      # every label carried by a net (one entry per net)
    bodies: List[Body] = field(default_factory=list)
    ties: Dict[str, int] = field(default_factory=dict)    # "ntap" / "ptap" -> number of shapes


def read(data: Dict) -> Reading:
    r = Reading(ties={"ntap": 0, "ptap": 0})
    for n in data["nets"]:
        name = n["name"] or None
        if name:
            r.labels.append(name)
        sh = n["shapes"]
        for b in sh.get("substrate", []):
            r.bodies.append(Body("substrate", b, name))
        for b in sh.get("nwell", []):
            r.bodies.append(Body("well", b, name))
        for k in ("ntap", "ptap"):
            r.ties[k] += len(sh.get(k, []))
    return r


def judge(reading: Reading, ports: List[str], ties: Ties) -> List[str]:
    """Faults of an extraction against the schematic ports and the cell's tap policy (none: it holds)."""
    faults = []
    for lab in reading.labels:
        parts = [p for p in lab.split(",") if p]
        if len(parts) > 1:
            faults.append(f"one net carries the labels {', '.join(parts)} (a short)")
        elif lab not in ports:
            faults.append(f"a net is labelled {lab}, which is no port of the schematic")
    for p in ports:
        if p not in reading.labels:
            faults.append(f"port {p}: no net of the layout carries it")
    subs = [b for b in reading.bodies if b.kind == "substrate"]
    wells = [b for b in reading.bodies if b.kind == "well"]
    if not subs:
        faults.append("no substrate in the extraction")
    if ties.tapless:
        for k, n in reading.ties.items():
            if n:
                faults.append(f"tapless cell with {n} {k} shape(s)")
        for b in subs + wells:
            if b.net:
                faults.append(f"tapless cell: its {b.kind} at {b.box} is on {b.net}")
        return faults
    for b in subs:
        if b.net != ties.substrate:
            faults.append(f"substrate at {b.box} is on {b.net or 'no supply'}, not {ties.substrate}")
    for b in wells:
        if b.net not in ties.wells:
            faults.append(f"well at {b.box} is on {b.net or 'no supply'}, not {' or '.join(ties.wells)}")
    for s in ties.wells:
        if not any(b.net == s for b in wells):
            faults.append(f"no well on {s}")
    return faults


def cdl_ports(cdl: Path, cell: str) -> List[str]:
    from kuls.layout.cdl import read_cdl

    return list(read_cdl(cdl, cell).ports)


def check(gds: Path, top: str, cdl: Path, run_dir: Path, cell: Optional[str] = None,
          ties: Optional[Ties] = None) -> Dict:
    """Extract and judge: the result record (``faults`` empty and ``ok`` True when the ties hold)."""
    cell = cell or top
    ties = ties or policy(cell)
    t0 = time.time()
    data = extract(gds, top, run_dir)
    reading = read(data)
    faults = judge(reading, cdl_ports(cdl, cell), ties)
    return {
        "gds": str(Path(gds).resolve()), "top": top, "cell": cell, "cdl": str(cdl), "run_dir": str(run_dir),
        "command": data["command"], "policy": {"substrate": ties.substrate, "wells": list(ties.wells)},
        "labels": reading.labels, "ties": reading.ties,
        "bodies": [{"kind": b.kind, "box_nm": b.box, "net": b.net} for b in reading.bodies],
        "faults": faults, "ok": not faults, "seconds": round(time.time() - t0, 1),
    }


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--cell", default=None, help="the cell whose policy applies (default: the top)")
    ap.add_argument("--name", default=None)
    ap.add_argument("--run-dir", default=None)
    ap.add_argument("--results-dir", default=None)
    a = ap.parse_args(argv)
    name = a.name or a.top
    run_dir = Path(a.run_dir) if a.run_dir else REPO / "build" / "ties" / name
    res = check(Path(a.gds), a.top, Path(a.cdl), run_dir, a.cell)
    out = write_result("ties", name, res, Path(a.results_dir) if a.results_dir else None)
    print(f"ties {name}: {'HOLD' if res['ok'] else 'FAIL'} ({res['seconds']} s) -> {out}")
    for b in res["bodies"]:
        print(f"  {b['kind']:<9} {b['box_nm']} on {b['net'] or '(no supply)'}")
    for f in res["faults"]:
        print("  fault:", f)
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
