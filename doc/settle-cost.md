# Cost of the settling run

The settling run's deck holds 446 kit devices, every one of them evaluated at each Newton
iteration, and loading the devices takes 88..89 % of the transient's CPU. A point costs its
iterations (3.9 on average, rejected steps included) times about 5 ms, so the cost of the run is
the iteration count. We timed short pieces of the deck to see what sets that count.

| block | kit devices |
|---|---|
| cp | 214 |
| pfd | 90 |
| v2i | 65 |
| bias | 55 |
| ring_input | 9 |
| clock_driver (REF, CLK_DIV) | 2 x 4 |
| lf | 5 |

## Where the points go

Over the first 250 ns of the deck (release, pre-roll and about 19 reference cycles of the 1 ns
phase step) the run takes 17.5 k points a us at tt and 18.3 k at ff_cold, close to the whole
run's 18.3 k at tt. Between 75 and 79 % of the simulated time runs at the 100 ps maximum step,
which gives 43 % of the points, and 44 % of the points fall within 2 ns after a REF or CLK_DIV
edge, where the detector and pump switch. A rejected step follows about one accepted point in six. The steps are cut by the
devices' charge tolerance (chgtol and reltol), not by Newton failures, because 40 iterations a
point (itl4) leave the run unchanged, and so does trtol 20.

The d_osc and the co-simulation cost nothing measurable themselves. A profile of the tt piece
(perf at 200 samples a second, 84.9 s of transient, 4.9 ms an iteration with the host at load 5)
puts 58 % of the CPU in the PSP model, 15 % in libm under it, 21 % in ngspice's own loading and
solving, 1.2 % in the rppd model, 0.12 % in Icarus and 0.08 % in the XSPICE digital models. The
design notes record that a half-rate oscillator counted on both edges gave the same points, so
the VCO's edges do not set the step either. Neither the saved vectors nor P's bridges to analog
nodes cost more than 2 %.

## The knobs

Each piece is 250 ns of the settling deck from its operating point, one ngspice thread, on a host
shared with other runs (load 5..8). Iterations a us do not depend on the load and are
the figure to compare. The shifts are the largest change of a CLK_DIV edge over the piece and of
VCTRL at its end, against today's settings. Today's own error is its shift against reltol 1e-3:
3.0 ps and 2 uV at ff_cold, 3.5 ps and 3 uV at tt. A 50 ps maximum step moves VCTRL by 20..44 uV,
so today's VCTRL is known to about 40 uV. CLK_DIV's source edges come from the co-simulation on
its 1 ps grid, so 1 ps is the smallest edge shift seen.

| knob | iterations a us, tt / ff_cold | points a us | ms a point | CLK_DIV shift (ps) | VCTRL shift (uV) | largest reversal (ps) |
|---|---|---|---|---|---|---|
| today (trap, reltol 3e-3, 100 ps) | 68.6 k / 72.0 k | 17.5 k / 18.3 k | 20.9 / 20.3 | 0 | 0 | 23 / 16 |
| chgtol 1e-12 C (1e-14) | -26 % / -30 % | 13.2 k / 13.3 k | 20.2 / 21.0 | 43.2 / 99.0 | +473 / -187 | 0 / 0 |
| 200 ps step and reltol 5e-3 | -24 % / -27 % | 12.2 k / 12.7 k | 21.5 / 23.7 | 5.5 / 7.7 | +66 / -33 | 28 / 17 |
| reltol 1e-2 | -24 % / -23 % | 14.5 k / 14.9 k | 20.3 / 20.3 | 9.3 / 20.7 | +84 / -173 | 47 / 25 |
| chgtol 1e-13 C | -23 % / -23 % | 13.6 k / 13.9 k | 18.7 / 19.6 | 38.6 / 42.0 | -70 / -600 | 80 / 52 |
| reltol 5e-3 | -15 % / -16 % | 15.9 k / 16.6 k | 18.9 / 19.9 | 5.5 / 6.0 | +57 / -41 | 28 / 30 |
| 200 ps step | -12 % / -12 % | 13.8 k / 14.3 k | 23.1 / 24.8 | 1.0 / 1.6 | -1 / +12 | 25 / 82 |
| 150 ps step and vntol 10 uV | -10 % / -11 % | 15.0 k / 15.6 k | 20.7 / 21.4 | 1.0 / 1.0 | -11 / +7 | 23 / 16 |
| 150 ps step | -8 % / -8 % | 15.0 k / 15.6 k | 20.8 / 23.5 | 1.0 / 1.0 | -13 / +7 | 23 / 16 |
| vntol 10 uV (1 uV) | -4 % / -4 % | 17.5 k / 18.2 k | 20.4 / 19.7 | 1.0 / 0 | +4 / -1 | 23 / 16 |
| abstol 1e-10 A (1e-12) | -1 % / -1 % | 17.5 k / 18.3 k | 21.6 / 20.4 | 1.0 / 1.0 | +1 / -2 | 23 / 16 |
| P not bridged to analog nodes | -1 % / -1 % | 17.2 k / 18.0 k | 22.5 / 24.0 | 2.2 / 1.6 | +4 / +32 | 23 / 17 |
| trtol 20 (7) | 0 | 17.5 k / 18.3 k | 22.3 / 22.7 | 0 | 0 | 23 / 16 |
| itl4 40 (10) | 0 | 17.5 k / 18.3 k | 19.1 / 20.8 | 0 | 0 | 23 / 16 |
| every node saved | 0 | 17.5 k / 18.3 k | 21.0 / 22.6 | 0 | 0 | 23 / 16 |
| 200 ps edges on CLK_DIV's source and P (30 ps) | +2 % / +1 % | 17.5 k / 18.1 k | 24.0 / 23.8 | 130.0 / 127.4 | +261 / +217 | 32 / 4 |
| gear, order 2 | +14 % / +16 % | 20.6 k / 21.7 k | 20.9 / 21.1 | 2.1 / 3.4 | +2 / -9 | 23 / 14 |
| 50 ps step | +20 % / +20 % | 25.6 k / 26.6 k | 17.7 / 18.3 | 2.3 / 1.2 | +44 / +20 | 24 / 17 |
| reltol 1e-3 | +28 % / +30 % | 21.8 k / 22.8 k | 20.0 / 21.2 | 3.5 / 3.0 | -3 / -2 | 8 / 40 |

The ms a point vary by about 10 % with the host's load alone (trtol 20, itl4 40 and every node
saved ran the same iterations as today in 19.1..22.7 ms a point).

A larger maximum step saves points but raises the iterations a point (4.2 at 150 ps, 4.4 at
200 ps against 3.9), so it saves only half as much CPU as points. The 200 ps step lets a shim
reversal reach 82 ps at ff_cold, and such a reversal moves one CLK_DIV edge by its size.

## The lever we would take

No solver knob brings the run from 39..47 minutes to 25 without moving the figures by more than
today's own error. We would take the 150 ps maximum step with vntol 10 uV now. It takes 10..11 %
of the iterations off (39..47 minutes become about 35..42), moves no CLK_DIV edge by more than
1 ps and VCTRL by at most 11 uV, inside the 20..44 uV that the maximum step itself leaves, and
keeps the shim's reversals as they are today. The 200 ps step with reltol 5e-3 takes a quarter
off, but it moves CLK_DIV edges by up to twice today's own error, and it needs a whole run at each
corner, compared figure by figure with today's, before it is taken. The rest must come from the
simulated span (4.57 us) or from the pump's 214 devices, which are half of every iteration.

The settling run has used the 150 ps step with vntol 10 uV since the pump's bleed went in, so
the tool's "today" is now that setting; the table above was measured against the 100 ps step.

## Reproducing

```
.venv/bin/python tools/settle_cost.py --corner tt --out build/settle_cost/tt --piece 250e-9
```

The tool runs the settling bench's band search, fit and placement once, keeps them in
setup.json in the output folder, and reruns only the pieces whose deck has changed.
