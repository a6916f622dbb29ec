"""The MASH RTL inside an ngspice deck: d_cosim with Icarus (ivlng), bridged to analog nodes.

    compile_command(rundir)  the iverilog command that builds rundir/mash_cosim.vvp
    compile(rundir)          runs it (into the run folder, never into the source tree)
    deck_lines(...)          the deck lines: adc_bridge from CLK_DIV and the control nodes
                             into the d_cosim instance, dac_bridge from P[3:0] to analog
                             nodes at 0 / vdd; every XSPICE delay DELAY (about 20 ps)

Bit order: rtl/mash_cosim.sv has one input vector din[26:0] = {frac, nint, en, rst_n, clk}
and one output vector dout[3:0] = P; the shim takes each vector MSB first, so the deck
lists frac19 .. frac0, nint3 .. nint0, en, rst_n, clk and P3 .. P0.
Known here: XSPICE gates and bridges default to 1 ns delays, so every one is set.
"""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "mash_cosim.sv", ROOT / "rtl" / "mash111.sv"]   # timescale first
VVP = "mash_cosim.vvp"
DELAY = "20p"


def compile_command(rundir):
    """iverilog -g2012 -o RUNDIR/mash_cosim.vvp rtl/mash_cosim.sv rtl/mash111.sv"""
    return ["iverilog", "-g2012", "-o", str(Path(rundir) / VVP)] + [str(s) for s in SOURCES]


def compile(rundir):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    subprocess.run(compile_command(rundir), check=True, capture_output=True, text=True)
    return rundir / VVP


def deck_lines(clk="CLK_DIV", rst_n="RST_DIV_N", en="MASH_EN",
               nint=("NINT3", "NINT2", "NINT1", "NINT0"),
               frac=tuple(f"FRAC{i}" for i in range(19, -1, -1)),
               p=("P3", "P2", "P1", "P0"), vvp=VVP, name="mash", delay=DELAY):
    """Deck lines for one MASH instance; buses MSB first; vvp relative to the run folder."""
    analog_in = list(frac) + list(nint) + [en, rst_n, clk]
    digital_in = [f"{name}_d{i}" for i in range(len(analog_in))]
    digital_out = [f"{name}_q{i}" for i in range(len(p))]
    lines = [
        f"* {name}: rtl/mash111.sv by d_cosim (Icarus); in = frac nint en rst_n clk, out = P",
        f"A{name}_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] {name}_adc",
        f"A{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_vlog",
        f"A{name}_out [{' '.join(digital_out)}] [{' '.join(p)}] {name}_dac",
        f".model {name}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={delay} fall_delay={delay}",
        f".model {name}_vlog d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={delay}",
        f".model {name}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
        f"input_load=1e-15 t_rise={delay} t_fall={delay}",
    ]
    return lines


if __name__ == "__main__":
    print(" ".join(compile_command("build/cosim")))
    print("\n".join(deck_lines()))
