"""The packaged model: its command on a parameter file, and `pip install .` of model/."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from model import cli, linear

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params.toml"


def printed(text):
    return {k: float(v) for k, v in (line.split(" = ") for line in text.splitlines())}


def test_the_command_chooses_the_band_and_code_of_the_loop_benches():
    # the logic's calibration and trim (model/control.py) on this band table: band 6, and
    # round(1743.25 x 8.2 / 766) = 19 from the lower half's recount difference
    out = cli.figures(cli.load(PARAMS, "tt"), 8.2)
    assert (out["band"], out["icp_code"]) == (6, 19)
    assert 0.3 < out["vctrl_v"] < 0.9


def test_the_command_prints_the_linear_loop_of_its_inputs():
    par = cli.load(PARAMS, "tt")
    out = cli.figures(par, 8.2)
    f = par["filt"]
    fc, pm = linear.fc_pm(out["icp_code"] * par["unit"], out["kvco_mhz_per_v"] * 1e6, 8.2,
                          f.R1, f.C1, f.C2, f.R3, f.C3, t_latency=par["latency"])
    run = subprocess.run([sys.executable, "-m", "model.cli", str(PARAMS), "--word", "8.2"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    got = printed(run.stdout)
    assert got["fc_mhz"] == pytest.approx(fc / 1e6, rel=1e-5)
    assert got["pm_deg"] == pytest.approx(pm, rel=1e-5)


@pytest.mark.parametrize("args, says", [(["--word", "6.5"], "outside 7.0..10.0"),
                                        (["--word", "8.2", "--corner", "nokit"], "no section [nokit]")])
def test_the_command_refuses_what_it_cannot_answer(args, says):
    run = subprocess.run([sys.executable, "-m", "model.cli", str(PARAMS)] + args,
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 2
    assert says in run.stderr


def test_pip_installs_the_package_and_its_command(tmp_path):
    src = tmp_path / "model"
    shutil.copytree(ROOT / "model", src, ignore=shutil.ignore_patterns("__pycache__"))
    site = tmp_path / "site"
    run = subprocess.run([sys.executable, "-m", "pip", "install", "-q", "--no-build-isolation",
                          "--no-deps", "--target", str(site), str(src)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    env = dict(os.environ, PYTHONPATH=str(site))
    run = subprocess.run([str(site / "bin" / "poise-model"), str(PARAMS), "--word", "8.2"],
                         capture_output=True, text=True, env=env, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout)["icp_code"] == 19
