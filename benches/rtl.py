"""rtl bench: the logic's cocotb tests (Icarus) against the model; no corners.

Prints tests = N and failures = N. Exits non-zero only if the tests cannot run (no
simulator, a build error, no results); failing tests are counted, not raised.
Builds into $SIGNOFF_DIR/rtl if signoff runs it, else build/rtl.
"""
import importlib.util
import os
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tests" / "cocotb" / "run.py"


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    try:
        spec = importlib.util.spec_from_file_location("cocotb_run", RUNNER)
        cocotb_run = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(cocotb_run)
        total, failed = cocotb_run.run(base / "rtl")
    except Exception:                                   # the tests could not run
        traceback.print_exc()
        print("error: the cocotb tests could not run", file=sys.stderr)
        return 2
    print(f"tests = {total}")
    print(f"failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
