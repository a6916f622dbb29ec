"""flow bench: poise_logic through the stock OpenROAD flow, then timing, DRC and a gate-level run."""
import argparse
import importlib.util
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
LIBS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
DRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Each corner is timed alone, its wires scaled to the corner's RC (about 11 % from nominal).
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "slew_violations",
                  "capacitance_violations", "fanout_violations")

# the rtl bench's entry that resets the logic from all-X and takes it to lock at tt
GATE_CASES = ["start_tt"]


def run(cmd, log, env=None, allowed=(0,)):
    """Runs a command with its output in log; raises on an exit code not allowed."""
    with open(log, "w") as out:
        done = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode not in allowed:
        raise RuntimeError(f"{cmd[0]} exited with {done.returncode} ({log})")
    return done.returncode


def figures(text, names):
    """The `name = number` lines of a tool's output; every name must be there."""
    found = {}
    for name in names:
        m = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not m:
            raise RuntimeError(f"no figure {name} in the tool's output")
        found[name] = float(m.group(1))
    return found


def corner_timing(results, work, corner):
    lib, rc_scale = CORNERS[corner]
    out = work / "sta" / corner
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, ODB=str(results / "6_final.odb"), LIB=str(PLATFORM / "lib" / lib),
               RULES=str(PLATFORM / "rcx_patterns.rules"), RC_SCALE=str(rc_scale),
               SDC=str(ROOT / "flow" / "poise_logic.sdc"), OUT=str(out))
    run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit",
         str(ROOT / "flow" / "corner_sta.tcl")], out / "sta.log", env=env)
    return figures((out / "sta.log").read_text(), CORNER_FIGURES)


def drc_markers(gds, work):
    """Markers of the kit's deck (main and extra rules, no density: a block's density is the
    tile's) on the routed GDS."""
    out = work / "drc"
    out.mkdir(parents=True, exist_ok=True)
    # run_drc.py exits 1 when it finds violations, and for its own errors too
    code = run([PYTHON_EXE, str(DRC), f"--path={gds}", f"--run_dir={out}", "--topcell=poise_logic",
                "--no_density", "--mp=2", "--density_thr=2"], out / "run.log", allowed=(0, 1))
    report = out / f"{gds.stem}_poise_logic_full.lyrdb"
    if not report.is_file():
        raise RuntimeError(f"the DRC wrote no merged report {report}")
    text = report.read_text()
    if "<report-database>" not in text or "<category>" not in text:
        raise RuntimeError(f"the DRC report {report} names no rule")
    markers = len(re.findall(r"<item>", text))
    if code and not markers:
        raise RuntimeError(f"the DRC failed with no marker ({out / 'run.log'})")
    return markers


def gate_level(netlist, work):
    """The rtl bench's reset and lock case on the routed netlist with the kit's cell models."""
    spec = importlib.util.spec_from_file_location("cocotb_run", ROOT / "tests" / "cocotb" / "run.py")
    cocotb_run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cocotb_run)
    cells = LIBS / "verilog"
    sources = [netlist, cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v",
               ROOT / "tests" / "cocotb" / "tb_poise_logic.sv"]
    cocotb_run.SOURCES["tb_poise_logic"] = lambda: sources
    return cocotb_run.run(work / "gate", only=GATE_CASES)


def timing_and_gates(results, work):
    timing = {corner: corner_timing(results, work, corner) for corner in CORNERS}
    tests, failed = gate_level(results / "6_final.v", work)
    return timing, tests, failed


def timed(function, *args):
    start = time.time()
    return function(*args), time.time() - start


def main(argv=None):
    ap = argparse.ArgumentParser(description="the logic's flow bench")
    ap.add_argument("--reuse", metavar="WORK",
                    help="by hand: time, check and simulate the flow's results in WORK (as build/flow) "
                         "instead of running the flow")
    a = ap.parse_args(argv)
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = Path(a.reuse or base / "flow").resolve()
    results = work / "results" / "ihp-sg13g2" / "poise_logic" / "base"
    try:
        start = time.time()
        if not a.reuse:
            subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], check=True)
        for name in ("6_final.odb", "6_final.gds", "6_final.v"):
            if not (results / name).is_file():
                raise RuntimeError(f"the flow left no {name} in {results}")
        print(f"# flow: {time.time() - start:.0f} s")

        # the DRC beside the timing and the gate-level run, which take a core between them
        with ThreadPoolExecutor(2) as pool:
            drc_run = pool.submit(timed, drc_markers, results / "6_final.gds", work)
            rest_run = pool.submit(timed, timing_and_gates, results, work)
            drc, drc_seconds = drc_run.result()
            (timing, tests, failed), rest_seconds = rest_run.result()
        print(f"# drc: {drc_seconds:.0f} s, timing and gate level: {rest_seconds:.0f} s")
        print(f"# bench: {time.time() - start:.0f} s")
    except (RuntimeError, subprocess.CalledProcessError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2

    for corner, found in timing.items():
        for name, value in found.items():
            print(f"# {corner}: {name} = {value:g}")
    violations = sum(found[k] for found in timing.values()
                     for k in ("slew_violations", "capacitance_violations", "fanout_violations"))
    print(f"setup_slack_ns = {timing['slow']['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {timing['fast']['hold_slack_ns']:.4f}")
    print(f"drc_errors = {drc}")
    print(f"electrical_violations = {int(violations)}")
    print(f"# gate level: {tests} tests, {failed} failed")
    print(f"gate_failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
