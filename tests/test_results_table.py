"""tools/results_table.py: the datasheet's table from one sign-off run."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import results_table as rt  # noqa: E402

TOP = '''include = "lim.toml"
[library]
cells = ["int_core", "pga_ota"]
[[bench]]
name = "chain"
deck = "chain.sp"
[[bench]]
name = "blk"
deck = "blk.sp"
[[bench]]
name = "ideal"
deck = "ideal.sp"
[[spec]]
name = "blk_gain"
figure = "blk.gain_db"
min = 60.0
unit = "dB"
about = "block gain"
[[spec]]
name = "ideal_err"
figure = "ideal.err"
max = 1.0
unit = "deg"
about = "ideal loop"
'''
LIM = '''[[spec]]
name = "gain"
figure = "chain.err_pct"
min = -3.0
max = 3.0
unit = "%"
about = "chain gain"
[[spec]]
name = "mc"
figure = "chain.vos"
min = -10.0
max = 10.0
unit = "mV"
samples = 30
statistic = "3sigma"
about = "offset"
'''
# the chain instantiates the top, which holds int_core; the block deck includes the same
# top's definition but instantiates only pga_ota
INC = '''.subckt top a b
xi a b int_core
.ends top
'''
CHAIN = 'chain\n.include inc.sp\nx1 n1 n2\n+ top\n'
BLK = 'blk\n.include inc.sp\nxp n1 n2 pga_ota w=2\n'
IDEAL = 'ideal\nr1 a 0 1k\n'
VALUES = '''row,where,value,unit,netlist
gain,tt,-1.25,%,schematic
gain,ss_cold,-2.5,%,schematic
gain,ff_hot,0.5,%,schematic
mc,"tt, 3sigma of 30 samples",-4.0,mV,schematic
mc,"tt, 3sigma of 30 samples",3.0,mV,schematic
blk_gain,tt,80,dB,schematic
blk_gain,ff_hot,75,dB,schematic
ideal_err,tt,0.01,deg,configured
'''
TABLE = '''| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| chain gain | at least -3, at most 3 | -2.5 | % | ss_cold | -2.5 | 0.5 | met on the schematic |
| offset | at least -10, at most 10 | -4 | mV | tt | -4 | 3 | met on the schematic |
| block gain | at least 60 | 75 | dB | ff_hot | 75 | 80 | met on the schematic |
| ideal loop | at most 1 | 0.01 | deg | tt | 0.01 | 0.01 | met |
'''


@pytest.fixture
def proj(tmp_path, monkeypatch):
    files = {"top.toml": TOP, "lim.toml": LIM, "inc.sp": INC, "chain.sp": CHAIN, "blk.sp": BLK,
             "ideal.sp": IDEAL, "spec/values.csv": VALUES, "spec/table.md": TABLE}
    for name, text in files.items():
        p = tmp_path / name
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def line_of(block, row):
    return [ln for ln in block.splitlines() if ln.startswith(f"| {row} |")][0]


def test_known_table(proj):
    block = rt.table("top.toml", "spec", "run X")
    assert "Run: run X." in block
    assert line_of(block, "gain") == ("| gain | at least -3, at most 3 | % | -1.25 | -2.5 | 0.5 | "
                                      "chain | ext+sch | met on the schematic |")
    # the corners are not swapped: tt, ss_cold, ff_hot in that order
    assert line_of(block, "blk_gain").split("|")[4:7] == [" 80 ", "  ", " 75 "]
    assert "-4 / 3 (mean -/+ 3sigma, 30 samples)" in line_of(block, "mc")
    # included but not instantiated: int_core's definition alone does not make it extracted
    assert "| blk | sch |" in line_of(block, "blk_gain")
    assert "| ideal | ideal |" in line_of(block, "ideal_err")


def test_rows_keep_the_configuration_order(proj):
    block = rt.table("top.toml", "spec", "run X")
    order = [ln.split("|")[1].strip() for ln in block.splitlines() if ln.startswith("| ") and
             not ln.startswith("| row")]
    assert order == ["gain", "mc", "blk_gain", "ideal_err"]


def test_missing_values_fail(proj):
    (proj / "spec" / "values.csv").unlink()
    with pytest.raises(rt.TableError):
        rt.table("top.toml", "spec", "run X")


def test_garbled_value_fails(proj):
    (proj / "spec" / "values.csv").write_text(VALUES.replace("-1.25", "-1.2x5"))
    with pytest.raises(rt.TableError):
        rt.table("top.toml", "spec", "run X")


def test_row_not_in_configuration_fails(proj):
    (proj / "spec" / "values.csv").write_text(VALUES + "stray,tt,1,%,schematic\n")
    with pytest.raises(rt.TableError):
        rt.table("top.toml", "spec", "run X")


def test_replace_between_markers_and_missing_markers_fail(proj):
    doc = proj / "doc.md"
    doc.write_text(f"head\n{rt.BEGIN}\nstale line\n{rt.END}\ntail\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "results_table.py"),
                        "top.toml", "spec", "run X", str(doc)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    text = doc.read_text()
    assert "stale line" not in text and "| gain |" in text and text.endswith(f"{rt.END}\ntail\n")
    bare = proj / "bare.md"
    bare.write_text("no markers\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "results_table.py"),
                        "top.toml", "spec", "run X", str(bare)], capture_output=True, text=True)
    assert r.returncode == 1


def test_include_beside_the_including_file(proj):
    # cells/top.spice reads its wiring from cells/wiring.inc by a bare name, as ngspice finds it;
    # a file of that name at the root (a decoy without int_core) must not be taken instead
    (proj / "cells").mkdir()
    (proj / "cells" / "top.spice").write_text(".subckt top a b\n.include wiring.inc\n.ends top\n")
    (proj / "cells" / "wiring.inc").write_text("xi a b int_core\n")
    (proj / "wiring.inc").write_text("xr a b pga_ota\n")
    (proj / "deep.sp").write_text("deep\n.include cells/top.spice\nx1 n1 n2 top\n")
    benches = {"deep": {"deck": "deep.sp"}}
    assert rt.source("deep", benches, ("int_core", "pga_ota")) == "ext+sch"
    # with the sibling gone, the root's file is read, which holds no int_core
    (proj / "cells" / "wiring.inc").unlink()
    assert rt.source("deep", benches, ("int_core", "pga_ota")) == "sch"
