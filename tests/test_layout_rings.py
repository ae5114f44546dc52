import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "check_ties.py"

# an npn13G2-sized substrate ring in um: Activ 0.5 um wide, pSD 0.2 um over it on both sides,
# with an N+ Activ strip inside
OUTER = (-3.15, -3.13, 19.8, 3.58)
BAND = 0.5


def write_ring(path, contacts):
    """Writes a GDS whose cell is named as the file; contacts is None, "all" or "one side"."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)
    x1, y1, x2, y2 = OUTER
    ring = db.DPolygon(db.DBox(x1, y1, x2, y2))
    ring.insert_hole(db.DBox(x1 + BAND, y1 + BAND, x2 - BAND, y2 - BAND))
    cell.shapes(layout.layer(1, 0)).insert(ring)
    implant = db.DPolygon(db.DBox(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))
    implant.insert_hole(db.DBox(x1 + BAND + 0.2, y1 + BAND + 0.2, x2 - BAND - 0.2, y2 - BAND - 0.2))
    cell.shapes(layout.layer(14, 0)).insert(implant)
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(-0.9, 0.98, 17.5, 1.28))
    if contacts:
        cx1, cy1, cx2, cy2 = x1 + BAND / 2, y1 + BAND / 2, x2 - BAND / 2, y2 - BAND / 2
        centres = [(cx1 + 0.4 * i, cy1) for i in range(int((cx2 - cx1) / 0.4) + 1)]
        if contacts == "all":
            centres += [(cx1 + 0.4 * i, cy2) for i in range(int((cx2 - cx1) / 0.4) + 1)]
            centres += [(x, cy1 + 0.4 * i) for x in (cx1, cx2) for i in range(int((cy2 - cy1) / 0.4) + 1)]
        for x, y in centres:
            cell.shapes(layout.layer(6, 0)).insert(db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
        cell.shapes(layout.layer(8, 0)).insert(ring)
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(CHECK), *map(str, paths)], capture_output=True, text=True)


def test_bare_ring_fails(tmp_path):
    result = run(write_ring(tmp_path / "bare_leaf.gds", None))
    assert result.returncode == 1
    assert "bare_leaf: p+ ring at (-3.150, -3.130; 19.800, 3.580) um" in result.stderr
    assert "has no contact" in result.stderr


def test_contacted_ring_passes(tmp_path):
    result = run(write_ring(tmp_path / "good_leaf.gds", "all"))
    assert result.returncode == 0, result.stderr
    assert "good_leaf: 1 p+ regions, 1 contacted" in result.stdout


def test_ring_contacted_on_one_side_fails(tmp_path):
    result = run(write_ring(tmp_path / "half_leaf.gds", "one side"))
    assert result.returncode == 1
    assert "half_leaf: p+ ring" in result.stderr and "from a contact" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(write_ring(tmp_path / "good_leaf.gds", "all"), tmp_path / "lna_none.gds")
    assert result.returncode == 1
    assert "lna_none: no GDS" in result.stderr
