"""Tests of layout/pins.py on small GDS cells drawn here."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "pins.py"
PIN = re.compile(r"set pin\((\w+),(\w+)\) \{(m\d) (\S+) (\S+) (\S+) (\S+)\}")

METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)


def draw(path, shapes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for text, layer, x, y in labels:
        cell.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))


def run(path, *ports):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "block", *ports],
                          capture_output=True, text=True, timeout=60)


def pins(output):
    found = {}
    for line in output.splitlines():
        match = PIN.fullmatch(line)
        if match:
            found[match[2]] = (match[3], *map(float, match.groups()[3:]))
    return found


# a Metal3 track under a label, with another net's Metal4 crossing it at the label
TRACK = (METAL3, (0.0, 4.9, 10.0, 5.1))
CROSSING = (METAL4, (1.9, 0.0, 2.1, 10.0))


def test_clear_label_rises_where_it_is(tmp_path):
    path = tmp_path / "clear.gds"
    draw(path, [TRACK], [("out", METAL3, 2.0, 5.0)])
    result = run(path, "out")
    assert result.returncode == 0, result.stderr
    assert "set bbox(block) {0.000 4.900 10.000 5.100}" in result.stdout
    assert pins(result.stdout)["out"] == ("m3", 2.0, 5.0, 2.0, 5.0)


def test_rise_point_moves_along_the_track_clear_of_other_metal(tmp_path):
    path = tmp_path / "crossed.gds"
    draw(path, [TRACK, CROSSING], [("out", METAL3, 2.0, 5.0)])
    result = run(path, "out")
    assert result.returncode == 0, result.stderr
    layer, x, y, rise_x, rise_y = pins(result.stdout)["out"]
    assert (layer, x, y, rise_y) == ("m3", 2.0, 5.0, 5.0)
    # the 0.4 um pad keeps 0.25 um from the crossing line
    assert abs(rise_x - 2.0) >= 0.1 + 0.2 + 0.25 - 1e-9
    assert abs(rise_x - 2.0) <= 0.6 + 1e-9


def test_via_at_the_label_moves_the_rise_point(tmp_path):
    path = tmp_path / "via.gds"
    draw(path, [TRACK, (VIA3, (1.9, 4.9, 2.1, 5.1))], [("out", METAL3, 2.0, 5.0)])
    _, _, _, rise_x, _ = pins(run(path, "out").stdout)["out"]
    assert abs(rise_x - 2.0) > 0.5


def test_missing_label_fails(tmp_path):
    path = tmp_path / "clear.gds"
    draw(path, [TRACK], [("out", METAL3, 2.0, 5.0)])
    result = run(path, "out", "vin")
    assert result.returncode != 0
    assert "no label vin" in result.stderr


def test_covered_track_fails(tmp_path):
    path = tmp_path / "covered.gds"
    draw(path, [TRACK, (METAL4, (0.0, 0.0, 10.0, 10.0))], [("out", METAL3, 2.0, 5.0)])
    result = run(path, "out")
    assert result.returncode != 0
    assert "no clear point" in result.stderr


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "clear.gds"
    draw(path, [TRACK], [("out", METAL3, 2.0, 5.0)])
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "nocell", "out"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no cell nocell" in result.stderr
