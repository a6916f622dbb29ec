# POISE-TILE

A fractional-N clock generator IP for the clock of one tile of a many-tile accelerator: 100 MHz
reference in, 700 to 1000 MHz out in 95.4 Hz steps, on IHP SG13G2 1.2 V (sg13_lv devices), supply
1.14 to 1.26 V, -40 to 125 C. A 20-bit digital-combination MASH 1-1-1 with first-differenced LSB
dither drives a 4..15 multi-modulus divider; a three-stage current-starved ring oscillator with 16
switched bands is tuned through a resistor-degenerated V-to-I converter; a tri-state NAND detector
with a reset delay drives a current-steering pump into a third-order passive filter.

```
 REF ─▶ pfd ─UP/DN─▶ cp ─VCP─▶ lf ─VCTRL─▶ v2i ─ITUNE─▶ ring ─VCO─▶ outbuf ─▶ CLK_OUT
         ▲                                                  │
         └── CLK_DIV ◀── retime ◀── mmd 4..15 (P register) ◀┘
                               │ P[3:0] ◀── mash111 + LFSR (rtl/, on CLK_DIV)
 bias feeds cp, v2i, ring; VL/VM/VH taps live while EN is high
```

Status: every analog block in transistors, the logic in SystemVerilog (sequencer, calibration,
trim, lock detector with reference monitor, registers, word ramp and the modulator under
poise_logic), and the linear, edge-by-edge and noise models. The loop locks in the
specification's two runs at every corner: a settling run with detector, pump, filter, bias and
v2i as transistors and the ring and divider behavioural, fitted at the corner
(doc/plots/settle_tt.png), and ten reference cycles on every block in transistors, started in lock
with REF 1 ns early and 1 ns late. The logic closes its loop around the model under cocotb, and
with EN low the analog top parks every node at a rail. The pump draws a bleed of a quarter of its
current from VCP, so the loop locks with REF about 2.6 ns ahead of CLK_DIV and every cycle's
charge comes from the UP units alone (the fractional spur's fix). Not met or not built yet:
jitter, the v2i's lag, the band steps, the OpenROAD flow and the drawn ring (signoff/pending,
printed by CI).

## Results

Each figure names the run that made it. "signoff" and "sim" both mean the CI run of this round on
a clean clone (`signoff run signoff/poise.toml`, its report in build/signoff/poise/report.json and
its table in build/signoff/poise/spec/table.md); a "sim" row names the bench, which
`signoff sim signoff/poise.toml BENCH --corner C` runs alone, one corner at a time. Rows marked * miss at one corner or more, or are not built, and stand in signoff/pending.

| row (specification) | figure | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|---|
| vco_cover_low / high | cover, MHz | <= 700 / >= 1000 | 298 / 1731 | 267 / 1364 | 340 / 2220 | sim vco (ideal bias currents) |
| vco_band_overlap | least overlap, % | >= 3 | 14.5 | 11.7 | 15.6 | sim vco |
| loop_bw_low / high | fc over 180..266 channels, MHz | >= 1.5 / <= 2.5 | 1.68 / 1.98 | 1.71 / 2.06 | 1.67 / 1.93 | sim blocks (model on the corner's measured blocks, the RTL's trim) |
| loop_phase_margin | least PM, deg | >= 55 | 59.7 | 56.7 | 60.3 | sim blocks |
| hop_settle / hop_overshoot | 10 % in-band changes, us / % | <= 5 / <= 1 | 4.13 / 0.35 | 4.36 / 0.34 | 3.90 / 0.35 | sim blocks (edge model, the RTL's ramp and re-trim) |
| jitter_frac * | worst fractional channel (705 MHz), ps rms | <= 25 | 31.1 | | | sim blocks (estimate from simulated sensitivities and .noise: ring 21.9, v2i 12.2, MASH 16.8, pump 7.1, R 2.8 ps; doc/plots/phase_noise_tt.png is benches/noise.py --corner tt before the bleed, 29.8 ps) |
| frac_spur | worst of 16 words, dBc | <= -35 | -39.7 | -41.9 | -35.8 | sim blocks (edge model with the pump's measured charge curve, the bleed in it) |
| ref_spur | integer channel 10.0, dBc | <= -35 | -39.5 | -46.8 | -35.8 | sim blocks (transistor detector, pump with its bleed, filter; the v2i's transfer at 100 MHz) |
| power | mW at 1000 MHz, outbuf into 200 fF | <= 25 | 1.48 | | | signoff (the whole transistor loop started in lock, the last 0.1 us averaged, 1001.1 MHz) |
| lock_typical / lock_corners | ppm, mean over 2 us after 1.5 us of settling | <= 50 | 6.23 | 2.81 | 6.23 | sim loop and signoff (settling run; band 5 / 7 / 3, ICP 19 / 22 / 19; 48.3 / 46.8 / 36.0 minutes a corner in CI) |
| agree_phase_step / agree_freq_step | model against the settling run, % of the peak response | <= 20 | 12.7 / 4.8 | 15.4 / 5.1 | 12.2 / 4.8 | sim loop and signoff |
| lock_tr_count / checked / sign | wrong counts / cycles / sign errors | 0 / >= 20 / 0 | 0 / 20 / 0 | 0 / 20 / 0 | 0 / 20 / 0 | signoff (benches/loop_tr.py, every block in transistors; VCTRL +30.7 / +9.2, +36.9 / +9.7, +31.5 / +12.2 mV with REF early / late: both rise, since REF 1 ns late still leads CLK_DIV by about 1.6 ns with the bleed, and the row judges the pair against each other) |
| mash_residue_mean / variance / flat | %, %, dB | <= 0.5 / 1 / 3 | 0.12 / 0.15 / 2.23 | | | sim mash |
| mash11_spikes | largest bin over the words, dB | >= 10 | 28.3 | | | sim mash |
| logic_tests | failures of 43 cocotb tests | 0 | 0 | | | signoff (rtl bench) |
| flow_* * | | | not built | | | signoff/pending |
| stretch: jitter_int, frac_spur_stretch | ps, dBc | <= 8, <= -40 | 26.0, -39.7 | -41.9 | -35.8 | sim blocks |
| lock, whole transistor loop (`make lock-full`) | ppm, last 2 us | (<= 50) | 1.20 | not run | not run | benches/loop_tr.py --bench lock-full --corner tt by hand on commit 54d2743 (the bleed, before the pump's match repair): every block in transistors from an operating point, REF 1 ns early, band 5, ICP 19, 820.001 MHz, 3.56 us in 217 k points, about 4 hours on one core; the run before it (from VM with uic, before the first review's repairs) read 2575 ppm with a slip (doc/plots/lock_tt.png) |

Blocks against the architecture's budgets (project rows in signoff/poise.toml):

| block | figure | target | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|---|
| pfd | reset delay, ps (pump as load) | 150..300 | 211 | 234 | 185 | signoff (benches/pfd.sp) |
| bias | IREF_CP R1 / vdd against tt | 0.95..1.05 | 1.000 | 1.003 | 1.001 | tools/ngrun benches/bias.sp |
| bias | start-up after EN, us | <= 2 | 0.42 | 0.49 | 0.35 | tools/ngrun benches/bias.sp |
| ring | duty at the VCO port with its loads, error, % | <= 3 | 0.53 | 1.49 | 0.14 | sim outbuf (benches/ring_duty.py) |
| outbuf | duty into 200 fF, ring driving, error, % | <= 5 | 0.08 | 1.20 | 0.29 | sim outbuf |
| divider | wrong cycles of 186, 1.4 GHz | 0 | 0 | 0 | 0 | benches/divider.py |
| retime | setup / hold at 1.4 GHz, ps | >= 100 | 399 / 302 | 267 / 430 | 476 / 222 | benches/divider.py |
| cp | window trip against the live taps, mV (VHI / VLO) | <= 30 | 12.3 / 15.6 | 12.3 / 17.8 | 11.5 / 13.4 | tools/ngrun benches/cp_window.sp |
| cp | memory: a cycle's charge off its curve, % | <= 5 | 3.35 | 1.40 | 4.40 | sim cp_charge (benches/cp_charge.py; lock point 2.65 / 2.56 / 2.72 ns) |
| cp | UP/DN mismatch over VL-0.1..VH+0.1, % | <= 3 | 0.44 | 1.34 | 0.37 | sim cp (ten mismatch samples at tt: 0.39..2.55) |
| v2i | peaking up to 200 MHz, dB | <= 1 | 0.00 | 0.00 | 0.59 | sim v2i_ac |
| v2i * | lag at 2.5 MHz, deg | <= 2 | 5.40 | 9.66 | 3.43 | sim v2i_ac |
| vco * | least band step f(b+1)/f(b) | >= 1.05 | 1.038 | 1.034 | 1.040 | sim vco |
| vco | divider's top over the highest f(VCTRL = vdd) | >= 1.15 | 1.332 | 1.174 | 1.450 | sim vco (the chirp from half the highest f(VH)) |
| analog top | supply current with EN low, uA | <= 1 (tt) | 0.215 | | | signoff (benches/en_low.sp; with the bleed's round; 1.21 at ss_hot and 0.130 at ff_cold by sim en_low on the last round's tree, printed) |

## Use

Two commands do all the set-up on a fresh machine (a Python venv from requirements.txt):

    make          # the main job at the typical corner: the settling run (lock, word step, model
                  # agreement) with its plot doc/plots/settle_tt.png, the ten-cycle transistor runs
                  # and power, each bench's figures as it ends and the table of the rows at the end;
                  # about an hour of CPU on one core (CORNER=ss_hot or ff_cold for the others)
    make test     # every test (pytest), then `signoff run signoff/poise.toml`, then signoff/pending
    make lock-full  # the settled lock with every block in transistors, one corner (hours):
                    # benches/loop_tr.py --bench lock-full, from an operating point, REF 1 ns early

`make test` is what CI runs (.ci/run); pytest runs beside signoff, and the run ends with the test
count, signoff's verdict line and the number of pending entries. The run of this round on a clean
clone with an empty HOME took 4429 s on 8 cores: pytest 357 passed beside signoff, signoff's rows
3186 s with verdict OPEN (42 of 49 items passed, every failing item on the pending list), then the
six planted faults in 1191 s, each caught (verdict PASS for faults). That is over issue 6's 60
minutes (signoff/pending, ci_time). The settling run sets it: 36..48 minutes a corner under the
load of the other benches, and its third corner starts only when a first bench ends. The vco,
blocks and divider benches run their ngspice runs side by side on POISE_JOBS workers (default 4).

A bench by hand, one corner: `signoff sim signoff/poise.toml BENCH --corner tt` (benches: vco,
blocks, loop, loop_tr, power, mash, rtl, bias, pfd, outbuf, divider, cp, cp_window, cp_charge,
v2i_ac, en_low), or a plain deck: `tools/ngrun
benches/pfd.sp --corner ss_hot`. A loop with some blocks ideal: `.venv/bin/python benches/loop.py
--word 8.7 --pfd tr --tstop 4e-6` (see `--help`). A wrong corner name, a word outside 7.0..10.0,
a missing kit or tool each stop with an error and change nothing.

## Tools the project needs

- `signoff`, the sign-off command of this machine. It is the project's sign-off: its last line is
  the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is on
  the pending list, which is not a sign-off).
- ngspice 45 with XSPICE and d_cosim (Icarus's ivlng), Icarus Verilog 13, Verilator and yosys (the
  RTL's lint test), the IHP SG13G2 kit under PDK_ROOT, Python 3.11 (numpy, scipy, numba, cocotb,
  matplotlib, pytest, systemrdl-compiler, pinned in requirements.txt).

## Layout of the project

| folder | what |
|---|---|
| spice/ | one leaf block a file (bias, pfd, cp, lf, v2i, ring, tspc23, mmd_ext, retime, outbuf); mmd.sp and poise_analog.sp are the levels above |
| rtl/ | poise_logic.sv and its parts (seq, cal, trim, lockdet, regs, ramp, mash111), poise_regs.rdl (the register map) and poise_regs_pkg.sv (generated from it by tools/regs_gen.py), mash_cosim.sv (the modulator's d_cosim wrapper) |
| model/ | mash.py (bit-exact with the RTL), linear.py (fc, phase margin, responses), edge.py (edge-by-edge loop), control.py (the RTL's calibration, trim and ramp), noise.py (phase noise by source), spur.py (fractional spurs) |
| benches/ | plain decks (pfd, bias, outbuf, cp, cp_window, v2i_ac, en_low, divider_cell), the clock driver of kit inverters (drivers.sp) and the command benches (vco, blocks with noise.py and ref_spur.py, loop.py with the settling run, loop_tr.py with the ten-cycle, power and lock-full runs, cp_charge, ring_duty, divider, mash, rtl) |
| tests/ | pytest (modulator, models, every bench's measurements, the RTL's lint and reset test), cocotb (the logic closed around the model's plant, tests/cocotb/), cases/ (the plant's parameter sets), faults/ (planted bugs, each a patch) |
| signoff/ | poise.toml, the locked limits' copy, pending |
| doc/ | design-notes.md (failures, causes, fixes; loop closed block by block), review.md (findings R1..R14, L1..L16, P1..P5), design_review.rst (second review's cases), logic.md (the logic's ports, registers and algorithms), plots/ |
