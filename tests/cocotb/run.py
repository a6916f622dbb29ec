"""Runner for the logic's cocotb tests (Icarus): build, run, count.

    .venv/bin/python tests/cocotb/run.py [BUILD_DIR] [--only NAME ...] [--filter REGEX] [--strict]

Each entry of TESTS is (name, toplevel, test module in tests/cocotb/, plant parameter set or
None). Each toplevel is built once; each entry is its own simulation. Prints the number of tests
and of failures and each failed test; raises RuntimeError if they cannot run. --strict exits 1
when a test failed (a planted fault's command).
"""
import argparse
import os
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

def logic_sources():
    """The logic's files in compile order, from rtl/poise_logic.f."""
    return [line.strip() for line in (ROOT / "rtl" / "poise_logic.f").read_text().splitlines()
            if line.strip() and not line.startswith(("#", "//"))]


SOURCES = {
    "mash111": lambda: ["rtl/mash111.sv"],
    "lockdet": lambda: ["rtl/lockdet.sv"],
    "tb_poise_logic": lambda: logic_sources() + ["tests/cocotb/tb_poise_logic.sv"],
}

TESTS = [
    ("mash111", "mash111", "test_mash111", None),
    ("lockdet", "lockdet", "test_lockdet", None),
    ("logic", "tb_poise_logic", "test_logic", "plant_tt.toml"),
    ("start_tt", "tb_poise_logic", "test_logic_start", "plant_tt.toml"),
    ("start_ss_hot", "tb_poise_logic", "test_logic_start", "plant_ss_hot.toml"),
    ("start_ff_cold", "tb_poise_logic", "test_logic_start", "plant_ff_cold.toml"),
    ("start_beyond_slow", "tb_poise_logic", "test_logic_start", "plant_beyond_slow.toml"),
    ("start_beyond_fast", "tb_poise_logic", "test_logic_start", "plant_beyond_fast.toml"),
]
JOBS = min(2, int(os.environ.get("POISE_JOBS", "2")))   # simulations side by side, at most 2


def build(top, work, always):
    """A runner with the toplevel built (again only if `always` or a source is newer)."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / s for s in SOURCES[top]()], hdl_toplevel=top, build_dir=work,
                 timescale=("1ns", "1ps"), always=always, build_args=["-Wall"],
                 log_file=work / ("build.log" if always else "check.log"))
    return runner


def failed_names(xml):
    return [c.get("name") for c in ET.parse(xml).iter("testcase")
            if c.find("failure") is not None or c.find("error") is not None]


def run_one(entry, build_dir, test_filter=None):
    from cocotb_tools.check_results import get_results

    name, top, module, case = entry
    work = build_dir / top
    test_dir = build_dir / name
    test_dir.mkdir(parents=True, exist_ok=True)
    xml = test_dir / "results.xml"
    if xml.exists():
        xml.unlink()
    env = {"PLANT_CASE": case} if case else {}
    build(top, work, False).test(hdl_toplevel=top, test_module=module, build_dir=work,
                              test_dir=test_dir, results_xml=str(xml), seed=1, extra_env=env,
                              log_file=test_dir / "test.log", test_filter=test_filter)
    if not xml.exists():
        raise RuntimeError(f"no results from {name} ({test_dir / 'test.log'})")
    n, f = get_results(xml)
    if n == 0:
        raise RuntimeError(f"{name} ran no tests ({test_dir / 'test.log'})")
    return n, f, failed_names(xml)


def run(build_dir, only=None, test_filter=None):
    build_dir = Path(build_dir).resolve()
    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))          # the runner passes sys.path as PYTHONPATH
    entries = [e for e in TESTS if not only or e[0] in only]
    if not entries:
        raise RuntimeError(f"no test entry named {only}")
    for top in dict.fromkeys(e[1] for e in entries):
        build(top, build_dir / top, True)
    with ThreadPoolExecutor(max(JOBS, 1)) as pool:
        results = list(pool.map(lambda e: run_one(e, build_dir, test_filter), entries))
    for (name, *_), (n, f, names) in zip(entries, results):
        print(f"{name}: {n} tests, {f} failed")
        for case in names:
            print(f"  failed: {case}")
    return sum(r[0] for r in results), sum(r[1] for r in results)


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="the logic's cocotb tests")
    ap.add_argument("build_dir", nargs="?", default=ROOT / "build" / "cocotb")
    ap.add_argument("--only", nargs="+", help="entries of TESTS by name")
    ap.add_argument("--filter", help="regular expression on the test names")
    ap.add_argument("--strict", action="store_true", help="exit 1 when a test failed")
    a = ap.parse_args()
    n, f = run(a.build_dir, a.only, a.filter)
    print(f"tests = {n}\nfailures = {f}")
    sys.exit(1 if a.strict and f else 0)
