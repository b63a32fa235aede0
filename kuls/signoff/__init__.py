"""Sign-off wrappers around the kit's decks and our own checks; each writes build/results/<kind>_<name>.json."""
from __future__ import annotations

import json
from pathlib import Path
from typing import Dict, Optional

REPO = Path(__file__).resolve().parents[2]


def write_result(kind: str, name: str, res: Dict, results: Optional[Path] = None) -> Path:
    """Write one check's result as build/results/<kind>_<name>.json (or under `results`)."""
    results = results or (REPO / "build" / "results")
    results.mkdir(parents=True, exist_ok=True)
    out = results / f"{kind}_{name}.json"
    out.write_text(json.dumps(dict(res, name=name), indent=2) + "\n")
    return out
