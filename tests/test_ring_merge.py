import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import ring_merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "ring_merge_fingers.spice"


def devices(lines):
    return {l.split()[0]: l.split() for l in lines if l.startswith("X")}


def params(tokens):
    return dict(t.split("=", 1) for t in tokens[6:])


def test_fingers_merge_with_their_totals():
    merged, fingers, count = ring_merge.merge(CASE.read_text().splitlines())
    assert (fingers, count) == (4, 2)
    dev = devices(merged)
    assert set(dev) == {"X0", "X3"}
    p = params(dev["X0"])
    assert p["m"] == "3" and p["w"] == "0.5u" and p["pre_layout"] == "0"
    # X1's drain and source swap onto X0's order, so its as joins ad
    assert float(p["ad"]) == pytest.approx((0.1e-12 + 0.4e-12 + 0.5e-12) / 3, rel=1e-5)
    assert float(p["as"]) == pytest.approx((0.2e-12 + 0.3e-12 + 0.6e-12) / 3, rel=1e-5)
    assert float(p["ps"]) == pytest.approx((2e-6 + 3e-6 + 6e-6) / 3, rel=1e-5)
    assert "m" not in params(dev["X3"])
    assert any(l.startswith("Cw0 a b") for l in merged)


def test_a_netlist_without_transistors_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt cell A B\nC1 A B 1f\n.ends cell\n")
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "ring_merge.py"), str(bare),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and "no transistor" in run.stderr


def test_an_already_multiplied_finger_fails():
    line = "X0 a g b VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u m=2"
    try:
        ring_merge.merge([line])
    except ValueError as error:
        assert "already multiplied" in str(error)
    else:
        raise AssertionError("a multiplied finger was merged")
