"""The block's spec (block/lsbus4/spec.yaml) and comparators that hold the flow's actual inputs to it.

* SDC and PDN Tcl are evaluated by a real Tcl interpreter (tkinter.Tcl) in which the SDC/pdngen commands
  are stubs that record their arguments: variables, `expr` and bracket substitution behave as in OpenSTA.
* config.mk is evaluated by GNU make itself (the variables ORFS would see, with the view paths given).
* Numbers compare with a relative tolerance of spec `tolerance.rel` (1e-6): a value 1 % off fails.

    build/venv/bin/python -m kuls.block.spec [--out build/results/block_spec.json]
"""
from __future__ import annotations

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BLOCK_DIR = ROOT / "block" / "lsbus4"
SPEC = BLOCK_DIR / "spec.yaml"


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
    """'ports clk rst_n' -> ('ports', ('clk', 'rst_n')) (Tcl lists, braces stripped)."""
    import tkinter  # noqa: PLC0415

    parts = tkinter.Tcl().splitlist(word)
    if not parts:
        return "", ()
    head, rest = parts[0], []
    for p in parts[1:]:
        rest.extend(tkinter.Tcl().splitlist(p))
    return head, tuple(rest)


def read_sdc(path: Path) -> dict:
    """The constraints an SDC file actually sets, keyed for comparison with spec `sdc`/`derates`/`limits`."""
    calls = _record_tcl(Path(path), _SDC_CMDS, _SDC_OBJECTS)
    out: dict = {"clocks": {}, "input_delay": {}, "output_delay": {}, "input_transition": {},
                 "driving_cell": {}, "load": {}, "derate": {}, "limits": {}, "unknown": []}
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
            for p in (ports or (kind,)):
                tgt[p] = {"value": float(pos[0]), "clock": o.get("-clock")}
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
CONFIG_VARS = ("DESIGN_NAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE", "PDN_TCL", "POST_FLOORPLAN_TCL",
               "ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SITES", "DONT_USE_CELLS",
               "CDL_FILE", "PWR_NETS_VOLTAGES", "GND_NETS_VOLTAGES", "DIE_AREA", "CORE_AREA", "FILL_CELLS",
               "OR_SEED", "PLACE_DENSITY", "KULS_LS_MASTER", "KULS_LS_SITE", "PLACE_PINS_ARGS",
               "DONT_BUFFER_PORTS")


def read_config(config: Path, views: dict[str, str] | None = None) -> dict[str, str]:
    """Variables of config.mk as GNU make expands them (views: KULS_LS_LEF/GDS/LIB/CDL values)."""
    views = views or {k: f"/views/kuls.{k}" for k in ("lef", "gds", "lib", "cdl")}
    printer = "".join(f'$(info KULSVAR {v}=$({v}))\n' for v in CONFIG_VARS)
    with tempfile.TemporaryDirectory() as td:
        mk = Path(td) / "print.mk"
        mk.write_text(f"PLATFORM_DIR = /platform\ninclude {config}\n{printer}all: ;\n")
        args = ["make", "--no-print-directory", "-s", "-f", str(mk)]
        args += [f"KULS_LS_{k.upper()}={v}" for k, v in views.items()]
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


def compare_pdn(spec: dict, pdn: dict, cmp: Comparison) -> None:
    p = spec["pdn"]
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


def _area(s: str) -> list[float]:
    return [float(x) for x in s.split()]


def compare_config(spec: dict, cfg: dict[str, str], views: dict[str, str], cmp: Comparison) -> None:
    f = spec["flow"]
    cmp.eq("config.DESIGN_NAME", spec["top"], cfg.get("DESIGN_NAME"))
    cmp.eq("config.PLATFORM", spec["platform"], cfg.get("PLATFORM"))
    cmp.eq("config.SDC_FILE", str(BLOCK_DIR / "constraint.sdc"), cfg.get("SDC_FILE"))
    cmp.eq("config.PDN_TCL", str(BLOCK_DIR / "pdn.tcl"), cfg.get("PDN_TCL"))
    cmp.eq("config.POST_FLOORPLAN_TCL", str(BLOCK_DIR / "floorplan.tcl"), cfg.get("POST_FLOORPLAN_TCL"))
    cmp.eq("config.ADDITIONAL_SITES", spec["site"], cfg.get("ADDITIONAL_SITES"))
    cmp.eq("config.KULS_LS_MASTER", spec["cell"], cfg.get("KULS_LS_MASTER"))
    cmp.eq("config.dont_use has the cell", True, spec["cell"] in cfg.get("DONT_USE_CELLS", "").split())
    cmp.eq("config.FILL_CELLS", f["fill_cells"], cfg.get("FILL_CELLS", "").split())
    cmp.eq("config.OR_SEED", str(f["or_seed"]), cfg.get("OR_SEED"))
    cmp.eq("config.ADDITIONAL_LEFS has the cell LEF", True, views["lef"] in cfg.get("ADDITIONAL_LEFS", "").split())
    cmp.eq("config.ADDITIONAL_GDS has the cell GDS", True, views["gds"] in cfg.get("ADDITIONAL_GDS", "").split())
    cmp.eq("config.ADDITIONAL_TYP_LIBS", [views["lib"]], cfg.get("ADDITIONAL_TYP_LIBS", "").split())
    cmp.eq("config.CDL_FILE has the cell CDL", True, views["cdl"] in cfg.get("CDL_FILE", "").split())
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
        margin = min(core[0] - die[0], core[1] - die[1], die[2] - core[2], die[3] - core[3])
        need = spec["pdn"]["ring"]["required_margin_um"]
        cmp.rows.append({"what": "floorplan.core_margin_um >= ring need", "spec": need, "actual": margin,
                         "pass": margin >= need})
        rows = (core[3] - core[1]) / spec["frame"]["row_height_um"]
        cmp.rows.append({"what": "floorplan.core height = whole even number of rows", "spec": "even int",
                         "actual": rows, "pass": abs(rows - round(rows)) < 1e-6 and round(rows) % 2 == 0})


def check_all(spec_path: Path = SPEC, views: dict[str, str] | None = None, sdc_path: Path | None = None,
              pdn_path: Path | None = None, config_path: Path | None = None) -> dict:
    """Compare config.mk, the SDC and the PDN Tcl it names, with the spec. The SDC/PDN checked are the
    files config.mk names unless given (tests pass altered copies)."""
    spec = load_spec(spec_path)
    views = views or {k: f"/views/kuls.{k}" for k in ("lef", "gds", "lib", "cdl")}
    cmp = Comparison(spec["tolerance"]["rel"])
    cfg = read_config(config_path or BLOCK_DIR / "config.mk", views)
    compare_config(spec, cfg, views, cmp)
    compare_sdc(spec, read_sdc(sdc_path or Path(cfg["SDC_FILE"])), cmp)
    compare_pdn(spec, read_pdn(pdn_path or Path(cfg["PDN_TCL"])), cmp)
    return {"pass": not cmp.failures, "checked": len(cmp.rows), "failures": cmp.failures, "rows": cmp.rows}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="kuls.block.spec")
    ap.add_argument("--out", type=Path, default=None)
    for k in ("lef", "gds", "lib", "cdl"):
        ap.add_argument(f"--{k}", default=None)
    a = ap.parse_args(argv)
    views = None
    if all(getattr(a, k) for k in ("lef", "gds", "lib", "cdl")):
        views = {k: str(Path(getattr(a, k)).resolve()) for k in ("lef", "gds", "lib", "cdl")}
    res = check_all(views=views)
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(json.dumps(res, indent=1, default=str))
    for f in res["failures"]:
        print(f"SPEC MISMATCH {f['what']}: spec {f['spec']!r} actual {f['actual']!r}")
    print(f"block spec: {res['checked']} values checked, {len(res['failures'])} mismatch(es)")
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
