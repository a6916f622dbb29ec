"""Runner for the logic's cocotb tests (Icarus): build, run, count.

    .venv/bin/python tests/cocotb/run.py [BUILD_DIR]

Each entry of TESTS is (toplevel, RTL sources, test module in tests/cocotb/). Returns and
prints the number of tests and of failures; raises RuntimeError if they cannot run.
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

TESTS = [
    ("mash111", ["rtl/mash111.sv"], "test_mash111"),
]


def run(build_dir):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))          # the runner passes sys.path as PYTHONPATH
    total = failed = 0
    for top, sources, module in TESTS:
        runner = get_runner("icarus")
        work = build_dir / top
        runner.build(sources=[ROOT / s for s in sources], hdl_toplevel=top,
                     build_dir=work, timescale=("1ns", "1ps"), always=True,
                     build_args=["-Wall"], log_file=work / "build.log")
        xml = runner.test(hdl_toplevel=top, test_module=module, build_dir=work,
                          test_dir=work, results_xml=str(work / "results.xml"), seed=1,
                          log_file=work / "test.log")
        if not Path(xml).exists():
            raise RuntimeError(f"no results from {module} ({work / 'test.log'})")
        n, f = get_results(Path(xml))
        if n == 0:
            raise RuntimeError(f"{module} ran no tests ({work / 'test.log'})")
        total += n
        failed += f
    return total, failed


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "cocotb"
    n, f = run(out)
    print(f"tests = {n}\nfailures = {f}")
