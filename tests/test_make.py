"""The Makefile's dependency graph (issue 7): the build targets are files with their true prerequisites.

The graph's tests run make on a scratch copy of the repository's tracked files in make's dry modes only, never a
tool: `make -t library` stands for a full build (it touches every file the build would make, in dependency order),
`make -q FILE` says whether FILE is out of date, `make -n` prints the plan. The writers' tests (below, "what each
view's writer reads") run each library file's own recipe on this checkout's built library under strace, its
output redirected into a scratch folder, and hold what it read to what make says the file is made from.
- after a full build `make -q library` is up to date and `make -n library` plans nothing;
- a cell's stick diagram touched: exactly that cell's GDS and what is made from it are out of date (and the cells
  that load its sticks), never its netlists nor another cell's views;
- a cell's Hdl21 source touched: its netlists are out of date (and those of the cells that load it);
- a generator package touched: its stage of every cell, not the stages before it;
- the sign-off targets CI runs stay phony: they run every time.
"""
from __future__ import annotations

import functools
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
X1, X2, WLS = "kuls_tscwls_x1", "kuls_tscwls_x2", "kuls_wls_x1"
TAP, FILL1, FILL2 = "kuls_tap", "kuls_fill_x1", "kuls_fill_x2"
ROW = (TAP, FILL1, FILL2)
CORNERS = ("mos_tt", "mos_ss")
LIB_CORNER = "typ_1p20V_0p40V_27C"


def views(cell: str) -> dict[str, list[str]]:
    """Every file `make library` makes for one cell, by stage (written out here, not read from the Makefile); a row
    cell has no extraction and no bench."""
    if cell in ROW:
        v = shifter_views(cell)
        v["pex"], v["bench"] = [], []
        return v
    return shifter_views(cell)


def shifter_views(cell: str) -> dict[str, list[str]]:
    return {
        "netlists": [f"cells/{cell}/{cell}.cdl", f"cells/{cell}/{cell}.spice"],
        "gds": [f"build/{cell}/{cell}.gds", f"build/{cell}/{cell}_layout.json"],
        "lef": [f"cells/{cell}/{cell}.lef"],
        "pinaccess": [f"build/results/pinaccess_{cell}.json"],
        "pex": [f"build/{cell}/pex/{cell}.pex.spice"],
        "bench": [f"{d}/bench_{cell}_{k}.json" for d in ("build/results", "reports/results") for k in CORNERS],
        "char": [f"build/{cell}/char/typ/char.json", f"build/{cell}/char/typ/{cell}_{LIB_CORNER}.lib"],
        "liberty": [f"cells/{cell}/{cell}_{LIB_CORNER}.lib"],
        "verilog": [f"cells/{cell}/{cell}.v"],
        "datasheet": [f"cells/{cell}/datasheet.md"],
        "report": [f"reports/{cell}.md"],
    }


def files(cell: str, *stages: str) -> set[str]:
    v = views(cell)
    return {f for s in (stages or v) for f in v[s]}


# what a change to the layout source reaches: everything but the netlists
FROM_GDS = ("gds", "lef", "pinaccess", "pex", "bench", "char", "liberty", "verilog", "datasheet", "report")
# what a change to the characteriser reaches
FROM_CHAR = ("char", "liberty", "verilog", "datasheet")


def make(repo: Path, *args: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    return subprocess.run(["make", "--no-print-directory", *args], cwd=repo, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=120)


def printed(repo: Path, var: str) -> str:
    r = make(repo, "-s", f"print-{var}")
    assert r.returncode == 0, r.stderr
    return r.stdout.strip()


def tracked() -> list[str]:
    r = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        pytest.skip(f"not a git checkout: {r.stderr.strip()}")
    return [p for p in r.stdout.split("\0") if p]


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    """The tracked files in a scratch folder, then `make -t library`: the state after a full build."""
    from kuls.flow.cases import built_copy
    tracked()           # skips outside a git checkout
    return built_copy(tmp_path_factory.mktemp("make") / "repo")


@pytest.fixture
def repo(built, tmp_path) -> Path:
    dst = tmp_path / "repo"
    shutil.copytree(built, dst, symlinks=True)     # copy2: the mtimes of the built state are kept
    return dst


def touch(repo: Path, rel: str) -> None:
    """Make `rel` newer than every file of the copy (with a time that has already passed)."""
    newest = max(p.stat().st_mtime_ns for p in repo.rglob("*") if p.is_file())
    t = time.time_ns()
    assert t > newest
    os.utime(repo / rel, ns=(t, t))


def out_of_date(repo: Path, cells=(X1, X2, WLS)) -> set[str]:
    """Every library file of `cells` that `make -q` says would be remade (two makes at a time: shared cores)."""
    todo = sorted(f for cell in cells for f in files(cell))
    with ThreadPoolExecutor(max_workers=2) as ex:
        runs = dict(zip(todo, ex.map(lambda f: make(repo, "-q", f), todo)))
    for f, r in runs.items():
        assert r.returncode in (0, 1), f"make -q {f}: {r.stderr}"
    return {f for f, r in runs.items() if r.returncode == 1}


# ---------------------------------------------------------------------------------------------- the graph

def test_library_makes_every_view_of_every_cell(built):
    cells = printed(built, "CELLS").split()
    assert set(cells) >= {X1, X2, WLS, *ROW}
    listed = set(printed(built, "LIBRARY_FILES").split())
    for cell in cells:
        assert files(cell) <= listed, (cell, files(cell) - listed)
    # a row cell has no extraction and no bench: the shifter-only steps make nothing of it
    for cell in ROW:
        assert not set(shifter_views(cell)["pex"] + shifter_views(cell)["bench"]) & listed, cell


def test_cells_split_into_shifters_and_row_cells(built):
    assert printed(built, "ROW_CELLS").split() == list(ROW)
    assert printed(built, "SHIFTERS").split() == [X1, X2, WLS]
    assert printed(built, "DRIVE_CELLS").split() == [X2]
    r = make(built, "-s", "print-SHIFTERS", f"CELLS={X1} {TAP}")
    assert r.stdout.split() == [X1]


def test_liberty_name_is_the_characterisers(built):
    """The Liberty file names of the Makefile are the ones kuls.char.liberty_char / kuls.views.liberty write."""
    from kuls.signoff.viewcheck import committed_paths
    assert printed(built, "LIB_CORNER") == LIB_CORNER
    for cell in (X1, X2, WLS):
        assert committed_paths(cell)["lib"].relative_to(ROOT).as_posix() in files(cell, "liberty")


def test_full_build_is_up_to_date(built):
    """(a) a second `make library` after a full build does no work."""
    r = make(built, "-q", "library")
    assert r.returncode == 0, make(built, "-n", "library").stdout
    r = make(built, "-n", "library")
    assert r.returncode == 0 and "Nothing to be done for 'library'" in r.stdout, r.stdout + r.stderr
    assert out_of_date(built) == set()


def test_missing_view_is_made_and_nothing_else(repo):
    (repo / f"cells/{WLS}/{WLS}.v").unlink()
    assert out_of_date(repo) == {f"cells/{WLS}/{WLS}.v"}
    plan = make(repo, "-n", "library").stdout.strip().splitlines()
    assert plan == [f"build/venv/bin/python -m kuls.views.verilog --lib cells/{WLS}/{WLS}_{LIB_CORNER}.lib "
                    f"--out cells/{WLS}/{WLS}.v"], plan


def test_row_cell_sticks_touched_rebuild_its_views_from_the_gds(repo):
    """A row cell's stick: its GDS, LEF, pin access, characterisation, views and report; no extraction."""
    touch(repo, f"cells/{TAP}/sticks.py")
    assert out_of_date(repo, (X1, X2, WLS) + ROW) == files(TAP, *FROM_GDS)
    plan = make(repo, "-n", "library").stdout.strip().splitlines()
    assert plan and all(TAP in line for line in plan), plan
    assert plan[0] == f"build/venv/bin/python -m kuls.layout.gen --cell {TAP} --out build/{TAP}/{TAP}.gds"
    assert not [line for line in plan if "kuls.signoff.pex" in line or "kuls.char.bench" in line]


def test_sticks_touched_rebuild_that_cell_from_its_gds(repo):
    """(b) cells/kuls_wls_x1/sticks.py: kuls_wls_x1's GDS and what is made from it, nothing of the other cells."""
    touch(repo, f"cells/{WLS}/sticks.py")
    assert out_of_date(repo) == files(WLS, *FROM_GDS)
    plan = make(repo, "-n", "library").stdout.strip().splitlines()
    assert plan and all(WLS in line for line in plan), plan
    assert plan[0] == f"build/venv/bin/python -m kuls.layout.gen --cell {WLS} --out build/{WLS}/{WLS}.gds"
    assert not [line for line in plan if "kuls.circuits.export" in line]


def test_sticks_loaded_by_another_cell_rebuild_both(repo):
    """kuls_tscwls_x2's sticks.py loads kuls_tscwls_x1's: touching x1's rebuilds both layouts, not kuls_wls_x1's."""
    touch(repo, f"cells/{X1}/sticks.py")
    assert out_of_date(repo) == files(X1, *FROM_GDS) | files(X2, *FROM_GDS)


def test_hdl_source_touched_rebuilds_its_netlists(repo):
    """(c) cells/kuls_wls_x1/kuls_wls_x1.py: its CDL and SPICE (and, through the CDL, its layout), nothing else."""
    touch(repo, f"cells/{WLS}/{WLS}.py")
    assert files(WLS, "netlists") <= out_of_date(repo, [WLS])
    assert out_of_date(repo) == files(WLS)
    plan = make(repo, "-n", "netlists").stdout.strip().splitlines()
    assert plan == [f"build/venv-hdl21/bin/python -m kuls.circuits.export {WLS} --outdir cells/{WLS}"], plan


def test_hdl_source_loaded_by_another_cell_rebuilds_both(repo):
    """kuls_tscwls_x2's source loads kuls_tscwls_x1's sizes."""
    touch(repo, f"cells/{X1}/{X1}.py")
    stale = out_of_date(repo)
    assert files(X1, "netlists") | files(X2, "netlists") <= stale
    assert stale == files(X1) | files(X2)


@pytest.mark.parametrize("src,stages", [
    ("kuls/layout/gen.py", FROM_GDS),
    ("kuls/rules/__init__.py", FROM_GDS),
    ("kuls/circuits/pieces.py", ()),              # every view: the netlists, and all that is made from them
    ("requirements/hdl21.txt", ()),
    ("kuls/signoff/pex.py", ("pex", "bench", "char", "liberty", "verilog", "datasheet", "report")),
    ("kuls/char/liberty_char.py", FROM_CHAR + ("report",)),   # the report imports it (is_row_cell, row_char)
    ("kuls/views/verilog.py", ("verilog",)),
    # the LEF writer takes the MACRO CLASS from the cell's family: the LEF and all made from it
    ("docs/catalogue.yaml", ("lef", "pinaccess", "char", "liberty", "verilog", "datasheet", "report")),
    ("kuls/flow/catalogue.py", ("lef", "pinaccess", "char", "liberty", "verilog", "datasheet", "report")),
    ("kuls/flow/report.py", ("report",)),
])
def test_generator_touched_rebuilds_its_stage_of_every_cell(repo, src, stages):
    touch(repo, src)
    assert out_of_date(repo) == set().union(*(files(c, *stages) for c in (X1, X2, WLS)))


def test_committed_vmin_record_is_an_input_of_the_liberty(repo):
    touch(repo, f"reports/results/vmin_{X1}.json")
    assert out_of_date(repo) == files(X1, *FROM_CHAR, "report")


# ------------------------------------------------------------------------ what a report or datasheet reads
def _target_files() -> list[tuple[str, str]]:
    from kuls.flow import targets
    return sorted({(t["cell"], t["file"].format(cell=t["cell"])) for t in targets.load(ROOT)})


@pytest.mark.parametrize("cell,rel", _target_files())
def test_every_result_a_report_prints_makes_it_out_of_date(repo, cell, rel):
    """Every result file docs/targets.yaml names for a cell is printed in that cell's report (its figures table):
    that file newer makes the report out of date (compare.json, the drive record, ... as much as the bench)."""
    if not (repo / rel).is_file():
        pytest.fail(f"{rel}: a target's result file is not committed")
    touch(repo, rel)
    assert f"reports/{cell}.md" in out_of_date(repo, [cell]), rel


# ------------------------------------------------------------------------------- what each view's writer reads
# Every library file's own recipe, as make would run it (`make -n -B FILE -o <each prerequisite>`), is run here on
# this checkout's built library with its output redirected into a scratch folder, under strace (the recipe and
# every process it starts: ngspice, KLayout, Magic): each project or kit file it opened for reading must be among
# FILE's prerequisites, direct or through the files they are made from. So a change to any file a writer reads
# makes the view out of date. The recipes that run for minutes (LONG: the extraction, the benches, a shifter's
# characterisation, OpenROAD's pin-access sweep) are held to what their modules import instead, and README.md
# ("Incremental builds") says so.
LONG = {"kuls.signoff.pex": "the klayout-pex extraction", "kuls.char.bench": "the transient benches",
        "kuls.char.liberty_char": "a shifter's characterisation", "kuls.signoff.pinaccess": "OpenROAD's pin access"}
OUT_OPTS = ("--out", "--out-dir", "--outdir")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()


@functools.lru_cache(maxsize=None)
def database() -> dict[str, frozenset]:
    """make's file database in this checkout: {target: its prerequisites, normal and order-only}."""
    r = make(ROOT, "-p", "-q", "library")
    db = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^([^\s#$.][^:=]*?):(?![=:])\s*(.*)$", line)
        if m and " " not in m.group(1):
            db[m.group(1)] = frozenset(m.group(2).replace("|", " ").split())
    assert db, r.stderr
    return db


def made_from(target: str) -> set[str]:
    """Every file `target` is made from: its prerequisites and theirs, all the way down."""
    db, seen, todo = database(), set(), [target]
    while todo:
        for p in db.get(todo.pop(), ()):
            if p not in seen:
                seen.add(p)
                todo.append(p)
    return seen


def recipe(target: str) -> list[str]:
    """The command make runs to make `target` (its prerequisites taken as made)."""
    olds = [a for p in sorted(database()[target]) for a in ("-o", p)]
    r = make(ROOT, "-n", "-B", target, *olds)
    lines = [ln for ln in r.stdout.splitlines() if ln.strip()]
    assert r.returncode == 0 and len(lines) == 1, (target, r.stdout, r.stderr)
    return shlex.split(lines[0])


def redirected(argv: list[str], target: str, scratch: Path) -> list[str]:
    """The recipe with its output option (OUT_OPTS) pointed into `scratch`, keeping the file's name."""
    opt = [i for i, a in enumerate(argv) if a in OUT_OPTS]
    assert len(opt) == 1, f"{target}: the recipe {argv} names its output by none or several of {OUT_OPTS}"
    i = opt[0] + 1
    out = argv[i]
    if out == target:
        new = scratch / Path(target).name
    else:
        assert target.startswith(out.rstrip("/") + "/"), f"{target}: the recipe writes {out}"
        new = scratch / "out"
        new.mkdir()
    return argv[:i] + [str(new)] + argv[i + 1:]


_OPEN = re.compile(r'open(?:at)?\((?:[^,"]+, )?"[^"]*", ([A-Z_|]+)[^)]*\) = \d+<(.+)>$')


def traced(argv: list[str], scratch: Path) -> set[str]:
    """Run argv under strace (every process); the files it opened for reading and did not write: project files
    relative to the root (not the tool environments, bytecode or scratch), the kit's absolute."""
    log = scratch / "strace.log"
    r = subprocess.run(["strace", "-f", "-qq", "-y", "-e", "trace=open,openat", "-o", str(log), *argv], cwd=ROOT,
                       capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"),
                       stdin=subprocess.DEVNULL, timeout=600)
    assert r.returncode == 0, f"{argv}: exit {r.returncode}\n{r.stdout[-2000:]}{r.stderr[-2000:]}"
    read, written = set(), set()
    for line in log.read_text(errors="replace").splitlines():
        m = _OPEN.search(line)
        if not m or "O_DIRECTORY" in m.group(1):
            continue
        p = Path(m.group(2))
        (written if re.search(r"O_WRONLY|O_RDWR|O_CREAT", m.group(1)) else read).add(p)
    out = set()
    for p in read - written:
        p = p.resolve()
        if p.suffix == ".pyc" and p.parent.name == "__pycache__":
            # a module imported from its cached bytecode: Python read it in place of the source
            p = p.parent.parent / f"{p.name.split('.')[0]}.py"
        if not p.is_file() or p.suffix == ".pyc" or p.is_relative_to(scratch.resolve()):
            continue
        if p.is_relative_to(ROOT):
            rel = p.relative_to(ROOT).as_posix()
            if not re.match(r"build/(venv|setup)|\.git/", rel):
                out.add(rel)
        elif p.is_relative_to(KIT):
            out.add(str(p))
    return out


def _audited() -> list[tuple[str, str]]:
    """(cell, stage) of every library file whose recipe is run here: one file of each stage (a stage's files
    share one recipe), every stage but the LONG ones."""
    long_stages = {"pinaccess", "pex", "bench"}
    return [(c, s) for c in (X1, X2, WLS, *ROW) for s, fs in views(c).items()
            if fs and s not in long_stages and not (s == "char" and c not in ROW)]


def stand_in(cell: str, made: str, scratch: Path) -> Path:
    """A characterisation (char.json) for a recipe whose input this checkout has not made (CI checks the
    committed Liberty and never characterises into the library's place): a row cell's made here by its own
    (short) recipe, a shifter's the shared synthetic one under the cell's name (helpers.synthetic_char)."""
    from helpers import synthetic_char
    assert made == views(cell)["char"][0], f"{made} is missing and has no stand-in"
    out = scratch / "stand_in"
    out.mkdir()
    if cell in ROW:                        # its recipe, run as the audit runs one (output under out/out)
        traced(redirected(recipe(made), made, out), out)
        return out / "out" / Path(made).name
    (out / "char.json").write_text(json.dumps(dict(synthetic_char(), cell=cell)))
    return out / "char.json"


@pytest.mark.parametrize("cell,stage", _audited())
def test_every_file_a_writer_reads_is_a_prerequisite(tmp_path, cell, stage):
    """The stage's recipe run under strace on the built library: each project or kit file it read is a
    prerequisite of the file it writes (directly or through what that is made from). An input the checkout has
    not made (the characterisation, in CI) is given a stand-in (stand_in)."""
    target = views(cell)[stage][0]
    argv = recipe(target)
    assert not {a for a in argv if a in LONG}, argv
    stood = {a: str(stand_in(cell, a, tmp_path)) for a in argv if a in database()[target] and not (ROOT / a).exists()}
    read = traced(redirected([stood.get(a, a) for a in argv], target, tmp_path), tmp_path)
    # the writer ran and read its cell (its own files, or the stand-in given for one)
    log = (tmp_path / "strace.log").read_text(errors="replace")
    assert {f for f in read if f.startswith((f"cells/{cell}/", f"build/{cell}/"))} or \
        (stood and all(f'<{Path(p).resolve()}>' in log for p in stood.values())), (target, sorted(read))
    missing = sorted(read - made_from(target))
    assert not missing, f"{target} reads {missing}, which make does not list among what it is made from"


def test_the_recipes_not_run_are_the_long_ones():
    """Every library file left out of the run above has a LONG recipe, and each LONG module's imports (the code
    it reads, as far as importing it shows) are prerequisites of its files."""
    audited = {views(c)[s][0] for c, s in _audited()}
    left = {}
    for c in (X1, X2, WLS, *ROW):
        for s, fs in views(c).items():
            if fs and fs[0] not in audited:
                mods = [a for a in recipe(fs[0]) if a in LONG]
                assert mods, f"{fs[0]} is not audited, yet its recipe is not a LONG one"
                left.setdefault(mods[0], []).append(fs[0])
    assert set(left) == set(LONG), left
    for mod, targets in sorted(left.items()):
        with tempfile.TemporaryDirectory() as tmp:
            read = traced([str(ROOT / "build/venv/bin/python"), "-c", f"import {mod}"], Path(tmp))
        assert f"{mod.replace('.', '/')}.py" in read
        for t in targets:
            missing = sorted(read - made_from(t))
            assert not missing, f"{t}: its writer {mod} imports {missing}, which make does not list"


# ---------------------------------------------------------------------------------------------- the sign-off

def test_ci_steps_always_run(built):
    """Every make target CI runs exists and is phony: after a full build it would still run."""
    from kuls.flow import ci
    steps = [t for t, _ in ci.STEPS if t != "pytest"]
    assert {"drc", "lvs", "lvs-magic", "pex", "cells", "netlist-check"} <= set(steps)
    for step in steps:
        if step in ("cells", "pex"):      # build targets: a full build leaves nothing to do
            assert make(built, "-q", step).returncode == 0, step
            continue
        r = make(built, "-q", step)
        assert r.returncode == 1, (step, r.returncode, r.stderr)


def test_check_loops_cover_every_cell(built):
    """The sign-off loops run over every cell; those that simulate a shifter's A -> X over the shifters only."""
    loop = "for c in " + printed(built, "CELLS")
    for step in ("drc", "lvs", "lvs-magic", "lefcheck", "viewcheck", "indep", "pinaccess", "xor"):
        r = make(built, "-n", step)
        assert r.returncode == 0, r.stderr
        assert loop in r.stdout.replace(";", ""), (step, r.stdout)
    shifters = "for c in " + printed(built, "SHIFTERS")
    for step in ("bench-check", "mc-ci", "vmin-check", "indep-bench"):
        r = make(built, "-n", step)
        assert r.returncode == 0, r.stderr
        assert shifters in r.stdout.replace(";", "") and not any(c in r.stdout for c in ROW), (step, r.stdout)
    r = make(built, "-n", "pex")
    assert r.returncode == 0 and not any(c in r.stdout for c in ROW), r.stdout


# ---------------------------------------------------------------------------------------------- the environments

@pytest.mark.parametrize("pins,ok", [
    ("pytest=={v}\n", True),
    ("# comment\npytest=={v}\n\n", True),
    ("pytest==0.0.1\n", False),
    ("pytest=={v}\nno-such-package-kuls==1.0\n", False),
])
def test_setup_reinstalls_only_a_missing_pin(built, tmp_path, pins, ok):
    """The check of each environment's stamp: every `name==version` installed (read offline), else install."""
    import pytest as pt
    code = printed(built, "PINS_OK")
    lst = tmp_path / "req.txt"
    lst.write_text(pins.format(v=pt.__version__))
    r = subprocess.run([sys.executable, "-c", code, str(lst)], capture_output=True, text=True)
    assert (r.returncode == 0) is ok, r.stderr


# ---------------------------------------------------------------------------------------------- make benchmark

def test_benchmark_times_every_ci_step_per_cell_or_once():
    from kuls.flow import benchmark, ci
    steps = [t for t, _ in ci.STEPS]
    per_cell = benchmark.per_cell_steps()
    assert per_cell == [s for s in steps if s not in benchmark.LIBRARY_WIDE]     # CI's order
    assert set(benchmark.LIBRARY_WIDE) <= set(steps) and not set(per_cell) & set(benchmark.LIBRARY_WIDE)
    assert {"netlist-check", "cells", "drc", "lvs", "pex", "viewcheck"} <= set(per_cell)


def test_benchmark_plans_against_the_bound():
    """Cells' CI costs summed with the library-wide steps; a cell with a failed step is no basis for planning."""
    from kuls.flow import benchmark
    per_cell = {"a": [{"step": "drc", "ok": True, "seconds": 100.0}, {"step": "lvs", "ok": True, "seconds": 200.0}],
                "b": [{"step": "drc", "ok": True, "seconds": 50.0}, {"step": "lvs", "ok": False, "seconds": 10.0}]}
    wide = [{"step": "pytest", "ok": True, "seconds": 600.0}]
    s = benchmark.summary(per_cell, wide, bound_s=3600.0)
    assert s["per_cell_s"] == {"a": 300.0, "b": 60.0} and s["library_wide_s"] == 600.0
    assert s["projected_s"] == 960.0 and s["complete_cells"] == ["a"] and s["complete_cell_mean_s"] == 300.0
    assert s["more_cells_within_bound"] == 8            # (3600 - 960) // 300
    text = benchmark.table(per_cell, wide, s, "2", None)
    assert "16.0 min of the 60 min bound" in text and "8 more such cell(s)" in text and "10.0*" in text
