"""The block's spec (block/lsbus4/spec.yaml) and comparators that hold the flow's actual inputs to it.

* SDC and PDN Tcl are evaluated by a real Tcl interpreter (tkinter.Tcl) in which the SDC/pdngen commands
  are stubs that record their arguments: variables, `expr` and bracket substitution behave as in OpenSTA.
* config.mk is evaluated by GNU make itself (the variables ORFS would see, with the view paths given).
* kuls_lsbus4.v's instances (master, name, the in_lo bit on A) against spec `shifters`, and the plan's coverage
  (every cell placed, both row orientations; judge.plan_coverage).
* Numbers compare with a relative tolerance of spec `tolerance.rel` (1e-6): a value 1 % off fails.

    build/venv/bin/python -m kuls.block.spec [--out build/results/block_spec.json]
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BLOCK_DIR = ROOT / "block" / "lsbus4"
SPEC = BLOCK_DIR / "spec.yaml"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
PLATFORM_DIR = FLOW_HOME / "platforms" / PLATFORM


class SpecError(Exception):
    pass


def load_spec(path: Path = SPEC) -> dict:
    import yaml  # noqa: PLC0415

    return yaml.safe_load(Path(path).read_text())


# ------------------------------------------------------------------ Tcl recording
_SDC_CMDS = ("create_clock", "set_clock_uncertainty", "set_clock_transition", "set_driving_cell",
             "set_input_transition", "set_input_delay", "set_output_delay", "set_load", "set_timing_derate",
             "set_max_transition", "set_max_capacitance", "set_max_fanout", "current_design",
             "set_false_path", "set_multicycle_path", "set_max_delay", "set_min_delay", "set_case_analysis",
             "set_propagated_clock", "set_dont_touch", "group_path", "set_clock_groups")
_SDC_KINDS = ("ports", "clocks", "pins", "nets", "all_inputs", "all_outputs", "all_clocks")
_PDN_CMDS = ("add_global_connection", "global_connect", "set_voltage_domain", "define_pdn_grid",
             "add_pdn_ring", "add_pdn_stripe", "add_pdn_connect", "pdngen")


def _record_tcl(path: Path, commands: tuple[str, ...], objects: dict[str, str]) -> list[list[str]]:
    """Source `path` in a fresh Tcl interpreter in which `commands` record their words and `objects`
    (get_ports, ...) return their pattern; returns [[cmd, arg, ...], ...] in order."""
    import tkinter  # noqa: PLC0415

    tcl = tkinter.Tcl()
    calls: list[list[str]] = []

    def recorder(name):
        def f(*args):
            calls.append([name, *[str(a) for a in args]])
            return ""
        return f

    for c in commands:
        tcl.createcommand(c, recorder(c))
    for c, kind in objects.items():
        tcl.createcommand(c, (lambda kind: lambda *a: " ".join([kind] + [x for x in a if not x.startswith("-")]))(kind))
    tcl.eval(f"source {{{path}}}")
    return calls


_SDC_OBJECTS = {"get_ports": "ports", "get_clocks": "clocks", "get_pins": "pins", "get_nets": "nets",
                "all_inputs": "all_inputs", "all_outputs": "all_outputs", "all_clocks": "all_clocks"}


def _opts(words: list[str], flags: tuple[str, ...] = ()) -> tuple[dict[str, str], list[str]]:
    """Split words into {-opt: value} (flags listed take no value) and positional arguments."""
    opts, pos = {}, []
    i = 0
    while i < len(words):
        w = words[i]
        if w.startswith("-") and not _is_number(w):
            if w in flags:
                opts[w] = "1"
                i += 1
            else:
                opts[w] = words[i + 1] if i + 1 < len(words) else ""
                i += 2
        else:
            pos.append(w)
            i += 1
    return opts, pos


def _is_number(s: str) -> bool:
    try:
        float(s)
        return True
    except ValueError:
        return False


def _objs(word: str) -> tuple[str, tuple[str, ...]]:
    """'ports clk rst_n' -> ('ports', ('clk', 'rst_n')) (Tcl lists, braces stripped); a bare name list, as
    write_sdc gives for a clock ('core_clock'), -> ('', ('core_clock',))."""
    import tkinter  # noqa: PLC0415

    parts = tkinter.Tcl().splitlist(word)
    if not parts:
        return "", ()
    if parts[0] not in _SDC_KINDS:
        return "", tuple(parts)
    head, rest = parts[0], []
    for p in parts[1:]:
        rest.extend(tkinter.Tcl().splitlist(p))
    return head, tuple(rest)


def read_sdc(path: Path) -> dict:
    """The constraints an SDC file actually sets, keyed for comparison with spec `sdc`/`derates`/`limits`."""
    calls = _record_tcl(Path(path), _SDC_CMDS, _SDC_OBJECTS)
    out: dict = {"clocks": {}, "input_delay": {}, "output_delay": {}, "input_transition": {},
                 "driving_cell": {}, "load": {}, "derate": {}, "limits": {}, "propagated_clocks": [],
                 "unknown": []}
    for c in calls:
        cmd, words = c[0], c[1:]
        if cmd == "create_clock":
            o, pos = _opts(words, ("-add",))
            _, ports = _objs(pos[0]) if pos else ("", ())
            out["clocks"][o.get("-name", ports[0] if ports else "")] = {
                "period": float(o["-period"]), "ports": list(ports)}
        elif cmd in ("set_clock_uncertainty", "set_clock_transition"):
            o, pos = _opts(words, ("-setup", "-hold", "-rise", "-fall", "-min", "-max"))
            _, clks = _objs(pos[1])
            key = "uncertainty" if cmd == "set_clock_uncertainty" else "transition"
            for ck in clks:
                out["clocks"].setdefault(ck, {})[key] = float(pos[0])
        elif cmd in ("set_input_delay", "set_output_delay"):
            o, pos = _opts(words, ("-add_delay", "-max", "-min", "-rise", "-fall", "-clock_fall"))
            kind, ports = _objs(pos[1])
            tgt = out["input_delay" if cmd == "set_input_delay" else "output_delay"]
            clk = _objs(o["-clock"])[1] if o.get("-clock") else ()
            for p in (ports or (kind,)):
                tgt[p] = {"value": float(pos[0]), "clock": clk[0] if clk else None}
        elif cmd == "set_input_transition":
            o, pos = _opts(words, ("-max", "-min", "-rise", "-fall"))
            kind, ports = _objs(pos[1])
            for p in ports:
                out["input_transition"][p] = float(pos[0])
        elif cmd == "set_driving_cell":
            o, pos = _opts(words, ("-no_design_rule", "-dont_scale", "-max", "-min", "-rise", "-fall"))
            kind, ports = _objs(pos[0])
            for p in ports:
                out["driving_cell"][p] = {"cell": o.get("-lib_cell"), "pin": o.get("-pin")}
        elif cmd == "set_load":
            o, pos = _opts(words, ("-pin_load", "-wire_load", "-max", "-min", "-rise", "-fall"))
            kind, ports = _objs(pos[1])
            for p in (ports or (kind,)):
                out["load"][p] = float(pos[0])
        elif cmd == "set_timing_derate":
            o, pos = _opts(words, ("-early", "-late", "-clock", "-data", "-cell_delay", "-net_delay",
                                   "-cell_check", "-rise", "-fall"))
            for k in ("-early", "-late"):
                if k in o:
                    out["derate"][k[1:]] = float(pos[0])
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            o, pos = _opts(words, ("-clock_path", "-data_path", "-rise", "-fall"))
            key = cmd[len("set_"):]
            out["limits"][key] = {"value": float(pos[0]), "object": pos[1] if len(pos) > 1 else ""}
        elif cmd == "set_propagated_clock":
            kind, clks = _objs(words[0]) if words else ("", ())
            out["propagated_clocks"] += list(clks or (kind,))
        elif cmd == "current_design":
            if words:  # without arguments it only returns the design (e.g. [current_design])
                out["design"] = words[0]
        else:
            out["unknown"].append(c)
    return out


def read_pdn(path: Path) -> dict:
    calls = _record_tcl(Path(path), _PDN_CMDS, {})
    out: dict = {"global_connections": [], "domains": [], "rings": [], "stripes": [], "connects": []}
    flags = ("-power", "-ground", "-followpins", "-extend_to_core_ring", "-connect_to_pads",
             "-extend_to_boundary", "-snap_to_grid", "-allow_out_of_core", "-add_connect", "-allow_out_of_die")
    import tkinter  # noqa: PLC0415

    sl = tkinter.Tcl().splitlist
    for c in calls:
        cmd, words = c[0], c[1:]
        o, _ = _opts(words, () if cmd == "set_voltage_domain" else flags)
        if cmd == "add_global_connection":
            out["global_connections"].append({"net": o["-net"], "pin_pattern": o.get("-pin_pattern"),
                                              "power": "-power" in o, "ground": "-ground" in o})
        elif cmd == "set_voltage_domain":
            out["domains"].append({"power": o.get("-power"), "ground": o.get("-ground"),
                                   "secondary_power": list(sl(o.get("-secondary_power", "")))})
        elif cmd == "add_pdn_ring":
            out["rings"].append({"layers": list(sl(o["-layers"])), "width": float(o["-widths"]),
                                 "spacing": float(o["-spacings"]), "core_offset": float(o["-core_offsets"]),
                                 "nets": list(sl(o.get("-nets", "")))})
        elif cmd == "add_pdn_stripe":
            out["stripes"].append({"layer": o["-layer"], "width": float(o["-width"]),
                                   "pitch": float(o["-pitch"]) if "-pitch" in o else None,
                                   "offset": float(o["-offset"]) if "-offset" in o else None,
                                   "spacing": float(o["-spacing"]) if "-spacing" in o else None,
                                   "nets": list(sl(o.get("-nets", ""))), "followpins": "-followpins" in o})
        elif cmd == "add_pdn_connect":
            out["connects"].append(list(sl(o["-layers"])))
    return out


# ------------------------------------------------------------------ config.mk through make
def default_views(spec: dict | None = None) -> dict[str, dict[str, str]]:
    """View paths for the static comparisons when the real files are not needed: each cell's views under the
    real names (kuls.block.views.cell_views) below /views."""
    from kuls.block.views import cell_views  # noqa: PLC0415

    spec = spec or load_spec()
    return {c: {k: str(p) for k, p in cell_views(c, Path("/views")).items()}
            for c in [*spec["cells"], *spec["row_cells"]]}


# make variable carrying each view kind, one path per cell in KULS_CELLS order
VIEW_VARS = {"lef": "KULS_CELL_LEFS", "gds": "KULS_CELL_GDS", "lib": "KULS_CELL_LIBS", "cdl": "KULS_CELL_CDLS"}
CONFIG_VARS = ("DESIGN_NAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE", "PDN_TCL", "POST_FLOORPLAN_TCL",
               "ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SITES", "DONT_USE_CELLS",
               "CDL_FILE", "PWR_NETS_VOLTAGES", "GND_NETS_VOLTAGES", "DIE_AREA", "CORE_AREA", "FILL_CELLS", "PRE_FLOORPLAN_TCL",
               "OR_SEED", "PLACE_DENSITY", "KULS_CELLS", "KULS_LS_PLAN", "KULS_LS_SITE", "PLACE_PINS_ARGS",
               "DONT_BUFFER_PORTS", "CORNERS", "KULS_ROW_CELLS", "KULS_ROW_FILLS", "KULS_TAP_MASTER",
               "KULS_TAP_GAP_UM", "TAPCELL_TCL", "PRE_FILLCELL_TCL")


# the same for the row cells (spec row_cells, config.mk KULS_ROW_CELLS)
ROW_VIEW_VARS = {"lef": "KULS_ROW_LEFS", "gds": "KULS_ROW_GDS", "lib": "KULS_ROW_LIBS", "cdl": "KULS_ROW_CDLS"}


def view_args(views: dict[str, dict[str, str]], row_cells: list[str] | None = None) -> list[str]:
    """make command-line assignments of the per-cell view lists (cells in the dict's order): the shifters' in
    KULS_CELL_*, the row cells' (spec row_cells) in KULS_ROW_*."""
    rows = set(load_spec()["row_cells"] if row_cells is None else row_cells)
    out = []
    for which, vars_ in ((False, VIEW_VARS), (True, ROW_VIEW_VARS)):
        sel = [v for c, v in views.items() if (c in rows) == which]
        out += [f"{var}={' '.join(str(v[k]) for v in sel)}" for k, var in vars_.items()]
    return out


def read_config(config: Path, views: dict[str, dict[str, str]] | None = None) -> dict[str, str]:
    """Variables of config.mk as GNU make expands them (views: {cell: {lef, gds, lib, cdl}}, passed as the
    KULS_CELL_* lists)."""
    views = default_views() if views is None else views
    printer = "".join(f'$(info KULSVAR {v}=$({v}))\n' for v in CONFIG_VARS)
    with tempfile.TemporaryDirectory() as td:
        mk = Path(td) / "print.mk"
        mk.write_text(f"PLATFORM_DIR = /platform\ninclude {config}\n{printer}all: ;\n")
        args = ["make", "--no-print-directory", "-s", "-f", str(mk), *view_args(views)]
        env = {k: v for k, v in os.environ.items() if not k.startswith(("KULS_", "MAKE"))}
        p = subprocess.run(args, capture_output=True, text=True, env=env, cwd=td)
    if p.returncode != 0:
        raise SpecError(f"make could not read {config}: {p.stderr.strip()}")
    out = {}
    for line in p.stdout.splitlines():
        if line.startswith("KULSVAR "):
            k, _, v = line[len("KULSVAR "):].partition("=")
            out[k] = " ".join(v.split())
    return out


# ------------------------------------------------------------------ comparison
def close(a: float, b: float, rel: float) -> bool:
    return math.isclose(float(a), float(b), rel_tol=rel, abs_tol=0.0)


class Comparison:
    def __init__(self, rel: float):
        self.rel = rel
        self.rows: list[dict] = []

    def num(self, what: str, spec, actual) -> None:
        ok = actual is not None and close(spec, actual, self.rel)
        self.rows.append({"what": what, "spec": spec, "actual": actual, "pass": ok})

    def eq(self, what: str, spec, actual) -> None:
        self.rows.append({"what": what, "spec": spec, "actual": actual, "pass": spec == actual})

    @property
    def failures(self) -> list[dict]:
        return [r for r in self.rows if not r["pass"]]


def _get(d: dict, *keys):
    for k in keys:
        if not isinstance(d, dict) or k not in d:
            return None
        d = d[k]
    return d


def compare_sdc(spec: dict, sdc: dict, cmp: Comparison) -> None:
    s = spec["sdc"]
    ck = s["clock"]
    cmp.eq("sdc.design", spec["top"], sdc.get("design"))
    cmp.num("sdc.clock.period_ns", ck["period_ns"], _get(sdc, "clocks", ck["name"], "period"))
    cmp.eq("sdc.clock.ports", [ck["port"]], _get(sdc, "clocks", ck["name"], "ports"))
    cmp.num("sdc.clock.uncertainty_ns", ck["uncertainty_ns"], _get(sdc, "clocks", ck["name"], "uncertainty"))
    cmp.num("sdc.clock.transition_ns", ck["transition_ns"], _get(sdc, "clocks", ck["name"], "transition"))
    for port, v in s["input_delay_ns"].items():
        cmp.num(f"sdc.input_delay_ns[{port}]", v, _get(sdc, "input_delay", port, "value"))
        cmp.eq(f"sdc.input_delay_clock[{port}]", ck["name"], _get(sdc, "input_delay", port, "clock"))
    for port, v in s["output_delay_ns"].items():
        cmp.num(f"sdc.output_delay_ns[{port}]", v, _get(sdc, "output_delay", port, "value"))
    for port, v in s["output_load_pf"].items():
        cmp.num(f"sdc.output_load_pf[{port}]", v, _get(sdc, "load", port))
    for port, v in s["input_transition_ns"].items():
        cmp.num(f"sdc.input_transition_ns[{port}]", v, _get(sdc, "input_transition", port))
    for port, v in s["driving_cell"].items():
        cmp.eq(f"sdc.driving_cell[{port}]", v, _get(sdc, "driving_cell", port))
    for k in ("early", "late"):
        cmp.num(f"derates.{k}", spec["derates"][k], _get(sdc, "derate", k))
    for k, key in (("max_transition_ns", "max_transition"), ("max_capacitance_pf", "max_capacitance"),
                   ("max_fanout", "max_fanout")):
        cmp.num(f"limits.{k}", spec["limits"][k], _get(sdc, "limits", key, "value"))
    cmp.eq("sdc.unrecorded_commands", [], sdc.get("unknown"))
    # ideal clocks before CTS: the flow propagates them itself after CTS
    cmp.eq("sdc.propagated_clocks", [], sdc.get("propagated_clocks"))


def _port_match(pattern: str, ports: dict[str, str]) -> list[str]:
    """Ports an SDC pattern of the spec names, as OpenSTA matches it: all_inputs / all_outputs by direction,
    else `*` and `?` wildcards with every other character literal (so `in_lo[*]` is in_lo[0], in_lo[1], ...)."""
    if pattern in ("all_inputs", "all_outputs"):
        want = pattern[len("all_"):-1]
        return sorted(p for p, d in ports.items() if d == want)
    rx = re.compile("".join(".*" if ch == "*" else "." if ch == "?" else re.escape(ch) for ch in pattern) + r"\Z")
    return sorted(p for p in ports if rx.match(p))


def compare_sdc_flow(spec: dict, sdc: dict, ports: dict[str, str], cmp: Comparison) -> None:
    """The constraints as the flow read them (its own write_sdc, 6_final.sdc: one line per port) against the
    spec, each spec pattern expanded over the design's ports (`ports`: name -> direction, from OpenSTA). A
    port constrained in the flow but not in the spec fails as well."""
    s = spec["sdc"]
    ck = s["clock"]
    cmp.eq("flow_sdc.design", spec["top"], sdc.get("design"))
    cmp.eq("flow_sdc.clocks", [ck["name"]], sorted(sdc.get("clocks", {})))
    cmp.num("flow_sdc.clock.period_ns", ck["period_ns"], _get(sdc, "clocks", ck["name"], "period"))
    cmp.eq("flow_sdc.clock.ports", [ck["port"]], _get(sdc, "clocks", ck["name"], "ports"))
    cmp.num("flow_sdc.clock.uncertainty_ns", ck["uncertainty_ns"], _get(sdc, "clocks", ck["name"], "uncertainty"))
    cmp.num("flow_sdc.clock.transition_ns", ck["transition_ns"], _get(sdc, "clocks", ck["name"], "transition"))
    for key, tgt in (("input_delay_ns", "input_delay"), ("output_delay_ns", "output_delay"),
                     ("output_load_pf", "load"), ("input_transition_ns", "input_transition"),
                     ("driving_cell", "driving_cell")):
        covered: set[str] = set()
        for pattern, v in s[key].items():
            hit = _port_match(pattern, ports)
            cmp.rows.append({"what": f"flow_sdc.{key}[{pattern}] ports", "spec": "at least one",
                             "actual": hit, "pass": bool(hit)})
            covered.update(hit)
            for port in hit:
                got = sdc.get(tgt, {}).get(port)
                if key == "driving_cell":
                    cmp.eq(f"flow_sdc.{key}[{port}]", v, got)
                    continue
                cmp.num(f"flow_sdc.{key}[{port}]", v, got["value"] if isinstance(got, dict) else got)
                if tgt in ("input_delay", "output_delay"):
                    cmp.eq(f"flow_sdc.{tgt}_clock[{port}]", ck["name"], got.get("clock") if got else None)
        cmp.eq(f"flow_sdc.{key} on ports the spec does not name", [],
               sorted(set(sdc.get(tgt, {})) - covered))
    for k in ("early", "late"):
        cmp.num(f"flow_sdc.derates.{k}", spec["derates"][k], _get(sdc, "derate", k))
    for k, key in (("max_transition_ns", "max_transition"), ("max_capacitance_pf", "max_capacitance"),
                   ("max_fanout", "max_fanout")):
        cmp.num(f"flow_sdc.limits.{k}", spec["limits"][k], _get(sdc, "limits", key, "value"))
    cmp.eq("flow_sdc.unrecorded_commands", [], sdc.get("unknown"))


def compare_pdn(spec: dict, pdn: dict, cmp: Comparison) -> None:
    p = spec["pdn"]
    # one domain and one ring, as the spec has: a second one anywhere in the file is a difference
    cmp.eq("pdn.domains", 1, len(pdn["domains"]))
    cmp.eq("pdn.rings", 1, len(pdn["rings"]))
    dom = pdn["domains"][0] if pdn["domains"] else {}
    cmp.eq("pdn.domain", {"power": "VDD", "ground": "VSS", "secondary_power": [p["supply"]]}, dom)
    gc = [g for g in pdn["global_connections"] if g["net"] == p["supply"]]
    cmp.eq("pdn.global_connection", [{"net": p["supply"], "pin_pattern": f"^{p['supply']}$", "power": True,
                                     "ground": False}], gc)
    ring = pdn["rings"][0] if pdn["rings"] else {}
    r = p["ring"]
    cmp.eq("pdn.ring.layers", r["layers"], ring.get("layers"))
    cmp.eq("pdn.ring.nets", r["nets"], ring.get("nets"))
    for k in ("width", "spacing", "core_offset"):
        cmp.num(f"pdn.ring.{k}", r[k], ring.get(k))
    need = r["core_offset"] + len(r["nets"]) * r["width"] + (len(r["nets"]) - 1) * r["spacing"]
    cmp.num("pdn.ring.required_margin_um", p["ring"]["required_margin_um"], need)
    for name, st in p["stripes"].items():
        found = [s for s in pdn["stripes"] if s["layer"] == st["layer"] and s["nets"] == st["nets"]]
        if len(found) != 1:
            cmp.rows.append({"what": f"pdn.stripes.{name}", "spec": st, "actual": found, "pass": False})
            continue
        f = found[0]
        for k in ("width", "pitch", "offset", "spacing"):
            if k in st:
                cmp.num(f"pdn.stripes.{name}.{k}", st[k], f[k])
        if "followpins" in st:
            cmp.eq(f"pdn.stripes.{name}.followpins", st["followpins"], f["followpins"])
    fr = spec["frame"]
    sm3 = p["stripes"]["vddl_m3"]
    m3s = [s for s in pdn["stripes"] if s["layer"] == sm3["layer"] and s["nets"] == sm3["nets"]]
    m3 = m3s[0] if len(m3s) == 1 else {"pitch": None, "offset": float("nan"), "width": None}
    cmp.num("pdn.vddl_m3.pitch = cell height", fr["cell_height_um"], m3["pitch"])
    cmp.rows.append({"what": "pdn.vddl_m3.offset is a frame VDDL pin centre", "spec": fr["vddl_pin_y_um"],
                     "actual": m3["offset"], "pass": any(close(m3["offset"], y, 1e-9) for y in fr["vddl_pin_y_um"])})
    cmp.num("pdn.vddl_m3.width = frame VDDL pin width", fr["vddl_pin_width_um"], m3["width"])
    cmp.eq("pdn.connects", sorted(map(tuple, p["connects"])), sorted(map(tuple, pdn["connects"])))


def core_margin(die: list[float], core: list[float]) -> float:
    """The narrowest of the four gaps between the die's and the core's edges (x0 y0 x1 y1 each), by value."""
    return min(core[0] - die[0], core[1] - die[1], die[2] - core[2], die[3] - core[3])


def _area(s: str) -> list[float]:
    return [float(x) for x in s.split()]


def plan_words(spec: dict) -> list[str]:
    """spec `shifters` as config.mk's KULS_LS_PLAN words (instance:master:orientation)."""
    return [f"{s['inst']}:{s['cell']}:{s['orient']}" for s in spec["shifters"]]


def compare_config(spec: dict, cfg: dict[str, str], views: dict[str, dict[str, str]], cmp: Comparison) -> None:
    f = spec["flow"]
    cmp.eq("config.DESIGN_NAME", spec["top"], cfg.get("DESIGN_NAME"))
    cmp.eq("config.PLATFORM", spec["platform"], cfg.get("PLATFORM"))
    cmp.eq("config.VERILOG_FILES", str(BLOCK_DIR / "kuls_lsbus4.v"), cfg.get("VERILOG_FILES"))
    cmp.eq("config.SDC_FILE", str(BLOCK_DIR / "constraint.sdc"), cfg.get("SDC_FILE"))
    cmp.eq("config.PDN_TCL", str(BLOCK_DIR / "pdn.tcl"), cfg.get("PDN_TCL"))
    for var, f_ in f["hooks"].items():
        cmp.eq(f"config.{var}", str(BLOCK_DIR / f_), cfg.get(var))
    cmp.eq("config.ADDITIONAL_SITES", spec["site"], cfg.get("ADDITIONAL_SITES"))
    cmp.eq("config.KULS_LS_SITE", spec["site"], cfg.get("KULS_LS_SITE"))
    cmp.eq("config.KULS_CELLS", spec["cells"], cfg.get("KULS_CELLS", "").split())
    cmp.eq("config.KULS_LS_PLAN", plan_words(spec), cfg.get("KULS_LS_PLAN", "").split())
    cmp.eq("config.view cells = spec cells, then row_cells (in order)", [*spec["cells"], *spec["row_cells"]],
           list(views))
    cmp.eq("config.KULS_ROW_CELLS", spec["row_cells"], cfg.get("KULS_ROW_CELLS", "").split())
    t = spec["taps"]
    cmp.eq("config.KULS_TAP_MASTER", t["master"], cfg.get("KULS_TAP_MASTER"))
    cmp.num("config.KULS_TAP_GAP_UM", t["gap_max_um"], float(cfg.get("KULS_TAP_GAP_UM") or "nan"))
    cmp.eq("config.TAPCELL_TCL", str(BLOCK_DIR / t["tcl"]), cfg.get("TAPCELL_TCL"))
    fl = spec["fills"]
    cmp.eq("config.KULS_ROW_FILLS", fl["ours"], cfg.get("KULS_ROW_FILLS", "").split())
    cmp.eq("config.PRE_FILLCELL_TCL", str(BLOCK_DIR / fl["tcl"]), cfg.get("PRE_FILLCELL_TCL"))
    dont = cfg.get("DONT_USE_CELLS", "").split()
    for cell in [*spec["cells"], *spec["row_cells"]]:
        cmp.eq(f"config.dont_use has {cell}", True, cell in dont)
    cmp.eq("config.FILL_CELLS", f["fill_cells"], cfg.get("FILL_CELLS", "").split())
    cmp.eq("config.OR_SEED", str(f["or_seed"]), cfg.get("OR_SEED"))
    # each cell's own views, every one of them, in the cells' order
    lists = {k: [str(v[k]) for v in views.values()] for k in ("lef", "gds", "lib", "cdl")}
    lefs = cfg.get("ADDITIONAL_LEFS", "").split()
    cmp.eq("config.ADDITIONAL_LEFS has each cell's LEF (in order)", lists["lef"], [x for x in lefs if x in lists["lef"]])
    cmp.eq("config.ADDITIONAL_GDS", lists["gds"], cfg.get("ADDITIONAL_GDS", "").split())
    cmp.eq("config.ADDITIONAL_TYP_LIBS", lists["lib"], cfg.get("ADDITIONAL_TYP_LIBS", "").split())
    cmp.eq("config.CORNERS", [c["name"] for c in spec["corners"]], cfg.get("CORNERS", "").split())
    cmp.eq("config.CDL_FILE (kit CDL, then each cell's)", ["/platform/cdl/sg13g2_stdcell.cdl", *lists["cdl"]],
           cfg.get("CDL_FILE", "").split())
    sup = spec["supplies"]
    pw = cfg.get("PWR_NETS_VOLTAGES", "").split()
    pwd = dict(zip(pw[0::2], map(float, pw[1::2])))
    for net in ("VDD", "VDDL"):
        cmp.num(f"config.PWR_NETS_VOLTAGES[{net}]", sup[net], pwd.get(net))
    die, core = _area(cfg.get("DIE_AREA", "")), _area(cfg.get("CORE_AREA", ""))
    fp = spec["floorplan"]
    for i, v in enumerate(fp["die_area"]):
        cmp.num(f"config.DIE_AREA[{i}]", v, die[i] if i < len(die) else None)
    for i, v in enumerate(fp["core_area"]):
        cmp.num(f"config.CORE_AREA[{i}]", v, core[i] if i < len(core) else None)
    if len(die) == 4 and len(core) == 4:
        margin = core_margin(die, core)
        need = spec["pdn"]["ring"]["required_margin_um"]
        cmp.rows.append({"what": "floorplan.core_margin_um >= ring need", "spec": need, "actual": margin,
                         "pass": margin >= need})
        rows = (core[3] - core[1]) / spec["frame"]["row_height_um"]
        cmp.rows.append({"what": "floorplan.core height = whole even number of rows", "spec": "even int",
                         "actual": rows, "pass": abs(rows - round(rows)) < 1e-6 and round(rows) % 2 == 0})


# ------------------------------------------------------------------ the block's Verilog and the plan
_VERILOG_KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "always", "if", "else", "assign",
                     "endmodule", "begin", "end", "parameter", "localparam"}
_INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.M | re.S)
_PORT = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def read_verilog_instances(path: Path) -> list[dict]:
    """Module instances of a structural Verilog file: [{inst, cell, pins: {port: net}}] in file order (comments
    dropped; named port connections only)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    out = []
    for m in _INSTANCE.finditer(text):
        cell, inst, conn = m.groups()
        if cell in _VERILOG_KEYWORDS or inst in _VERILOG_KEYWORDS:
            continue
        out.append({"inst": inst, "cell": cell, "pins": {p: n for p, n in _PORT.findall(conn)}})
    return out


def compare_plan(spec: dict, instances: list[dict], cmp: Comparison) -> None:
    """spec `shifters` against itself (n_shifters, every cell placed and both row orientations: judge.plan_coverage)
    and against the Verilog's instances: the same instances, each of its planned master, its A pin on
    in_lo[bit] and X on in_hi[bit]; no instance of another master."""
    from kuls.block.judge import plan_coverage  # noqa: PLC0415

    sh = spec["shifters"]
    cmp.eq("plan.n_shifters", spec["n_shifters"], len(sh))
    cmp.eq("plan.instances unique", len(sh), len({s["inst"] for s in sh}))
    cmp.eq("plan.bits", list(range(spec["n_shifters"])), sorted(s["bit"] for s in sh))
    cov = plan_coverage([{"inst": s["inst"], "cell": s["cell"], "orient": s["orient"]} for s in sh], spec["cells"])
    cmp.rows.append({"what": "plan.coverage (every cell placed, R0 and MX used, a repeated cell in both)",
                     "spec": [], "actual": cov, "pass": not cov})
    want = [[s["inst"], s["cell"], {"A": f"in_lo[{s['bit']}]", "X": f"in_hi[{s['bit']}]"}] for s in sh]
    got = [[i["inst"], i["cell"], i["pins"]] for i in instances]
    cmp.eq("verilog.shifter instances [inst, master, pins]", want, got)


# ------------------------------------------------------------------ the flow's own variables (ORFS make)
def orfs_command(views: dict[str, dict[str, str]], work: Path, num_cores: int | str, *targets: str,
                 design_config: Path | None = None) -> list[str]:
    """The ORFS make command of the block (kuls.block.run runs it with target `finish`; the static check runs
    it with `print-VAR` targets, so both see the same variables). views: {cell: {lef, gds, lib, cdl}};
    design_config: tests pass altered copies."""
    return ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={design_config or BLOCK_DIR / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={num_cores}", *view_args(views), *targets]


def orfs_var_names(spec: dict) -> list[str]:
    corners = [f"{c['name'].upper()}_LIB_FILES" for c in spec["corners"]]
    return ["PLATFORM_DIR", "CORNERS", "LIB_FILES", *corners, "RCX_RULES", "LAYER_PARASITICS_FILE"]


def read_orfs_vars(cmd: list[str], names: list[str]) -> dict[str, str]:
    """Variables as ORFS's own Makefile expands them (its `print-VAR` target) for the block's command `cmd`
    (without target): the design config, the platform config and the command line together."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE")}
    p = subprocess.run([*cmd, "--no-print-directory", "-s", *[f"print-{n}" for n in names]],
                       capture_output=True, text=True, env=env, cwd=ROOT)
    if p.returncode != 0:
        raise SpecError(f"ORFS make could not print {names}: {p.stderr.strip()[-500:]}")
    out = {}
    for line in p.stdout.splitlines():
        k, sep, v = line.partition(": ")
        if sep and k in names:
            out[k] = " ".join(v.split())
        elif line.rstrip(":") in names:      # empty value
            out[line.rstrip(":")] = ""
    return out


def corner_files(spec: dict, view_libs: dict[str, str], platform_dir: Path = PLATFORM_DIR) -> list[tuple[str, str]]:
    """(corner, path) of every Liberty the spec says the flow reads, in order. A `view` entry lies beside the
    Liberty given to the flow for its `cell` (view_libs: cell -> path), under the spec's file name: a view of
    another name does not match. A view entry of a cell without a given Liberty is an error."""
    out = []
    for c in spec["corners"]:
        for lib in c["liberty"]:
            if lib["dir"] == "platform":
                out.append((c["name"], str(platform_dir / "lib" / lib["file"])))
            elif lib["dir"] == "view":
                if lib.get("cell") not in view_libs:
                    raise SpecError(f"corner {c['name']}: liberty {lib['file']} names cell {lib.get('cell')!r}, "
                                    f"which has no Liberty view given ({sorted(view_libs)})")
                out.append((c["name"], str(Path(view_libs[lib["cell"]]).parent / lib["file"])))
            else:
                raise SpecError(f"corner {c['name']}: liberty dir {lib['dir']!r} is neither platform nor view")
    return out


def compare_corner_cells(spec: dict, cmp: Comparison) -> None:
    """Every cell of `cells` and `row_cells` has exactly one view Liberty in every corner, and no other cell has
    one."""
    for c in spec["corners"]:
        got = [lib.get("cell") for lib in c["liberty"] if lib["dir"] == "view"]
        cmp.eq(f"corners.{c['name']}: one view Liberty per cell", [*spec["cells"], *spec["row_cells"]], got)


def rc_files(spec_corner: dict, platform_dir: Path = PLATFORM_DIR) -> dict:
    rc = spec_corner["rc"]
    return {"estimate": str(platform_dir / rc["estimate"]), "rules": str(platform_dir / rc["extraction"]["rules"]),
            "ext_model_index": rc["extraction"]["ext_model_index"]}


def compare_orfs_vars(spec: dict, fv: dict[str, str], views: dict[str, str], cmp: Comparison,
                      platform_dir: Path = PLATFORM_DIR) -> None:
    """What ORFS will read, before it runs: corners, the Liberty set of each (read_liberty.tcl reads
    <CORNER>_LIB_FILES), LIB_FILES (synthesis), the RC file (LAYER_PARASITICS_FILE, else the platform's
    setRC.tcl: load.tcl) and the OpenRCX rules."""
    cmp.eq("orfs.PLATFORM_DIR", str(platform_dir), fv.get("PLATFORM_DIR"))
    names = [c["name"] for c in spec["corners"]]
    cmp.eq("orfs.CORNERS", names, fv.get("CORNERS", "").split())
    want = corner_files(spec, {c: v["lib"] for c, v in views.items()}, platform_dir)
    for c in names:
        var = f"{c.upper()}_LIB_FILES"
        cmp.eq(f"orfs.{var}", [f for k, f in want if k == c], fv.get(var, "").split())
    synth = list(dict.fromkeys(f for _, f in want))
    cmp.eq("orfs.LIB_FILES (synthesis)", synth, fv.get("LIB_FILES", "").split())
    if len(spec["corners"]) != 1:   # one RC setting in this flow: setRC.tcl and RCX_RULES serve every corner
        cmp.rows.append({"what": "corners: one RC pair per flow", "spec": len(spec["corners"]), "actual": 1,
                         "pass": False})
    rc = rc_files(spec["corners"][0], platform_dir)
    cmp.eq("orfs.RC estimate file", rc["estimate"], fv.get("LAYER_PARASITICS_FILE") or str(platform_dir / "setRC.tcl"))
    cmp.eq("orfs.RCX_RULES", rc["rules"], fv.get("RCX_RULES"))


def check_all(spec_path: Path = SPEC, views: dict[str, dict[str, str]] | None = None, sdc_path: Path | None = None,
              pdn_path: Path | None = None, config_path: Path | None = None,
              orfs_cmd: list[str] | None = None, verilog_path: Path | None = None) -> dict:
    """Compare config.mk, the SDC, PDN Tcl and Verilog it names, with the spec. The SDC/PDN/Verilog checked
    are the files config.mk names unless given (tests pass altered copies). With `orfs_cmd` (the block's ORFS
    make command without target), also the corners and RC files as ORFS's Makefile expands them."""
    spec = load_spec(spec_path)
    views = default_views(spec) if views is None else views
    cmp = Comparison(spec["tolerance"]["rel"])
    cfg = read_config(config_path or BLOCK_DIR / "config.mk", views)
    compare_config(spec, cfg, views, cmp)
    compare_plan(spec, read_verilog_instances(verilog_path or Path(cfg["VERILOG_FILES"])), cmp)
    compare_corner_cells(spec, cmp)
    compare_sdc(spec, read_sdc(sdc_path or Path(cfg["SDC_FILE"])), cmp)
    compare_pdn(spec, read_pdn(pdn_path or Path(cfg["PDN_TCL"])), cmp)
    if orfs_cmd is not None:
        compare_orfs_vars(spec, read_orfs_vars(orfs_cmd, orfs_var_names(spec)), views, cmp)
    return {"pass": not cmp.failures, "checked": len(cmp.rows), "failures": cmp.failures, "rows": cmp.rows}


def main(argv=None) -> int:
    from kuls.block import views as block_views  # noqa: PLC0415

    ap = argparse.ArgumentParser(prog="kuls.block.spec")
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--placeholder-views", action="store_true",
                    help="compare with each cell's view names under /views (no file needed) instead of the real views")
    a = ap.parse_args(argv)
    if a.placeholder_views:
        views = default_views()
    else:
        try:
            views = {c: {k: str(p) for k, p in v.items()}
                     for c, v in block_views.resolve(load_spec()["cells"]).items()}
        except block_views.MissingViews as e:
            print(e, file=sys.stderr)
            return 1
    res = check_all(views=views, orfs_cmd=orfs_command(views, ROOT / "build" / "block" / "work", 2))
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(json.dumps(res, indent=1, default=str))
    for f in res["failures"]:
        print(f"SPEC MISMATCH {f['what']}: spec {f['spec']!r} actual {f['actual']!r}")
    print(f"block spec: {res['checked']} values checked, {len(res['failures'])} mismatch(es)")
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
