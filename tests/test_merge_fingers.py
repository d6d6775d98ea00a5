import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def merged(tmp_path, source):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source),
                             str(out)], capture_output=True, text=True)
    return result, out


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], dict(w.split("=") for w in words[6:]))
    return found


def test_parallel_fingers_become_one_instance(tmp_path):
    result, out = merged(tmp_path, CASES / "fingers.spice")
    assert result.returncode == 0, result.stderr
    found = devices(out.read_text())
    # X0 to X2 are one device; X4 has another finger width and stays apart, as does the NMOS
    assert sorted(found) == ["X0", "X3", "X4"]
    nodes, params = found["X0"]
    assert nodes == ["d", "g", "s", "vdd", "sg13_lv_pmos"]
    assert float(params["w"]) == pytest.approx(2e-6)
    assert (params["ng"], params["m"]) == ("1", "3")
    # X1 is drawn the other way round: its source area is on d, so every finger has 0.38 um2
    # on d and 0.5 um2 on s (averaging areas by name would give 0.42 um2 on d)
    assert float(params["ad"]) == pytest.approx(0.38e-12)
    assert float(params["as"]) == pytest.approx(0.5e-12)
    assert float(params["pd"]) == pytest.approx(2.38e-6)
    assert float(params["ps"]) == pytest.approx(3e-6)
    assert found["X3"][0][2] == "vss" and float(found["X3"][1]["l"]) == pytest.approx(0.13e-6)
    assert "C0 d vss 12f" in out.read_text()


def test_netlist_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n.subckt empty a b\nC0 a b 1f\n.ends\n")
    result, out = merged(tmp_path, source)
    assert result.returncode != 0 and "no MOS device" in result.stderr


def test_unreadable_size_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text("X0 d g s b sg13_lv_nmos w=1x l=0.13u\n")
    result, out = merged(tmp_path, source)
    assert result.returncode != 0 and "not a number" in result.stderr
