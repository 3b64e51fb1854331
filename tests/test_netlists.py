import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["trim_switch", "preamp", "preamp_bulk_tied", "latch", "trim_dac", "slice_output", "ladder", "bias",
         "clock_driver", "level_up"]


def devices(path, cell):
    text = path.read_text().replace("\n+", " ")
    found, inside = {}, False
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith(".subckt "):
            inside = line.split()[1] == cell
        if not inside or not line or line[0] in "*." or line.startswith("**"):
            continue
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        values.pop("m", None) if values.get("m") == "1" else None
        found[words[0].upper()] = (nodes, values)
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_netlist_matches_its_device_list(cell):
    built = ROOT / "build/spice" / f"{cell}.spice"
    if not built.is_file():
        pytest.fail(f"{built} is missing: run make netlists")
    assert devices(built, cell) == devices(ROOT / "xschem/netlists" / f"{cell}.spice", cell)


def test_committed_views_equal_a_fresh_typing_out(tmp_path):
    sources = [str(ROOT / "xschem/netlists" / f"{cell}.spice") for cell in CELLS]
    subprocess.run([sys.executable, str(ROOT / "tools/typeout_xschem.py"), str(tmp_path), *sources], check=True, cwd=ROOT)
    for cell in CELLS:
        for view in ("sch", "sym"):
            assert (tmp_path / f"{cell}.{view}").read_text() == (ROOT / "xschem" / f"{cell}.{view}").read_text(), f"{cell}.{view}"


def test_levels_equal_a_fresh_typing_out(tmp_path):
    copy = tmp_path / "root"
    for folder in ("tools", "spice", "xschem/netlists"):
        (copy / folder).mkdir(parents=True)
    (copy / "tools/typeout_netlists.py").write_text((ROOT / "tools/typeout_netlists.py").read_text())
    subprocess.run([sys.executable, str(copy / "tools/typeout_netlists.py")], check=True)
    for path in ("spice/letra_array.spice", "spice/letra_flash.spice", "xschem/netlists/ladder.spice"):
        assert (copy / path).read_text() == (ROOT / path).read_text(), path
