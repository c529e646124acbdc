import json
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "current_density.py")
# klayout comes with the EDA tools' Python, which need not be the one running pytest
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"

WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(sys.argv[2])
for (number, datatype), box in json.loads(sys.argv[3]):
    cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""

MET2, VIA2 = (69, 20), (69, 44)
LIMITS = {"met2": 2.8, "via2": 0.48}
SHEETS = {"met2": 0.125}


def write_gds(folder, shapes, cell="wires"):
    subprocess.run([KLAYOUT_PYTHON, "-c", WRITER, os.path.join(folder, f"{cell}.gds"), cell, json.dumps(shapes)],
                   check=True)


def via2_array(left, bottom, columns, rows):
    return [(VIA2, [left + 0.4 * i, bottom + 0.4 * j, left + 0.4 * i + 0.2, bottom + 0.4 * j + 0.2])
            for i in range(columns) for j in range(rows)]


def path(name, layer, window, current, length=None):
    return {"cell": "wires", "path": name, "net": "vdd", "layer": layer, "current_ma": current,
            "window": window, "length_um": length}


def run(folder, paths=None, text=None):
    source = os.path.join(folder, "sized_paths.json")
    if text is None:
        text = json.dumps({"derate_125c": 0.3, "limits_90c": LIMITS, "sheet_ohms": SHEETS, "paths": paths})
    with open(source, "w") as handle:
        handle.write(text)
    return subprocess.run([KLAYOUT_PYTHON, SCRIPT, source], capture_output=True, text=True)


def rows(output):
    return {line.split("  ")[0]: line.split() for line in output.splitlines() if line and not line.startswith("=")}


def test_known_width_cuts_and_drop(tmp_path):
    write_gds(tmp_path, [(MET2, [0, 0, 20, 2.0]), (MET2, [30, 0, 31.5, 20])] + via2_array(40, 0, 3, 2))
    result = run(tmp_path, [path("across", "met2", [10, -1, 10.1, 3], 1.0, length=8),
                            path("upward", "met2", [29, 10, 33, 10.05], 1.0),
                            path("cuts", "via2", [39.5, -0.5, 41.5, 1.0], 0.8)])
    assert result.returncode == 0, result.stderr
    found = rows(result.stdout)
    # 2 um of met2 carries 2 x 2.8 x 0.3 mA; 8 um of it drops 4 squares x 0.125 ohm x 1 mA
    assert found["across"][3:9] == ["1.000", "2.00", "um", "1.680", "60", "0.50"]
    assert found["upward"][3:8] == ["1.000", "1.50", "um", "1.260", "79"]
    assert found["cuts"][3:8] == ["0.800", "6", "cuts", "0.864", "93"]


def test_swapped_window_corners_measure_alike(tmp_path):
    write_gds(tmp_path, [(MET2, [0, 0, 20, 2.0])])
    result = run(tmp_path, [path("forward", "met2", [10, -1, 10.1, 3], 1.0),
                            path("swapped", "met2", [10.1, 3, 10, -1], 1.0)])
    assert result.returncode == 0, result.stderr
    found = rows(result.stdout)
    assert found["forward"][4] == found["swapped"][4] == "2.00"


def test_path_over_its_limit_fails(tmp_path):
    write_gds(tmp_path, [(MET2, [0, 0, 20, 0.5])] + via2_array(40, 0, 2, 1))
    result = run(tmp_path, [path("thin", "met2", [10, -1, 10.1, 2], 1.0),
                            path("few cuts", "via2", [39.5, -0.5, 41.5, 1.0], 0.3)])
    assert result.returncode == 1
    assert "thin: 1.000 mA" in result.stderr and "238%" in result.stderr
    assert "few cuts: 0.300 mA on 2 cuts" in result.stderr


def test_empty_window_fails(tmp_path):
    write_gds(tmp_path, [(MET2, [0, 0, 20, 2.0])])
    result = run(tmp_path, [path("elsewhere", "met2", [50, -1, 50.1, 3], 1.0)])
    assert result.returncode == 2
    assert "holds no met2" in result.stderr


def test_missing_or_garbled_input_fails(tmp_path):
    write_gds(tmp_path, [(MET2, [0, 0, 20, 2.0])])
    missing = subprocess.run([KLAYOUT_PYTHON, SCRIPT, str(tmp_path / "absent.json")], capture_output=True, text=True)
    assert missing.returncode == 2 and "absent.json" in missing.stderr
    garbled = run(tmp_path, text='{"derate_125c": 0.3, "paths": [')
    assert garbled.returncode == 2 and "not JSON" in garbled.stderr
    no_paths = run(tmp_path, text=json.dumps({"derate_125c": 0.3, "limits_90c": LIMITS, "sheet_ohms": SHEETS}))
    assert no_paths.returncode == 2 and "no paths" in no_paths.stderr
    bad_current = run(tmp_path, [path("across", "met2", [10, -1, 10.1, 3], "1 mA")])
    assert bad_current.returncode == 2 and "current_ma" in bad_current.stderr
    no_cell = run(tmp_path, [dict(path("across", "met2", [10, -1, 10.1, 3], 1.0), cell="other")])
    assert no_cell.returncode == 2 and "other.gds" in no_cell.stderr
