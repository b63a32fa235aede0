"""The one pending list (docs/pending.yaml): figures the library does not meet yet.

CI prints it on every run; `make release` refuses while it holds a row. Each row names the figure, its
target and what was measured, so that nothing else needs to be skipped anywhere.
"""
from __future__ import annotations

import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
PENDING = ROOT / "docs" / "pending.yaml"
FIELDS = ("id", "figure", "target", "measured", "issue")


class PendingError(ValueError):
    pass


def load(path: Path = PENDING) -> list[dict]:
    rows = yaml.safe_load(path.read_text()) or []
    if not isinstance(rows, list):
        raise PendingError(f"{path}: expected a list of rows")
    ids = set()
    for i, row in enumerate(rows):
        missing = [f for f in FIELDS if not row.get(f)]
        if missing:
            raise PendingError(f"{path}: row {i} lacks {', '.join(missing)}")
        if row["id"] in ids:
            raise PendingError(f"{path}: id {row['id']} appears twice")
        ids.add(row["id"])
    return rows


def render(rows: list[dict]) -> str:
    if not rows:
        return "PENDING: none"
    out = [f"PENDING: {len(rows)} figure(s) not yet met (no release while this list holds a row)"]
    for r in rows:
        out.append(f"  - {r['id']}: {r['figure']}; target {r['target']}; measured {r['measured']} (issue {r['issue']})")
    return "\n".join(out)


def main(argv: list[str]) -> int:
    rows = load()
    print(render(rows))
    if argv[1:2] == ["--release"] and rows:
        print("release refused: the pending list is not empty", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
