"""Small helpers shared by the tests."""
import ast
from pathlib import Path


def imported_modules(path: Path) -> set:
    """Every module a Python file imports (relative imports keep their leading dots)."""
    mods = set()
    for node in ast.walk(ast.parse(Path(path).read_text())):
        if isinstance(node, ast.Import):
            mods.update(a.name for a in node.names)
        elif isinstance(node, ast.ImportFrom):
            mods.add(("." * node.level) + (node.module or ""))
    return mods
