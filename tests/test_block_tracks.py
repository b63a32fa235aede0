"""The block routes on the technology LEF's track grid, the grid our pin access points are counted on."""
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TRACKS = ROOT / "block/lsbus4/make_tracks.tcl"


def tech_pitches() -> dict:
    out = {}
    for m in re.finditer(r"^LAYER (Metal\d)\s*$(.*?)^END \1", TECH_LEF.read_text(), re.S | re.M):
        d = re.search(r"DIRECTION\s+(\w+)", m.group(2)).group(1)
        p = float(re.search(r"PITCH\s+([\d.]+)", m.group(2)).group(1))
        out[m.group(1)] = (d, p)
    return out


def block_tracks(text: str) -> dict:
    out = {}
    for m in re.finditer(r"^make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)\s+-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)",
                         text, re.M):
        out[m.group(1)] = tuple(float(v) for v in m.group(2, 3, 4, 5))
    return out


def mismatches(tracks: dict, tech: dict) -> list[str]:
    bad = []
    for layer, (direction, pitch) in tech.items():
        if layer not in tracks:
            bad.append(f"{layer}: no tracks")
            continue
        xo, xp, yo, yp = tracks[layer]
        got = yp if direction == "HORIZONTAL" else xp
        off = yo if direction == "HORIZONTAL" else xo
        if abs(got - pitch) > 1e-9 or off != 0.0:
            bad.append(f"{layer}: {direction} tracks pitch {got} offset {off}, tech LEF pitch {pitch}")
    return bad


def test_block_tracks_follow_the_tech_lef():
    tech = tech_pitches()
    assert set(tech) >= {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"}
    assert mismatches(block_tracks(TRACKS.read_text()), tech) == []


def test_swapped_platform_style_pitches_are_caught():
    swapped = TRACKS.read_text().replace("-y_pitch 0.42", "-y_pitch 0.48X").replace("-x_pitch 0.48", "-x_pitch 0.42")
    swapped = swapped.replace("0.48X", "0.48")
    bad = mismatches(block_tracks(swapped), tech_pitches())
    assert any(b.startswith("Metal1") for b in bad) and any(b.startswith("Metal2") for b in bad)


def test_config_uses_these_tracks():
    assert re.search(r"^export MAKE_TRACKS\s*=.*make_tracks\.tcl", (ROOT / "block/lsbus4/config.mk").read_text(), re.M)
