"""Run ngspice decks on the IHP SG13G2 kit, by hand or under signoff.

A deck here is a plain ngspice deck in signoff's form: a title line, no model or cell
lines, supplies from {vdd}. This module puts the corner's model header and the cells in
front of it, writes the kit's OSDI loads into a .spiceinit beside it, runs ngspice in
batch mode and reads back the "name = value" lines it prints.

Under signoff a command bench passes $SIGNOFF_HEADER and $SIGNOFF_NETLIST (header() and
cells() read both); by hand the corner's header is made from the locked limits, and the
cells are the project's spice/ leaf files.
"""
import contextlib
import os
import re
import subprocess
import time
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "poise.limits.toml"
LEAVES = ["bias", "pfd", "cp", "lf", "v2i", "ring", "tspc23", "mmd_ext", "retime", "outbuf"]
# Levels above the leaves: included by decks, never listed as cells.
LEVELS = ["mmd.sp", "poise_analog.sp"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    """A simulation that did not run to its end, or printed an error."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: the IHP SG13G2 kit is needed")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise SpiceError(f"the IHP SG13G2 kit is missing under PDK_ROOT ({kit})")
    return Path(root)


def corners():
    """The locked corners, by name: {name: {process, vdd, temp, res, cap, hbt}}."""
    with open(LIMITS, "rb") as f:
        lim = tomllib.load(f)
    out = {}
    for c in lim["corner"]:
        out[c["name"]] = dict(process=c["process"], vdd=float(c["vdd"]), temp=float(c["temp"]),
                              res=c.get("res", "typ"), cap=c.get("cap", "typ"),
                              hbt=c.get("hbt", "typ"))
    return out


def corner(name):
    table = corners()
    if name not in table:
        raise SpiceError(f"unknown corner '{name}': the corners are {', '.join(table)}")
    return table[name]


def corner_header(name, seed=1):
    """The model header signoff writes for a corner, for runs by hand."""
    c = corner(name)
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    p = c["process"]
    lines = [f"* {name}",
             f".lib {models}/cornerMOSlv.lib mos_{p}",
             f".lib {models}/cornerMOShv.lib mos_{p}",
             f".lib {models}/cornerRES.lib res_{c['res']}",
             f".lib {models}/cornerCAP.lib cap_{c['cap']}",
             f".lib {models}/cornerHBT.lib hbt_{c['hbt']}",
             f".lib {models}/cornerDIO.lib dio_{p}",
             f".include {models}/sg13g2_bondpad.lib",
             f".option seed={seed}",
             f".temp {c['temp']:g}",
             f".param vdd={c['vdd']:g}"]
    return "\n".join(lines) + "\n"


def header():
    """The header in force: signoff's if it runs us, else the corner of POISE_CORNER (tt)."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return corner_header(os.environ.get("POISE_CORNER", "tt"))


def _uses(text, name):
    text = re.sub(r"\n\+", " ", text)          # continuation lines joined
    return re.search(rf"^\s*x\S*\s.*\b{re.escape(name)}\b", text, re.I | re.M) is not None


def cells(body=None):
    """The leaf cells in force, then the levels above (spice/mmd.sp, spice/poise_analog.sp).

    Under signoff the leaves are its netlist ($SIGNOFF_NETLIST), all of them. By hand they are
    the project's spice/ files; given the deck's body, only the cells it instantiates (and
    theirs), so that one block's unfinished file does not stop another's bench.
    """
    path = os.environ.get("SIGNOFF_NETLIST")
    files = {c: ROOT / "spice" / f"{c}.sp" for c in LEAVES}
    files.update({Path(l).stem: ROOT / "spice" / l for l in LEVELS})
    files = {k: v for k, v in files.items() if v.exists()}
    if path:
        text = Path(path).read_text()
        chosen = [k for k in files if k not in LEAVES]
    elif body is None:
        text, chosen = "", list(files)
    else:
        text, chosen, todo = "", [], body
        while True:
            new = [k for k in files if k not in chosen and _uses(todo, k)]
            if not new:
                break
            chosen += new
            todo = "".join(files[k].read_text() for k in new)
        chosen = [k for k in files if k in chosen]
    for k in chosen:
        text += "\n" + files[k].read_text() + "\n"
    return text


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("POISE_CORNER", "tt")


def vdd():
    v = os.environ.get("SIGNOFF_VDD")
    return float(v) if v else corner(corner_name())["vdd"]


def spiceinit(refvalue=False):
    osdi = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return ("set num_threads=1\nset ng_nomodcheck\n" + ("" if refvalue else "set norefvalue\n")
            + "set numdgt=10\n"
            + "".join(f"osdi {osdi}/{m}.osdi\n" for m in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
            + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def assemble(body, title="poise deck"):
    """Title, header, cells, then the deck's body (its own title line removed)."""
    lines = body.splitlines()
    if lines and not lines[0].lstrip().startswith((".", "*")) and title is None:
        lines = lines[1:]
    return f"{title}\n" + header() + cells(body) + "\n" + "\n".join(lines) + "\n"


REVERSAL = re.compile(r"time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI")


def reversals(log):
    """The d_cosim shim's time reversals in a log, in seconds (Verilog time ahead of SPICE's)."""
    return [float(a) - float(b) for a, b in REVERSAL.findall(log)]


PROGRESS_EVERY = 180       # s of wall time between a long run's progress lines
_STARTED = time.time()


def say(message):
    """A progress line on stderr, with the minutes since the bench started (never a figure)."""
    print(f"[{(time.time() - _STARTED) / 60:5.1f} min] {message}", file=sys.stderr, flush=True)
REFVALUE = re.compile(r"Reference value\s*:\s*([-+.\deE]+)\s*")


def _stream(cmd, rundir, env, label, tstop):
    """ngspice with its simulated time printed to stderr now and then: it reports the time it
    has reached on stdout ("Reference value"), which is kept out of the returned log."""
    import threading
    import time as clock
    # bytes, decoded here: text mode would turn ngspice's carriage returns into newlines
    p = subprocess.Popen(cmd, cwd=rundir, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    err = []
    reader = threading.Thread(target=lambda: err.append(p.stderr.read().decode("latin-1")), daemon=True)
    reader.start()
    out, reached, last, rest = [], 0.0, clock.time(), ""
    for chunk in iter(lambda: p.stdout.read1(4096).decode("latin-1"), ""):
        # whole lines only, so that no report is cut in two
        text = rest + chunk
        cut = max(text.rfind("\r"), text.rfind("\n")) + 1
        text, rest = text[:cut], text[cut:]
        for m in REFVALUE.finditer(text):
            reached = float(m.group(1))
        out.append(REFVALUE.sub("", text))
        if clock.time() - last >= PROGRESS_EVERY:
            last = clock.time()
            span = f" of {tstop * 1e6:.2f}" if tstop else ""
            say(f"{label}: {reached * 1e6:.3f}{span} us simulated")
    out.append(rest)
    p.wait()
    reader.join()
    return p.returncode, "".join(out).replace("\r", "\n") + "".join(err)


# Every run but the settling run's goes at a lower priority, so that when signoff starts every
# bench at once the longest serial runs keep their cores (CI's hour). POISE_NICE sets that
# priority for a whole bench: in CI the settling run's bench (loop) runs at 0, the benches of one
# or two long transistor runs (loop_tr, power, cp_step) at 4, the rest at 10.
NICE_DEFAULT = 10


_PRIORITY = []


@contextlib.contextmanager
def priority(level):
    """Runs started inside it go at nice `level` at most: runs that other benches wait for (the
    corner's band table) take the priority of the most urgent bench."""
    _PRIORITY.append(level)
    try:
        yield
    finally:
        _PRIORITY.remove(level)


def nice():
    """The priority (nice value) of a bench's runs other than the settling run: POISE_NICE, a
    whole number 0..19, default 10, or less inside priority()."""
    if _PRIORITY:
        return min(_PRIORITY)
    text = os.environ.get("POISE_NICE", str(NICE_DEFAULT))
    if not text.isdigit() or not 0 <= int(text) <= 19:
        raise ValueError(f"POISE_NICE = {text!r}: a nice value is a whole number 0..19")
    return int(text)


def run(deck_text, rundir, name="deck", timeout=None, reversal_max=None, progress=None, first=False):
    """Write deck_text (complete) into rundir and run ngspice -b there.

    Returns (figures, log). Raises SpiceError if ngspice fails, prints an error, or
    does not reach the end of its control block. With reversal_max (s), the Icarus shim's
    "time reversal" lines are allowed up to that size: when ngspice rejects a time step after
    the co-simulation has advanced, the shim applies the new inputs that much late and says so
    as an error; the caller bounds it and reports the count and the largest. progress = (label,
    tstop) prints the simulated time now and then; first runs it at normal priority.
    """
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit(refvalue=progress is not None))
    deck = rundir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root()))
    level = 0 if first else nice()
    cmd = ["ngspice", "-b", deck.name] if level == 0 else ["nice", "-n", str(level), "ngspice", "-b", deck.name]
    if progress is None:
        p = subprocess.run(cmd, cwd=rundir, env=env, capture_output=True, text=True, timeout=timeout)
        code, log = p.returncode, p.stdout + p.stderr
    else:
        code, log = _stream(cmd, rundir, env, *progress)
    (rundir / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|could not find|"
                        r"unknown subckt|no such vector|simulation\(s\) aborted|unable to open|"
                        r"mismatched xspice", l, re.I)
           and "no error" not in l.lower()
           and not (reversal_max is not None and REVERSAL.search(l)
                    and reversals(l)[0] <= reversal_max)]
    if code != 0 or bad:
        raise SpiceError(f"ngspice failed in {deck} (exit {code}): "
                         + "; ".join(bad[:5]))
    return figures(log), log


JOBS_MAX = 4


def jobs(text=None):
    """Worker count for a bench's independent runs: POISE_JOBS, a whole number 1..4, default 4."""
    text = os.environ.get("POISE_JOBS", str(JOBS_MAX)) if text is None else text
    if not text.isdigit() or not 1 <= int(text) <= JOBS_MAX:
        raise ValueError(f"POISE_JOBS = {text!r}: a bench runs 1..{JOBS_MAX} workers")
    return int(text)


def pool_map(fn, items):
    """fn over items on jobs() threads (each call runs its own ngspice in its own folder);
    results in the items' order, and the first error raised as it would be in a plain loop."""
    from concurrent.futures import ThreadPoolExecutor
    items = list(items)
    with ThreadPoolExecutor(max_workers=min(jobs(), max(1, len(items)))) as pool:
        futures = [pool.submit(fn, x) for x in items]
        return [f.result() for f in futures]


def figures(log):
    """Every 'name = number' line of a log, last one wins."""
    out = {}
    for line in log.splitlines():
        m = re.match(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="Run a plain deck (signoff form) on a corner by hand.")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=None, help="run folder (default build/ngrun/DECK/CORNER)")
    a = ap.parse_args(argv)
    try:
        corner(a.corner)
        os.environ["POISE_CORNER"] = a.corner
        body = Path(a.deck).read_text()
        title = body.splitlines()[0] if body else "deck"
        text = title + "\n" + header() + cells(body) + "\n" + "\n".join(body.splitlines()[1:]) + "\n"
        out = Path(a.out or ROOT / "build" / "ngrun" / Path(a.deck).stem / a.corner)
        figs, log = run(text, out, Path(a.deck).stem)
    except (SpiceError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(log)
    return 0



def read_raw(path):
    """ngspice's binary raw file (real data) as {name: numpy array}; the first is time."""
    import numpy as np
    data = Path(path).read_bytes()
    pos = data.index(b"Binary:\n")
    head = data[:pos].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for v in head[i + 1:i + 1 + nvar]:
                names.append(v.split()[1])
    if "complex" in data[:pos].decode("latin-1").lower().split("flags:")[1].splitlines()[0]:
        raise SpiceError(f"{path}: complex data, a transient was expected")
    arr = np.frombuffer(data[pos + 8:pos + 8 + 8 * nvar * npts], dtype="<f8")
    if arr.size != nvar * npts:
        raise SpiceError(f"{path}: {arr.size} values where {nvar} x {npts} were announced")
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level (rising or falling), by linear interpolation."""
    import numpy as np
    s = v - level
    if rising:
        k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        k = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k])


def mean_frequency(t, v, level, t0, t1):
    """Mean frequency of the rising crossings of v within [t0, t1]: (edges - 1) / span."""
    e = crossings(t, v, level)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < 3:
        raise SpiceError(f"only {len(e)} edges between {t0:.3g} and {t1:.3g} s")
    return (len(e) - 1) / (e[-1] - e[0])


if __name__ == "__main__":
    sys.exit(main())
