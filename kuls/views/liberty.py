"""Liberty view of a two-supply level shifter (and of a row cell): writer (from the characteriser's JSON) and a
small reader.

Writer: `write_liberty(data) -> str`, deterministic (no date, fixed number format), from the dict that
kuls.char.liberty_char writes (build/<cell>/char/<corner>/char.json). What the file holds:
- library header: units (1ns, 1V, 1uA, 1kohm, 1nW, 1 fF), voltage_map VDD / VDDL / VSS, one operating_conditions,
  thresholds: input 50 % (of the input pin's rail, VDDL for A), output 50 % (of VDD), slew 20-80 % with
  slew_derate_from_library 1 (table transitions are the 20-80 % times themselves).
- cell: area (from the LEF SIZE), pg_pin VDD (primary_power, std_cell_main_rail), VDDL (primary_power),
  VSS (primary_ground); is_level_shifter, level_shifter_type LH; leakage_power per pg pin with `when` A and !A
  (each pg pin has the complete set of states; no cell_leakage_power, see docs/toolchain notes).
- pin A: input, related_power_pin VDDL, related_ground_pin VSS, level_shifter_data_pin, input_signal_level VDDL,
  input_voltage_range = the measured VDDL range at this corner (data["input_voltage_range_v"], see
  measured_vddl_range: from the lowest converting VDDL to the top of its spot check), capacitance (the larger of
  rise and fall) / rise_capacitance / fall_capacitance, max_transition = the largest characterised input
  transition (so is default_max_transition).
- pin X: output, function "A", related_power_pin VDD, output_signal_level VDD, output_voltage_range (VDD, VDD),
  max_capacitance = the largest characterised load (LIMIT_RULE, also stated in the file's header comment),
  timing() positive_unate combinational with cell_rise/cell_fall/rise_transition/fall_transition,
  internal_power() with related_pg_pin VDD and one with related_pg_pin VDDL (energy per output edge, fJ, the
  load's C*VDD^2 removed from the VDD rise entry).

A row cell (the tap, a fill: data["kind"] == "row", kuls.char.row_char) gets write_row_liberty's file instead:
the same header (units, voltage_map, operating_conditions) without tables or thresholds, and a cell with area,
cell_footprint, dont_touch and dont_use, is_filler_cell and is_tap_cell (the kit's fills: is_filler_cell; its
sg13g2_io_dummy.lib states is_tap_cell beside it), the pg_pins, cell_leakage_power (as the kit's fills state it)
and one leakage_power per supply pg pin (related_pg_pin, no `when`: no input), from the extraction's DC
operating point.

Reader: `parse(text) -> Group` (groups, simple and complex attributes, comments, line continuations) and helpers
`find_cell`, `table(group) -> (index_1, index_2, values)` used by the Verilog/datasheet writers and viewcheck.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TIME_UNIT = "1ns"
CAP_UNIT_FF = 1.0
SLEW_LOW_PCT = 20.0
SLEW_HIGH_PCT = 80.0
DELAY_TEMPLATE = "kuls_delay_{n1}x{n2}"
POWER_TEMPLATE = "kuls_energy_{n1}x{n2}"
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the limits a tool checks against: only what was characterised (nothing extrapolated)
LIMIT_RULE = ("max_transition (A) and default_max_transition = the largest characterised input transition; "
              "max_capacitance (X) = the largest characterised load")


def measured_vddl_range(summary: dict, process: str, temp: float, vdd: float, source: str = "") -> dict:
    """The VDDL range the cell was measured to convert over at one corner, from a kuls.vmin/2 summary
    (reports/results/vmin_<cell>.json): the case at this process, temperature and VDD with VDDL factor 1; its
    lowest converting VDDL up to the top of its spot check, every spot point of which must convert (else the
    measured range has a hole and no range is stated)."""
    if summary.get("schema") != "kuls.vmin/2":
        raise ValueError(f"{source}: schema {summary.get('schema')!r} is not kuls.vmin/2")
    for name, c in (summary.get("cases") or {}).items():
        if (c.get("corner") == process and math.isclose(c.get("temp_c", math.nan), temp)
                and math.isclose(c.get("vdd_v", math.nan), vdd) and math.isclose(c.get("vddl_factor", math.nan), 1.0)):
            lo, spots = c.get("lowest_vddl_nominal_v"), c.get("spot_points") or []
            if lo is None or not spots:
                raise ValueError(f"{source} case {name}: no lowest converting VDDL or no spot check")
            if not c.get("spot_check_pass") or not all(p.get("pass") for p in spots):
                raise ValueError(f"{source} case {name}: the spot check above the lowest VDDL has a failure")
            return {"input_voltage_range_v": [float(lo), float(max(p["vddl_nominal_v"] for p in spots))],
                    "input_voltage_range_source": f"{Path(source).name or 'vmin'} case {name}"}
    raise ValueError(f"{source}: no vmin case at {process}, {temp:g} C, VDD {vdd:g} V, VDDL factor 1")


def limits(s1, c2, cap: dict) -> dict:
    """The Liberty's limits and the input pin's capacitance, by value whatever the order of the characterisation's
    figures: max_transition (and default_max_transition) the largest characterised input slew, max_capacitance
    the largest load (LIMIT_RULE), capacitance the larger of the rise and fall capacitances."""
    return {"max_transition": max(s1), "max_capacitance": max(c2), "capacitance": max(cap["rise"], cap["fall"])}


def fmt(v: float) -> str:
    """Fixed number format of every figure in the file: 6 significant digits, no exponent for usual ranges."""
    if v == 0 or not math.isfinite(v):
        if not math.isfinite(v):
            raise ValueError(f"non-finite figure {v!r} cannot go into a Liberty file")
        return "0"
    s = f"{v:.6g}"
    if "e" in s:
        # keep plain decimal notation (some readers dislike exponents inside quoted value lists)
        digits = max(0, 5 - int(math.floor(math.log10(abs(v)))))
        s = f"{v:.{digits}f}".rstrip("0").rstrip(".")
    return s


def volt_tag(v: float) -> str:
    return f"{v:.2f}".replace(".", "p")


def library_name(cell: str, corner: str, vdd: float, vddl: float, temp: float) -> str:
    """`<cell>_<corner>_<VDD>V_<VDDL>V_<temp>C` as docs/naming.md sets it."""
    t = f"{temp:g}".replace("-", "m")
    return f"{cell}_{corner}_{volt_tag(vdd)}V_{volt_tag(vddl)}V_{t}C"


def _row(vals) -> str:
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def _values(rows, ind: str) -> list[str]:
    out = [f"{ind}values ( \\"]
    for i, r in enumerate(rows):
        tail = ", \\" if i < len(rows) - 1 else " \\"
        out.append(f"{ind}  {_row(r)}{tail}")
    out.append(f"{ind});")
    return out


def _table(name: str, template: str, idx1, idx2, rows, ind: str) -> list[str]:
    return ([f"{ind}{name} ({template}) {{",
             f"{ind}  index_1 ({_row(idx1)});",
             f"{ind}  index_2 ({_row(idx2)});"]
            + _values(rows, ind + "  ")
            + [f"{ind}}}"])


def _header(lib: str, opc: str, vdd: float, vddl: float, temp: float) -> list[str]:
    """library( ... up to and with default_operating_conditions: units, nominal conditions, voltage_map (a row
    cell's; the shifter's writer states the same lines between its thresholds' and tables')."""
    return [f"library ({lib}) {{",
            "  delay_model : table_lookup;",
            f'  time_unit : "{TIME_UNIT}";',
            '  voltage_unit : "1V";',
            '  current_unit : "1uA";',
            '  pulling_resistance_unit : "1kohm";',
            '  leakage_power_unit : "1nW";',
            "  capacitive_load_unit (1, ff);",
            "  nom_process : 1;",
            f"  nom_temperature : {fmt(temp)};",
            f"  nom_voltage : {fmt(vdd)};",
            f"  voltage_map (VDD, {fmt(vdd)});",
            f"  voltage_map (VDDL, {fmt(vddl)});",
            "  voltage_map (VSS, 0);",
            f"  operating_conditions ({opc}) {{",
            "    process : 1;",
            f"    temperature : {fmt(temp)};",
            f"    voltage : {fmt(vdd)};",
            "    tree_type : balanced_tree;",
            "  }",
            f"  default_operating_conditions : {opc};"]


def _pg_pins(ind: str) -> list[str]:
    return [f"{ind}pg_pin (VDD) {{", f"{ind}  voltage_name : VDD;", f"{ind}  pg_type : primary_power;",
            f"{ind}  std_cell_main_rail : true;", f"{ind}}}",
            f"{ind}pg_pin (VDDL) {{", f"{ind}  voltage_name : VDDL;", f"{ind}  pg_type : primary_power;", f"{ind}}}",
            f"{ind}pg_pin (VSS) {{", f"{ind}  voltage_name : VSS;", f"{ind}  pg_type : primary_ground;", f"{ind}}}"]


def write_row_liberty(data: dict) -> str:
    """Liberty text of a row cell (module doc) from kuls.char.row_char's result dict."""
    cell = data["cell"]
    vdd, vddl, temp = float(data["vdd"]), float(data["vddl"]), float(data["temp"])
    lib = library_name(cell, data["corner"], vdd, vddl, temp)
    leak = data["leakage_nw"]
    what = "double-height tap" if data["is_tap_cell"] else "double-height fill"
    L = [f"/* {lib}: {cell}, {what} of the KULS library (IHP SG13G2): supply pins only.",
         f"   Leakage: DC operating point (ngspice, {data['process']} {fmt(temp)} C, VDD {fmt(vdd)} V, VDDL {fmt(vddl)} V)",
         f"   of the {data['netlist_kind']} netlist {data['netlist_name']} (kuls.char.row_char).",
         "   Written by kuls.views.liberty; do not edit. */"]
    L += _header(lib, lib[len(cell) + 1:], vdd, vddl, temp)
    L += [f"  cell ({cell}) {{",
          f"    area : {fmt(float(data['area_um2']))};",
          f'    cell_footprint : "{data["footprint"]}";',
          "    dont_touch : true;",
          "    dont_use : true;",
          f"    is_filler_cell : {'true' if data['is_filler_cell'] else 'false'};",
          f"    is_tap_cell : {'true' if data['is_tap_cell'] else 'false'};",
          f"    cell_leakage_power : {fmt(sum(float(v) for v in leak.values()))};"]
    L += _pg_pins("    ")
    for pg in ("VDD", "VDDL"):
        L += ["    leakage_power () {", f"      value : {fmt(float(leak[pg]))};", f"      related_pg_pin : {pg};",
              "    }"]
    L += ["  }", "}"]
    return "\n".join(L) + "\n"


def write_liberty(data: dict) -> str:
    """Liberty text for one cell at one corner from the characteriser's result dict (see module doc)."""
    if data.get("kind") == "row":
        return write_row_liberty(data)
    cell = data["cell"]
    vdd, vddl, temp = float(data["vdd"]), float(data["vddl"]), float(data["temp"])
    lib = library_name(cell, data["corner"], vdd, vddl, temp)
    opc = lib[len(cell) + 1:]
    s1, c2 = data["index_slew_ns"], data["index_load_ff"]
    for name, idx in (("index_slew_ns", s1), ("index_load_ff", c2)):
        if any(b <= a for a, b in zip(idx, idx[1:])):      # a Liberty index rises strictly
            raise ValueError(f"{name} {idx} does not rise strictly: a Liberty table index must")
    n1, n2 = len(s1), len(c2)
    dt, pt = DELAY_TEMPLATE.format(n1=n1, n2=n2), POWER_TEMPLATE.format(n1=n1, n2=n2)
    area = float(data["area_um2"])
    cap = data["cap_ff"]
    vr = data.get("input_voltage_range_v")
    if not vr or len(vr) != 2 or not float(vr[0]) <= vddl <= float(vr[1]):
        raise ValueError(f"input_voltage_range_v {vr!r} missing or not around VDDL {vddl:g} V (measured_vddl_range)")
    L: list[str] = []
    a = L.append
    a(f"/* {lib}: {cell}, two-supply low-to-high level shifter of the KULS library (IHP SG13G2).")
    a(f"   Characterised with ngspice from {data['netlist_kind']} netlist {data['netlist_name']},")
    a(f"   {data['process']} {fmt(temp)} C, VDD {fmt(vdd)} V, VDDL {fmt(vddl)} V (kuls.char.liberty_char).")
    a(f"   Thresholds: input 50 % of the input pin's rail (VDDL), output 50 % of VDD; transitions 20-80 %.")
    a(f"   Leakage: DC operating point per input state.")
    r1, r2 = LIMIT_RULE.split("; ")
    a(f"   Limits: {r1};")
    a(f"   {r2}.")
    a("   input_voltage_range: the VDDL range measured to convert at this corner, lowest converting VDDL to the top")
    a(f"   of its spot check ({data.get('input_voltage_range_source', '')}).")
    a("   Written by kuls.views.liberty; do not edit. */")
    a(f"library ({lib}) {{")
    a("  delay_model : table_lookup;")
    a(f'  time_unit : "{TIME_UNIT}";')
    a('  voltage_unit : "1V";')
    a('  current_unit : "1uA";')
    a('  pulling_resistance_unit : "1kohm";')
    a('  leakage_power_unit : "1nW";')
    a("  capacitive_load_unit (1, ff);")
    a(f"  nom_process : 1;")
    a(f"  nom_temperature : {fmt(temp)};")
    a(f"  nom_voltage : {fmt(vdd)};")
    a(f"  voltage_map (VDD, {fmt(vdd)});")
    a(f"  voltage_map (VDDL, {fmt(vddl)});")
    a("  voltage_map (VSS, 0);")
    a(f"  operating_conditions ({opc}) {{")
    a("    process : 1;")
    a(f"    temperature : {fmt(temp)};")
    a(f"    voltage : {fmt(vdd)};")
    a("    tree_type : balanced_tree;")
    a("  }")
    a(f"  default_operating_conditions : {opc};")
    for edge in ("rise", "fall"):
        a(f"  input_threshold_pct_{edge} : 50;")
        a(f"  output_threshold_pct_{edge} : 50;")
    for edge in ("rise", "fall"):
        a(f"  slew_lower_threshold_pct_{edge} : {fmt(SLEW_LOW_PCT)};")
        a(f"  slew_upper_threshold_pct_{edge} : {fmt(SLEW_HIGH_PCT)};")
    a("  slew_derate_from_library : 1;")
    lim = limits(s1, c2, data["cap_ff"])
    a("  default_max_transition : " + fmt(lim["max_transition"]) + ";")
    a("  default_fanout_load : 1;")
    a("  default_inout_pin_cap : 0;")
    a("  default_input_pin_cap : 0;")
    a("  default_output_pin_cap : 0;")
    a(f"  lu_table_template ({dt}) {{")
    a("    variable_1 : input_net_transition;")
    a("    variable_2 : total_output_net_capacitance;")
    a(f"    index_1 ({_row(s1)});")
    a(f"    index_2 ({_row(c2)});")
    a("  }")
    a(f"  power_lut_template ({pt}) {{")
    a("    variable_1 : input_transition_time;")
    a("    variable_2 : total_output_net_capacitance;")
    a(f"    index_1 ({_row(s1)});")
    a(f"    index_2 ({_row(c2)});")
    a("  }")
    a(f"  cell ({cell}) {{")
    a(f"    area : {fmt(area)};")
    a("    is_level_shifter : true;")
    a("    level_shifter_type : LH;")
    a("    pg_pin (VDD) {")
    a("      voltage_name : VDD;")
    a("      pg_type : primary_power;")
    a("      std_cell_main_rail : true;")
    a("    }")
    a("    pg_pin (VDDL) {")
    a("      voltage_name : VDDL;")
    a("      pg_type : primary_power;")
    a("    }")
    a("    pg_pin (VSS) {")
    a("      voltage_name : VSS;")
    a("      pg_type : primary_ground;")
    a("    }")
    for pg in ("VDD", "VDDL"):
        for when in ("!A", "A"):
            a("    leakage_power () {")
            a(f'      when : "{when}";')
            a(f"      value : {fmt(data['leakage_nw'][pg][when])};")
            a(f"      related_pg_pin : {pg};")
            a("    }")
    a("    pin (A) {")
    a("      direction : input;")
    a("      related_power_pin : VDDL;")
    a("      related_ground_pin : VSS;")
    a("      level_shifter_data_pin : true;")
    a("      input_signal_level : VDDL;")
    a(f"      input_voltage_range ({fmt(float(vr[0]))}, {fmt(float(vr[1]))});")
    a(f"      capacitance : {fmt(lim['capacitance'])};")
    a(f"      rise_capacitance : {fmt(cap['rise'])};")
    a(f"      fall_capacitance : {fmt(cap['fall'])};")
    a(f"      max_transition : {fmt(lim['max_transition'])};")
    a("    }")
    a("    pin (X) {")
    a("      direction : output;")
    a('      function : "A";')
    a("      related_power_pin : VDD;")
    a("      related_ground_pin : VSS;")
    a("      output_signal_level : VDD;")
    a(f"      output_voltage_range ({fmt(vdd)}, {fmt(vdd)});")
    a(f"      max_capacitance : {fmt(lim['max_capacitance'])};")
    a("      timing () {")
    a('        related_pin : "A";')
    a("        timing_sense : positive_unate;")
    a("        timing_type : combinational;")
    for t in TIMING_TABLES:
        L.extend(_table(t, dt, s1, c2, data[t], "        "))
    a("      }")
    for pg in ("VDD", "VDDL"):
        a("      internal_power () {")
        a('        related_pin : "A";')
        a(f"        related_pg_pin : {pg};")
        L.extend(_table("rise_power", pt, s1, c2, data["energy_fj"][pg]["rise"], "        "))
        L.extend(_table("fall_power", pt, s1, c2, data["energy_fj"][pg]["fall"], "        "))
        a("      }")
    a("    }")
    a("  }")
    a("}")
    return "\n".join(L) + "\n"


# --------------------------------------------------------------------------------------------- reader

@dataclass
class Attr:
    name: str
    value: object          # simple attribute: str; complex attribute: list[str]
    complex: bool
    line: int


@dataclass
class Group:
    kind: str
    args: list[str]
    line: int = 0
    items: list = field(default_factory=list)   # Attr | Group, in file order

    def groups(self, kind: str | None = None) -> list["Group"]:
        return [g for g in self.items if isinstance(g, Group) and (kind is None or g.kind == kind)]

    def attrs(self) -> list[Attr]:
        return [a for a in self.items if isinstance(a, Attr)]

    def attr(self, name: str, default=None):
        for a in self.items:
            if isinstance(a, Attr) and a.name == name:
                return a.value
        return default

    def group(self, kind: str, arg: str | None = None) -> "Group":
        for g in self.groups(kind):
            if arg is None or (g.args and g.args[0] == arg):
                return g
        raise KeyError(f"no group {kind}({arg or ''}) in {self.kind}({', '.join(self.args)})")


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


class LibertySyntaxError(ValueError):
    pass


def _tokens(text: str):
    pos, line = 0, 1
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                return
            raise LibertySyntaxError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        start_line = line + text.count("\n", pos, m.start(m.lastindex))
        line += text.count("\n", pos, m.end())
        pos = m.end()
        if m.group(1) is not None or m.group(3) is not None:
            continue
        if m.group(2) is not None:
            yield ("str", m.group(2)[1:-1].replace("\\\n", ""), start_line)
        elif m.group(4) is not None:
            yield ("p", m.group(4), start_line)
        else:
            yield ("word", m.group(5), start_line)


def parse(text: str) -> Group:
    """Parse Liberty text into a Group tree (the root is the `library` group)."""
    toks = list(_tokens(text))
    i = 0

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else ("eof", "", toks[-1][2] if toks else 0)

    def take(expect=None):
        nonlocal i
        t = peek()
        if expect is not None and t[1] != expect:
            raise LibertySyntaxError(f"line {t[2]}: expected {expect!r}, found {t[1]!r}")
        i += 1
        return t

    def statement(parent: Group):
        name_t = take()
        if name_t[0] != "word":
            raise LibertySyntaxError(f"line {name_t[2]}: expected a name, found {name_t[1]!r}")
        nxt = peek()
        if nxt[1] == ":" and nxt[0] == "p":
            take(":")
            vals = []
            while peek()[1] != ";":
                if peek()[0] == "eof" or peek()[1] in "{}":
                    raise LibertySyntaxError(f"line {name_t[2]}: attribute {name_t[1]} without ';'")
                vals.append(take()[1])
            take(";")
            parent.items.append(Attr(name_t[1], " ".join(vals), False, name_t[2]))
            return
        if nxt[1] == "(":
            take("(")
            args = []
            while peek()[1] != ")":
                t = take()
                if t[0] == "eof":
                    raise LibertySyntaxError(f"line {name_t[2]}: unclosed '('")
                if t[1] != ",":
                    args.append(t[1])
            take(")")
            if peek()[1] == "{":
                take("{")
                g = Group(name_t[1], args, name_t[2])
                while peek()[1] != "}":
                    if peek()[0] == "eof":
                        raise LibertySyntaxError(f"line {name_t[2]}: group {name_t[1]} not closed")
                    statement(g)
                take("}")
                parent.items.append(g)
                return
            take(";")
            parent.items.append(Attr(name_t[1], args, True, name_t[2]))
            return
        raise LibertySyntaxError(f"line {name_t[2]}: unexpected {nxt[1]!r} after {name_t[1]!r}")

    root = Group("<file>", [])
    while peek()[0] != "eof":
        statement(root)
    libs = root.groups("library")
    if len(libs) != 1:
        raise LibertySyntaxError(f"expected one library group, found {len(libs)}")
    return libs[0]


def read(path: str | Path) -> Group:
    return parse(Path(path).read_text())


def numbers(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values rows) of a table group (indices as written in the group)."""
    i1 = numbers(g.attr("index_1")[0])
    i2 = numbers(g.attr("index_2")[0])
    rows = [numbers(r) for r in g.attr("values")]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertySyntaxError(f"table {g.kind} at line {g.line}: {len(rows)} rows for {len(i1)}x{len(i2)}")
    return i1, i2, rows


def find_cell(lib: Group, cell: str | None = None) -> Group:
    cells = lib.groups("cell")
    if cell is None:
        if len(cells) != 1:
            raise KeyError("library holds more than one cell: name it")
        return cells[0]
    return lib.group("cell", cell)


def arc_tables(lib: Group, cell: str | None = None, out_pin: str = "X", in_pin: str = "A") -> dict:
    """{table kind: (index_1, index_2, rows)} of the timing arc in_pin -> out_pin."""
    c = find_cell(lib, cell)
    pin = c.group("pin", out_pin)
    for t in pin.groups("timing"):
        if t.attr("related_pin") == in_pin:
            return {k: table(t.group(k)) for k in TIMING_TABLES}
    raise KeyError(f"no timing arc {in_pin}->{out_pin}")


def internal_power_tables(lib: Group, cell: str | None = None, out_pin: str = "X") -> dict:
    """{pg pin: {"rise": table, "fall": table}} of the output pin's internal_power groups."""
    c = find_cell(lib, cell)
    res = {}
    for ip in c.group("pin", out_pin).groups("internal_power"):
        res[ip.attr("related_pg_pin")] = {"rise": table(ip.group("rise_power")), "fall": table(ip.group("fall_power"))}
    return res


def leakage(lib: Group, cell: str | None = None) -> dict:
    """{pg pin: {when: nW}}."""
    c = find_cell(lib, cell)
    res: dict = {}
    for g in c.groups("leakage_power"):
        res.setdefault(g.attr("related_pg_pin"), {})[g.attr("when")] = float(g.attr("value"))
    return res


def lookup(i1, i2, rows, x1: float, x2: float) -> float:
    """Value at a table point (exact index values only; used for documented points)."""
    for a, v1 in enumerate(i1):
        if math.isclose(v1, x1, rel_tol=1e-9):
            for b, v2 in enumerate(i2):
                if math.isclose(v2, x2, rel_tol=1e-9):
                    return rows[a][b]
    raise KeyError(f"({x1}, {x2}) is not a table point of {i1} x {i2}")


def main(argv=None) -> int:
    """Write the Liberty file from a characterisation result (char.json of kuls.char.liberty_char)."""
    import argparse
    import json
    import sys

    ap = argparse.ArgumentParser(description="Liberty file from a char.json")
    ap.add_argument("--json", type=Path, required=True, help="build/<cell>/char/<corner>/char.json")
    ap.add_argument("--out-dir", type=Path, required=True, help="folder; the file is named <library name>.lib")
    a = ap.parse_args(argv)
    data = json.loads(a.json.read_text())
    name = library_name(data["cell"], data["corner"], data["vdd"], data["vddl"], data["temp"])
    a.out_dir.mkdir(parents=True, exist_ok=True)
    out = a.out_dir / f"{name}.lib"
    out.write_text(write_liberty(data))
    print(f"wrote {out}", file=sys.stdout)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
