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

## Failures

- Loop deck, first run: VCTRL started at 0 V although `.ic` set VCP and VCTRL. Cause: each
  cap_cmim is a subcircuit whose charge sits on an inner node behind its 55 mOhm series resistor,
  so `.ic` on the outer nodes under `uic` leaves the capacitors empty. Fix: the deck sets the inner
  nodes too (benches/loop.py, LF_INNER).
- Loop deck, first run: the ideal divider never toggled. Cause: the d_cosim wrapper declared a
  30-bit input for 28 bridged nodes, so every bit landed two places off (d_cosim maps the node list
  MSB first onto the vector). Fix: the vector is 28 bits, listed MSB first.
