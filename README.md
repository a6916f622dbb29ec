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

Status: every analog block in transistors with estimated wire loads, the logic in SystemVerilog
(sequencer, calibration, trim, lock detector with reference monitor, registers, word ramp and the
modulator under poise_logic), and the linear, edge-by-edge and noise models. The loop locks in the
specification's two runs at every corner: a settling run with detector, pump, filter, bias and
v2i as transistors and the ring and divider behavioural, fitted at the corner
(doc/plots/settle_tt.png), and ten reference cycles on every block in transistors, started in the
bleed's periodic state, with REF then 1 ns early and 1 ns late. The pump draws a bleed of a quarter
of its current from VCP, so the loop locks with REF about 2.6 ns ahead of CLK_DIV and every cycle's
charge comes from the UP units alone; its unused units stay biased, so a code step in lock moves
the phase by tens of ps. The ring and its tuning current are scaled 8x against the last round for
noise, and the v2i's copy loop has a dominant pole. Not met or not built yet: the v2i's lag, the
band steps, the drift at fixed VCTRL, the OpenROAD flow, the drawn ring and the integration
package (signoff/pending, printed by CI).

## Results

Each figure names the run that made it. "CI" is the run of .ci/run on a clean clone of commit
cfbe973 with an empty HOME (`signoff run -j 24 signoff/poise.toml`; every bench's log in
build/signoff/poise/spec/BENCH/CORNER/). That run was stopped before its end: loop_tr at ff_cold
hung in ngspice's transient operating point, and its planted-fault stage did not run. loop_tr was
mended (the bias block's nodeset, commit after cfbe973) and rerun alone at each corner ("sim",
`signoff sim signoff/poise.toml BENCH --corner C`). Rows marked * miss at one corner or more, or
are not built, and stand in signoff/pending. Every figure is on the schematic with wire loads;
nothing is extracted yet.

| row (specification) | figure | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|---|
| vco_cover_low / high | cover, MHz | <= 700 / >= 1000 | 288 / 1713 | 260 / 1353 | 316 / 2164 | CI vco (bias block feeding the oscillator) |
| vco_band_overlap | least overlap, % | >= 3 | 15.7 | 12.4 | 18.7 | CI vco |
| loop_bw_low / high | fc over 211 / 286 / 193 channels, MHz | >= 1.5 / <= 2.5 | 1.70 / 2.02 | 1.74 / 2.10 | 1.65 / 1.95 | CI blocks (model on the corner's measured blocks, the RTL's trim, the v2i's lag at each channel's VCTRL) |
| loop_phase_margin | least PM, deg | >= 55 | 58.5 | 55.2 | 59.3 | CI blocks |
| hop_settle / hop_overshoot | 10 % in-band changes, us / % | <= 5 / <= 1 | 4.07 / 0.35 | 4.45 / 0.39 | 3.88 / 0.37 | CI blocks (edge model, the RTL's ramp and one-code re-trims, each with the pump's measured step charge) |
| jitter_frac | worst fractional channel (705 MHz), ps rms | <= 25 | 21.2 | | | CI blocks (estimate from simulated sensitivities and .noise) |
| frac_spur | worst of 24 words, dBc | <= -35 | -38.7 | -39.9 | -39.4 | CI blocks (edge model with the pump's measured charge curve) |
| ref_spur | integer channel 10.0, dBc | <= -35 | -41.7 | -50.1 | -35.8 | CI blocks (transistor detector, pump and filter; the v2i's transfer at 100 MHz) |
| power | mW at 1000 MHz, outbuf into 200 fF | <= 25 | 3.46 | | | CI power (the whole transistor loop started in lock, the last 0.1 us averaged, 1001.2 MHz) |
| lock_typical / lock_corners | ppm, mean over 2 us after 1.5 us of settling | <= 50 | 1.70 | 0.72 | 1.70 | CI loop (band 5 / 7 / 3, ICP 19 / 22 / 19; 32.7..35.3 minutes a corner) |
| agree_phase_step / agree_freq_step | model against the settling run, % of the peak response | <= 20 | 14.8 / 4.9 | 17.0 / 5.9 | 15.3 / 5.8 | CI loop |
| lock_tr_count / checked / sign | wrong counts / cycles / sign errors | 0 / >= 20 / 0 | 0 / 26 / 0 | 0 / 26 / 0 | 0 / 26 / 0 | CI loop_tr at tt and ss_hot, sim loop_tr at ff_cold after its mend (C1 +2.91 / -3.42, +3.75 / -2.86 and +2.11 / -5.88 mV with REF early / late; the sim runs at tt and ss_hot after the mend read the same) |
| mash_residue_mean / variance / flat | %, %, dB | <= 0.5 / 1 / 3 | 0.12 / 0.15 / 2.23 | | | CI mash |
| mash11_spikes | largest bin over the words, dB | >= 10 | 28.3 | | | CI mash |
| logic_tests | failures of 57 cocotb tests | 0 | 0 | | | CI rtl |
| flow_* * | | | not built | | | signoff/pending |
| stretch: jitter_int, frac_spur_stretch | ps, dBc | <= 8, <= -40 | 14.1, -38.7 | -39.9 | -39.4 | CI blocks |
| lock, whole transistor loop (`make lock-full`) | ppm, last 2 us | (<= 50) | 1.20 | not run | not run | benches/loop_tr.py --bench lock-full --corner tt by hand on commit 54d2743 (an earlier pump and the 1x ring): REF 1 ns early, band 5, ICP 19, 820.001 MHz, 3.56 us in 217 k points, about 4 hours on one core; not rerun on this tree |

Blocks against the architecture's budgets (project rows in signoff/poise.toml), all from CI:

| block | figure | target | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| pfd | reset delay, ps (pump as load) | 150..300 | 214 | 235 | 188 | pfd |
| bias | IREF_CP R1 / vdd against tt | 0.95..1.05 | 1.000 | 1.003 | 1.001 | bias |
| bias | start-up after EN, us | <= 2 | 0.42 | 0.49 | 0.35 | bias |
| ring | duty at the VCO port with its loads, error, % | <= 3 | 0.68 | 1.04 | 0.18 | outbuf |
| outbuf | duty into 200 fF, ring driving, error, % | <= 5 | 0.21 | 0.66 | 0.27 | outbuf |
| divider | wrong cycles of 186, 1.4 GHz, ring-output driver | 0 | 0 | 0 | 0 | divider |
| retime | setup / hold at 1.4 GHz, ps | >= 100 | 539 / 164 | 474 / 227 | 582 / 119 | divider |
| cp | window trip against the live taps, mV (VHI / VLO) | <= 30 | 12.1 / 15.6 | 12.3 / 17.8 | 11.5 / 13.4 | cp_window |
| cp | memory: a cycle's charge off its curve, % | <= 5 | 2.40 | 2.50 | 3.11 | cp_charge |
| cp | UP/DN mismatch over VL-0.1..VH+0.1, % | <= 3 | 0.55 | 1.16 | 0.49 | cp (ten mismatch samples at tt: 0.76..1.92) |
| cp | one-code step in lock (23 -> 24, 31 -> 32, both ways): phase, ps / 100 ns mean frequency, % | <= 200 / <= 0.1 | 49 / 0.046 | 109 / 0.096 | 73 / 0.051 | cp_step |
| v2i | peaking up to 200 MHz over bands 0, 7, 8, 15 and VL - 0.1..VH + 0.1, dB | <= 1 | 0.00 | 0.00 | 0.19 | v2i_ac |
| v2i * | lag at 2.5 MHz over the same grid, deg | <= 2 | 30.4 | 41.1 | 22.3 | v2i_ac (worst at VH + 0.09 V; inside VL..VH 5.2 / 7.9 / 3.7) |
| vco * | least band step f(b+1)/f(b) | >= 1.05 | 1.038 | 1.035 | 1.041 | vco |
| vco | divider's top over the highest f(VCTRL = vdd) | >= 1.15 | 1.461 | 1.321 | 1.556 | vco (wire-loaded divider) |
| vco | drift at fixed VCTRL over -40..125 C at each supply, % (printed, no row yet) | (<= 5) | 9.0 | 12.8 | 12.7 | vco |
| analog top | supply current with EN low, uA | <= 1 (tt) | 0.249 | | | en_low |

## Use

Two commands do all the set-up on a fresh machine (a Python venv from requirements.txt):

    make          # the main job at the typical corner: the settling run (lock, word step, model
                  # agreement) with its plot, the ten-cycle transistor runs and power, all into
                  # build/main/, each bench's figures as it ends and the table of the rows at the end;
                  # about an hour of CPU on one core (CORNER=ss_hot or ff_cold for the others)
    make plots    # redraws the committed plots in doc/plots/ from their runs at tt
    make test     # every test (pytest), then `signoff run signoff/poise.toml`, then signoff/pending
    make lock-full  # the settled lock with every block in transistors, one corner (hours):
                    # benches/loop_tr.py --bench lock-full, from an operating point, REF 1 ns early

`make test` is what CI runs (.ci/run); pytest runs beside signoff, and the run ends with the test
count, signoff's verdict line and the number of pending entries. signoff takes its runs in the
order of the rows, so `make test` gives it 24 workers and every run starts at once; every ngspice
run but the settling run's goes at nice 5. In this round's clean-clone run the rows' benches but
loop_tr at ff_cold ended within 50 minutes on 8 cores (the settling runs 32.7..35.3 minutes a
corner, from 36..48 before), pytest gave 406 passed, and loop_tr at ff_cold hung in its operating
point (mended since); the whole run with its planted faults was not timed this round, so the
60 minutes of the architecture's CI budget are not shown (signoff/pending, ci_time). Long runs
print their set-up steps and their simulated time every three minutes on stderr.

A bench by hand, one corner: `signoff sim signoff/poise.toml BENCH --corner tt` (benches: vco,
blocks, loop, loop_tr, power, mash, rtl, bias, pfd, outbuf, divider, cp, cp_window, cp_charge,
cp_step, v2i_ac, en_low), or a plain deck: `tools/ngrun
benches/pfd.sp --corner ss_hot`. A loop with some blocks ideal: `.venv/bin/python benches/loop.py
--word 8.7 --pfd tr --tstop 4e-6` (see `--help`). A wrong corner name, a word outside 7.0..10.0,
a missing kit or tool each stop with an error and change nothing.

## Tools the project needs

- `signoff`, the sign-off command of this machine. It is the project's sign-off: its last line is
  the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is on
  the pending list, which is not a sign-off).
- ngspice 45 with XSPICE and d_cosim (Icarus's ivlng), Icarus Verilog 13, Verilator, yosys with
  read_slang and OpenSTA (the RTL's lint test and tools/logic_sta.sh), the IHP SG13G2 kit under PDK_ROOT, Python 3.11 (numpy, scipy, numba, cocotb,
  matplotlib, pytest, systemrdl-compiler, pinned in requirements.txt).

## Layout of the project

| folder | what |
|---|---|
| spice/ | one leaf block a file (bias, pfd, cp, lf, v2i, ring, tspc23, mmd_ext, retime, outbuf); mmd.sp and poise_analog.sp are the levels above |
| rtl/ | poise_logic.sv and its parts (seq, cal, trim, lockdet, regs, ramp, mash111), poise_regs.rdl (the register map) and poise_regs_pkg.sv (generated from it by tools/regs_gen.py), mash_cosim.sv (the modulator's d_cosim wrapper) |
| model/ | mash.py (bit-exact with the RTL), linear.py (fc, phase margin, responses), edge.py (edge-by-edge loop), control.py (the RTL's calibration, trim and ramp), noise.py (phase noise by source), spur.py (fractional spurs) |
| benches/ | plain decks (pfd, bias, outbuf, cp, cp_window, en_low, divider_cell), the drivers of kit devices (drivers.sp: clock, the ring's output stage, the logic's buffer), corner.py (the corner's measured set-up: bands, pump code and trim, filter and pump probes, the ring's input and fit, the v2i's transfer, the divider's delay) and the command benches (vco, blocks with noise.py and ref_spur.py, loop.py with the settling run, loop_tr.py with the ten-cycle, power and lock-full runs, cp_charge, cp_step, v2i_ac, ring_duty, divider, mash, rtl) |
| tests/ | pytest (modulator, models, every bench's measurements, the RTL's lint and reset test), cocotb (the logic closed around the model's plant, tests/cocotb/), cases/ (the plant's parameter sets), faults/ (planted bugs, each a patch) |
| signoff/ | poise.toml, the locked limits' copy, pending |
| tools/ | ngrun (a plain deck by hand), regs_gen.py (the register package), logic_sta.sh (the logic's timing by hand), settle_cost.py (the settling run's cost by piece), plot_settle.py, ring_input_check.py (the ring's tuning input against the running ring), drift_grid.py (the vco bench's drift grid alone) |
| doc/ | design-notes.md (the blocks, the model's equations, failures, causes, fixes), review.md (findings R1..R14, L1..L16, P1..P5, T1..T14, Q3..Q5), design_review.rst (second review's cases), logic.md (the logic's ports, registers and algorithms), plots/ |
