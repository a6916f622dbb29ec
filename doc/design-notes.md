# POISE-TILE design notes

Design failures met while building, each with its cause and fix, and the record of closing the
loop one block at a time. Each figure names the run that made it.

## Closing the loop

Behavioural blocks first (benches/ideal_blocks.sp: XSPICE detector with a 200 ps reset, a
tanh-switched pump, a d_osc oscillator; benches/loop_cosim.sv: an ideal divider beside the
modulator's RTL under d_cosim), the transistor filter spice/lf.sp, tt:

| run | blocks in transistors | word | result |
|---|---|---|---|
| `benches/loop.py --word 8 --integer --tstop 4e-6 --vinit 0.55` | filter | 8 (integer) | locked, 800.000 MHz, 0.61 ppm over the last 2 us |
| `benches/loop.py --word 8.7 --tstop 6e-6` | filter | 8.7 (modulator on) | locked, 869.989 MHz, 12.8 ppm over the last 2 us (the modulator's own wander in a 2 us mean) |
| `benches/loop.py --word 8.7 --tstop 4e-6 --pfd tr` | filter, detector | 8.7 | locked, 869.996 MHz, -4.5 ppm over the last 2 us; 239 k points at 2.5 ms a point (the detector's edges set the step) |

## Failures

- Loop deck, first run: VCTRL started at 0 V although `.ic` set VCP and VCTRL. Cause: each
  cap_cmim is a subcircuit whose charge sits on an inner node behind its 55 mOhm series resistor,
  so `.ic` on the outer nodes under `uic` leaves the capacitors empty. Fix: the deck sets the inner
  nodes too (benches/loop.py, LF_INNER).
- Loop deck, first run: the ideal divider never toggled. Cause: the d_cosim wrapper declared a
  30-bit input for 28 bridged nodes, so every bit landed two places off (d_cosim maps the node list
  MSB first onto the vector). Fix: the vector is 28 bits, listed MSB first.
- Loop deck: with a relative run folder the d_cosim build was named by a relative path, ngspice
  (running in that folder) could not open it, printed only a warning ("mismatched XSPICE/
  co-simulator input counts: 28/0") and ran on with every logic output at 0: the VCO ran to the rail.
  Cause: a silent failure path. Fix: the run folder is made absolute, and the runner
  (benches/spicelib.py) treats "unable to open" and "mismatched XSPICE" as errors that void a run.
- Loop deck with the transistor detector: ngspice printed 433 "Error: time reversal (..) in Icarus
  Shim VPI!" lines, up to 8.9 ps. Cause: when ngspice rejects a time step after the co-simulation has
  advanced, the Icarus shim cannot step back; it applies the new inputs that much late (its source
  calls this legitimate while under one SPICE step) but prints it as an error. Fix: the runner allows
  these lines only up to 20 ps (far inside P's 1.75 ns set-up window, small against a 1 ns VCO
  period) and the loop bench prints their count and the largest (cosim_reversals,
  cosim_reversal_max_ps); any larger one, or any other error, still voids the run.
