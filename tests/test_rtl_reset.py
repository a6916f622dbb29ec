"""Reset test of the logic in Icarus (tests/rtl_reset_tb.sv): after RST_N is released, no output
of poise_logic may be X or Z, with CLK_DIV running and with it dead; the same bench must fail on
a copy with one flop left unreset.

Run: .venv/bin/python -m pytest -q tests/test_rtl_reset.py
"""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl_reset_tb.sv"
SOURCES = [ROOT / line.strip() for line in (ROOT / "rtl" / "poise_logic.f").read_text().split()
           if line.strip()]


def run_bench(sources, work, *plusargs):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"'{name}' is not on PATH; the reset test needs it")
    commands = work / "timescale.cmd"
    commands.write_text("+timescale+1ns/1ps\n")
    image = work / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-c", str(commands), "-o", str(image),
                            "-s", "rtl_reset_tb", str(BENCH), *map(str, sources)],
                           capture_output=True, text=True, cwd=ROOT)
    assert build.returncode == 0 and not build.stdout.strip() and not build.stderr.strip(), \
        build.stdout + build.stderr
    sim = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                         cwd=work, timeout=600)
    assert sim.returncode == 0, sim.stderr
    return sim.stdout


def test_no_unknown_output_after_reset(tmp_path):
    out = run_bench(SOURCES, tmp_path)
    assert "PASS:" in out and "FAIL" not in out, out


def test_no_unknown_output_with_clk_div_dead(tmp_path):
    out = run_bench(SOURCES, tmp_path, "+dead")
    assert "PASS:" in out and "FAIL" not in out, out


def test_bench_sees_an_unreset_flop(tmp_path):
    # known answer: CTRL.OVR without its reset value makes BAND and ICP unknown
    broken = []
    for path in SOURCES:
        if path.name == "regs.sv":
            text = path.read_text()
            line = ("            ctrl_ovr       <= "
                    "poise_regs_pkg::CTRL_RESET[poise_regs_pkg::CTRL_OVR_LSB];\n")
            assert line in text
            copy = tmp_path / "regs.sv"
            copy.write_text(text.replace(line, ""))
            broken.append(copy)
        else:
            broken.append(path)
    out = run_bench(broken, tmp_path)
    assert "FAIL:" in out and "unknown output at" in out, out
