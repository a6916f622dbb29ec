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
noise, and the v2i's copy loop has a dominant pole. The integration package has its sequences
(doc/integration.md), register map views, packaged model and a preliminary datasheet. Not met or
not built yet: the v2i's lag, the OpenROAD flow, the drawn ring and the datasheet's extracted
figures (signoff/pending, printed by CI).

## Results

Each figure names the run that made it. "CI" is `.ci/run` on a clean clone of commit 7b6a1bb with
an empty HOME (`signoff run -j 24 signoff/poise.toml`, this machine's 8 cores; every bench's log in
build/signoff/poise/spec/BENCH/CORNER/). That run took 2589 s (rows stage 2210 s, planted faults
356 s, pytest beside them: 421 passed) and ended SIGNOFF OPEN: every row met but those in
signoff/pending. The clean-clone run of the final tree (commit cebe81d: the register map's views,
the packaged model, the sequences' document and case, the datasheet and the redrawn plots on the
same circuits and benches) took 2815 s (rows 2393 s, faults 394 s, pytest 427 passed), SIGNOFF
OPEN, every figure equal to that run's. Rows marked * miss at one corner or more, or are not built, and stand in
signoff/pending. Every figure is on the schematic with wire loads; nothing is extracted yet.

| row (specification) | figure | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|---|
| vco_cover_low / high | cover, MHz | <= 700 / >= 1000 | 444.6 / 1910 | 358.1 / 1409 | 553.7 / 2578 | CI vco (bias block feeding the oscillator) |
| vco_band_overlap | least overlap, % | >= 3 | 25.8 | 22.18 | 28.17 | CI vco |
| loop_bw_low / high | fc over the channels, MHz | >= 1.5 / <= 2.5 | 1.70 / 2.03 | 1.74 / 2.09 | 1.66 / 1.93 | CI blocks (model on the corner's measured blocks, the RTL's trim, the v2i's lag at each channel's VCTRL) |
| loop_phase_margin | least PM, deg | >= 55 | 58.5 | 55.9 | 59.7 | CI blocks |
| hop_settle / hop_overshoot | 10 % in-band changes, us / % | <= 5 / <= 1 | 4.10 / 0.37 | 4.37 / 0.44 | 3.80 / 0.33 | CI blocks |
| jitter_frac | worst fractional channel, ps rms | <= 25 | 20.5 | | | CI blocks (estimate from simulated sensitivities and .noise) |
| frac_spur | worst of 24 words, dBc | <= -35 | -38.7 | -40.0 | -38.6 | CI blocks |
| ref_spur | integer channel 10.0, dBc | <= -35 | -41.1 | -48.2 | -37.0 | CI blocks |
| power | mW at 1000 MHz, outbuf into 200 fF | <= 25 | 3.45 | | | CI power |
| lock_typical / lock_corners | ppm over 2 us after 1.5 us | <= 50 | 0.70 | 1.01 | 1.70 | CI loop (band 6 / 9 / 2, ICP 20 / 20 / 19; 26.1..27.8 minutes a corner in CI) |
| agree_phase_step / agree_freq_step | model against the settling run, % | <= 20 | 14.3 / 4.7 | 15.8 / 5.2 | 12.5 / 5.5 | CI loop |
| lock_tr_count / checked / sign | wrong counts / cycles / sign errors | 0 / >= 20 / 0 | 0 / 26 / 0 | 0 / 26 / 0 | 0 / 26 / 0 | CI loop_tr (C1 +2.74 / -3.80, +3.01 / -2.32 and +1.81 / -6.13 mV with REF early / late at tt / ss_hot / ff_cold) |
| mash_residue_mean / variance / flat | %, %, dB | <= 0.5 / 1 / 3 | 0.12 / 0.15 / 2.23 | | | CI mash |
| mash11_spikes | largest bin over the words, dB | >= 10 | 28.3 | | | CI mash |
| logic_tests | failures | 0 | 0 | | | CI rtl |
| flow_* * | | | not built | | | signoff/pending |
| stretch: jitter_int, frac_spur_stretch | ps, dBc | <= 8, <= -40 | 12.3, -38.7 | -40.0 | -38.6 | CI blocks |

Blocks against the architecture's budgets (project rows in signoff/poise.toml), from CI unless
marked:

| block | figure | target | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| pfd | reset delay, ps | 150..300 | 214 | 235 | 188 | pfd |
| bias | IREF_CP R1 / vdd against tt (R1 read on the filter cell); start-up, us | 0.95..1.05; <= 2 | 1.000; 0.42 | 0.999; 0.49 | 1.005; 0.35 | bias |
| ring / outbuf | duty error at the VCO port / into 200 fF, % | <= 3 / <= 5 | 0.62 / 0.21 | 0.97 / 0.51 | 0.23 / 0.08 | outbuf |
| divider, retime | wrong cycles of 186; setup / hold, ps | 0; >= 100 | 0 | setup 473.6 | hold 119.2 | divider (CI: worst corners) |
| cp | window trip, mV; memory, %; UP/DN match, % | <= 30; <= 5; <= 3 | | 17.8; ; 1.16 | ; 3.11; | cp_window, cp_charge, cp (ten samples at tt: 0.76..1.92 %) |
| cp | one-code step in lock: phase, ps / mean frequency, % | <= 200 / <= 0.1 | 65.5 / 0.061 | 97.1 / 0.093 | 58.5 / 0.034 | cp_step |
| v2i | peaking up to 200 MHz over bands 0, 7, 8, 15, VL - 0.1..VH + 0.1, dB | <= 1 | 0.00 | 0.00 | 0.17 | v2i_ac |
| v2i * | lag at 2.5 MHz over the same grid, deg | <= 2 | 22.45 | 24.33 | 21.73 | v2i_ac (worst in band 8 above VH; three attempts recorded) |
| vco | least band step f(b+1)/f(b) | >= 1.05 | 1.058 | 1.055 | 1.060 | vco |
| vco | divider's top over the highest f(VCTRL = vdd) | >= 1.15 | 1.310 | 1.235 | 1.340 | vco |
| vco | drift at fixed VCTRL over -40..125 C at each supply, % | <= 5 | 2.77 | 3.87 | 4.00 | vco (R1 and R2 with 0.47 in rsil) |
| analog top | supply current with EN low, uA | <= 1 (tt) | 0.261 | | | en_low (supplies ramped from 0 V over 100 ns) |

## Use

Two commands do all the set-up on a fresh machine (a Python venv from requirements.txt):

    make          # the main job at the typical corner: the settling run (lock, word step, model
                  # agreement) with its plot, the ten-cycle transistor runs and power, all into
                  # build/main/, each bench's figures as it ends and the table of the rows at the end;
                  # about an hour of CPU on one core (CORNER=ss_hot or ff_cold for the others)
    make plots    # redraws the committed plots in doc/plots/ from their runs at tt (settling
                  # run, blocks bench's phase noise by source, tuning curves; last drawn on the
                  # trees of commits 7b6a1bb and 86ae8c6, whose circuits and benches are the same)
    make test     # every test (pytest), then `signoff run signoff/poise.toml`, then signoff/pending
    make lock-full  # the settled lock with every block in transistors, one corner (hours):
                    # benches/loop_tr.py --bench lock-full, from an operating point, REF 1 ns early

`make test` is what CI runs (.ci/run); pytest runs beside signoff, and the run ends with the test
count, signoff's verdict line and the number of pending entries. `make test` gives signoff 24
workers, so nearly every run starts at once; the settling run's bench (loop) runs at nice 0, the
benches of one or two long transistor runs (loop_tr, power, cp_step) at 4, the rest at 10
(benches/spicelib.py). Each corner's band table is measured once, at nice 0, and shared by the
benches that need it (benches/vco.py, shared_table, in build/bands/). The clean-clone run of
commit 7b6a1bb took 2589 s against the architecture's 60 minutes: about 40 s of set-up (the
venv), the rows stage 2210 s (the three band tables 5.8..6.3 minutes; the settling runs ended at
26.3..27.9 minutes, loop_tr, power and cp_step at 24.7..32.0, and blocks, divider, v2i_ac and
cp_step at ff_cold, which waited 19 minutes for a slot of the 24, last at 34.5..37.0), the planted
faults 356 s (the stuck-band fault's three vco corners side by side, 5.6 minutes), pytest's four
minutes hidden beside the rows. Long runs print their set-up steps and their simulated time every
three minutes on stderr.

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
| rtl/ | poise_logic.sv and its parts (seq, cal, trim, lockdet, regs, ramp, mash111), poise_regs.rdl (the register map) and what tools/regs_gen.py generates from it: poise_regs_pkg.sv (the package regs uses), poise_regs.h (C header) and poise_regs.xml (IP-XACT), with doc/registers.md (the table), mash_cosim.sv (the modulator's d_cosim wrapper) |
| model/ | mash.py (bit-exact with the RTL), linear.py (fc, phase margin, responses), edge.py (edge-by-edge loop), control.py (the RTL's calibration, trim and ramp), noise.py (phase noise by source), spur.py (fractional spurs), cli.py and pyproject.toml (the package poise-model: `pip install ./model`, then `poise-model PARAMS --word N [--corner C]` prints the band, the trim's code, VCTRL, Kvco, fc and phase margin from a parameter file of measured blocks, as tests/cases/model_params.toml) |
| benches/ | plain decks (pfd, bias, outbuf, cp, cp_window, en_low, divider_cell), the drivers of kit devices (drivers.sp: clock, the ring's output stage, the logic's buffer), corner.py (the corner's measured set-up: bands, pump code and trim, filter and pump probes, the ring's input and fit, the v2i's transfer, the divider's delay) and the command benches (vco, blocks with noise.py and ref_spur.py, loop.py with the settling run, loop_tr.py with the ten-cycle, power and lock-full runs, cp_charge, cp_step, v2i_ac, ring_duty, divider, mash, rtl) |
| tests/ | pytest (modulator, models, every bench's measurements, the RTL's lint and reset test), cocotb (the logic closed around the model's plant, tests/cocotb/), cases/ (the plant's parameter sets and the packaged model's parameter file), faults/ (planted bugs, each a patch) |
| signoff/ | poise.toml, the locked limits' copy, pending |
| tools/ | ngrun (a plain deck by hand), regs_gen.py (the register map's four views), logic_sta.sh (the logic's timing by hand), settle_cost.py (the settling run's cost by piece), plot_settle.py, ring_input_check.py (the ring's tuning input against the running ring), drift_grid.py (the vco bench's drift grid alone) |
| doc/ | design-notes.md (the blocks, the model's equations, failures, causes, fixes), review.md (findings R1..R14, L1..L16, P1..P5, T1..T14, Q3..Q5), design_review.rst (second review's cases), logic.md (the logic's ports, registers and algorithms), integration.md (start-up and mode sequences: register writes and waits, each run by the rtl bench), datasheet.md (preliminary: schematic and model figures), registers.md (the register table, generated from rtl/poise_regs.rdl), plots/ |
