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

Status: every analog block in transistors, the ring drawn (layout/ring.py) and simulated from
its extraction in every bench that holds it, the other blocks on their schematics with estimated
wire loads; the logic in SystemVerilog (sequencer, calibration, trim, lock detector with reference
monitor, registers, word ramp and the modulator under poise_logic), placed and routed by the kit's
OpenROAD flow (flow/, `make flow`); and the linear, edge-by-edge and noise models. The loop locks
in the specification's two runs at every corner: a settling run with detector, pump, filter, bias
and v2i as transistors and the ring and divider behavioural, fitted at the corner
(doc/plots/settle_tt.png), and ten reference cycles on every block in transistors, started in the
bleed's periodic state, with REF then 1 ns early and 1 ns late. The pump draws a bleed of a quarter
of its current from VCP, so the loop locks with REF about 2.6 ns ahead of CLK_DIV and every cycle's
charge comes from the UP units alone; its unused units stay biased, so a code step in lock moves
the phase by tens of ps. The drawn ring carries a MIM capacitor on each stage node in place of the
schematic's wire loads, so it runs within 0.93..1.07 of the frequency the loop was designed on
(doc/design-notes.md, drawn ring). The integration package has its sequences (doc/integration.md),
register map views, packaged model and a preliminary datasheet. Not met or not built yet: the
v2i's lag, two fanout limits in the routed logic after the flow's antenna repair, the flow's place
in CI (its bench takes about 90 minutes) and the datasheet's release (signoff/pending, printed by
CI).

## Results

Each figure names the run that made it. "CI" is `.ci/run` on a clean clone of commit b5f04a8 with
an empty HOME (`signoff run -j 24 signoff/poise.toml` beside pytest and `signoff run
signoff/ring.toml`, this machine's 8 cores; every bench's log in
build/signoff/poise/spec/BENCH/CORNER/). That run took 2926 s (rows stage 2516 s, planted
faults 381 s, pytest 437 passed) and ended SIGNOFF OPEN: every row met but those in
signoff/pending; the drawn ring's own configuration ended SIGNOFF PASS. Rows marked * miss at one
corner or more, or are not built, and stand in signoff/pending. Kind: E = the drawn ring from its
extraction with the other blocks on their schematics (every bench that holds the ring), S = the
schematics alone, M = the loop model on blocks measured at the corner (E), R = routed logic.

| row (specification) | figure | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|---|
| vco_cover_low / high | cover, MHz | <= 700 / >= 1000 | 432.3 / 1898 | 316.9 / 1323 | 605.8 / 2719 | E, CI vco (bias block feeding the oscillator) |
| vco_band_overlap | least overlap, % | >= 3 | 26.32 | 23.28 | 27.48 | E, CI vco |
| loop_bw_low / high | fc over the channels, MHz | >= 1.5 / <= 2.5 | 1.68 / 2.00 | 1.64 / 2.01 | 1.77 / 2.07 | M, CI blocks (model on the corner's measured blocks with the pump's settled gain, the RTL's trim, the v2i's lag at each channel's VCTRL) |
| loop_phase_margin | least PM, deg | >= 55 | 58.7 | 56.8 | 59.6 | M, CI blocks |
| hop_settle / hop_overshoot | 10 % in-band changes (settle of the frequency's centred 1 us mean), us / % | <= 5 / <= 1 | 4.13 / 0.36 | 4.47 / 0.41 | 3.75 / 0.31 | M, CI blocks |
| jitter_frac | worst fractional channel, ps rms | <= 25 | 20.8 | | | M, CI blocks (estimate from simulated sensitivities and .noise, worst of 190 fractional channels: word 7.25, band 4, code 21; ring 7.72, v2i 5.78, pump 5.33, R 2.91, MASH 17.40 ps) |
| frac_spur | worst of 24 words, dBc | <= -35 | -37.4 | -39.7 | -41.0 | M, CI blocks |
| ref_spur | integer channel 10.0, dBc | <= -35 | -43.1 | -50.1 | -39.0 | M, CI blocks |
| power | mW at 1000 MHz, outbuf into 200 fF | <= 25 | 3.60 | | | E, CI power |
| lock_typical / lock_corners | ppm over 2 us after 1.5 us | <= 50 | 1.20 | 1.00 | 1.20 | E, CI loop (band 6 / 10 / 1, ICP 20 / 19 / 19 from the DC formula; the ring fitted to its extraction; 27.2..29.3 minutes after the first bench's end in CI) |
| agree_phase_step / agree_freq_step | model against the settling run, % | <= 20 | 13.8 / 4.5 | 15.6 / 5.4 | 12.3 / 5.3 | E, M, CI loop |
| lock_tr_count / checked / sign | wrong counts / cycles / sign errors | 0 / >= 20 / 0 | 0 / 26 / 0 | 0 / 26 / 0 | 0 / 26 / 0 | E, CI loop_tr (band 6 / 10 / 1, ICP 19 from the trim; C1 +2.56 / -3.22, +2.63 / -1.99 and +2.02 / -5.20 mV with REF early / late at tt / ss_hot / ff_cold) |
| mash_residue_mean / variance / flat | %, %, dB over 2^20 cycles after the first 2^17 from reset | <= 0.5 / 1 / 3 | 0.12 / 0.15 / 2.23 | | | CI mash |
| mash11_spikes | largest bin over the words, dB | >= 10 | 28.3 | | | CI mash |
| logic_tests | failures | 0 | 0 | | | CI rtl |
| flow_setup / flow_hold | slack, ns: slow / fast corner | >= 0 | +0.262 / +0.106 | | | signoff sim flow on commit 0d9bbaa (design notes, Flow) |
| flow_drc / flow_violations * | markers / nets | 0 / 0 | 0 / 4 | | | the same |
| stretch: jitter_int *, frac_spur_stretch * | ps, dBc | <= 8, <= -40 | 11.9, -37.4 | -39.7 | -41.0 | M, CI blocks |

Blocks against the architecture's budgets (project rows in signoff/poise.toml), from CI unless
marked:

| block | figure | target | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| pfd | reset delay, ps | 150..300 | 214 | 235 | 188 | pfd |
| bias | IREF_CP R1 / vdd against tt (R1 read on the filter cell); start-up, us | 0.95..1.05; <= 2 | 1.000; 0.42 | 0.999; 0.49 | 1.005; 0.35 | bias |
| ring / outbuf | duty error at the VCO port / into 200 fF, % | <= 3 / <= 5 | 0.54 / 0.16 | 0.93 / 0.53 | 0.27 / 0.09 | outbuf (E) |
| divider, retime | wrong cycles of 186; setup / hold, ps | 0; >= 100 | 0 | setup 473.6 | hold 119.2 | divider (CI: worst corners) |
| cp | window trip, mV; memory, %; UP/DN match, % | <= 30; <= 5; <= 3 | | 17.8; ; 1.16 | ; 3.11; | cp_window, cp_charge, cp (ten samples at tt: 0.76..1.92 %) |
| cp | trim's unit against the pump's settled charge per phase error a code (held 16 cycles), R1 as probed, % | -10..+10 | -0.4 | -5.4 | +7.2 | blocks |
| cp | one-code step in lock: phase, ps / mean frequency, % | <= 200 / <= 0.1 | 71.0 / 0.059 | 96.5 / 0.091 | 60.5 / 0.031 | cp_step (E) |
| v2i | peaking up to 200 MHz over bands 0, 7, 8, 15, VL - 0.1..VH + 0.1, dB | <= 1 | 0.00 | 0.00 | 0.16 | v2i_ac (E) |
| v2i * | lag at 2.5 MHz over the same grid, deg | <= 2 | 22.45 | 24.33 | 21.72 | v2i_ac (E; worst in band 8 above VH; three attempts recorded) |
| vco | least band step f(b+1)/f(b) | >= 1.05 | 1.058 | 1.058 | 1.059 | vco (E) |
| vco | divider's top over the highest f(VCTRL = vdd) | >= 1.15 | 1.312 | 1.332 | 1.279 | vco (E) |
| vco | drift at fixed VCTRL over -40..125 C at each supply, % | <= 5 | 2.23 | 1.94 | 3.20 | vco (E; R1 and R2 with 0.47 in rsil) |
| analog top | supply current with EN low and CLK_REF held low, uA | <= 1 (tt) | 0.260 | | | en_low (E; supplies ramped from 0 V over 100 ns) |

## Use

Two commands do all the set-up on a fresh machine (a Python venv from requirements.txt):

    make          # the main job at the typical corner: the settling run (lock, word step, model
                  # agreement) with its plot, the ten-cycle transistor runs and power, all into
                  # build/main/, each bench's figures as it ends and the table of the rows at the end;
                  # about an hour of CPU on one core (CORNER=ss_hot or ff_cold for the others)
    make plots    # redraws the committed plots in doc/plots/ from their runs at tt (settling
                  # run, blocks bench's phase noise by source, tuning curves; the settling run
                  # and tuning curves last drawn on the trees of commits 7b6a1bb and 86ae8c6, the
                  # phase noise on commit b5f04a8 with signoff's netlist, see signoff/pending, plots)
    make test     # every test (pytest), then `signoff run signoff/poise.toml`, then signoff/pending
    make lock-full  # the settled lock with every block in transistors, one corner (hours):
                    # benches/loop_tr.py --bench lock-full, from an operating point, REF 1 ns early
    make flow     # the logic through the kit's OpenROAD flow on two cores into build/flow (over
                  # an hour), then doc/plots/logic_layout.png from the routed GDS

`make test` is what CI runs (.ci/run); pytest runs beside signoff, and the run ends with the test
count, signoff's verdict line and the number of pending entries. `make test` gives signoff 24
workers, so nearly every run starts at once; the settling run's bench (loop) runs at nice 0, the
benches of one or two long transistor runs (loop_tr, power, cp_step) at 4, the rest at 10
(benches/spicelib.py). Each corner's band table is measured once, at nice 0, and shared by the
benches that need it (benches/vco.py, shared_table, in build/bands/). The clean-clone run of
commit b5f04a8 took 2926 s, inside the architecture's 60 minutes: the rows stage 2516 s (the last
benches, blocks at the three corners, ended 41 to 42 minutes after the first bench's end; blocks
at tt took 2505 s of wall time for 1221 s of CPU), the planted faults 381 s (6 of 6 caught),
pytest (437 passed) and the drawn ring's own sign-off beside them. The run of commit 26d3fbe took
4811 s and that of commit 17bd22f 3249 s; what the spread goes to was not separated (listed in
signoff/pending, ci_time). The logic's flow
bench takes 90 minutes on three cores, so it is kept out of CI until it fits the hour
(signoff/pending, flow).
Long runs print their set-up steps and their simulated time every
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
  read_slang and OpenSTA (the RTL's lint test and tools/logic_sta.sh), KLayout (the drawn ring, the
  layout plots and the kit's DRC deck), the OpenROAD flow scripts ($FLOW_HOME, `make flow`), the IHP SG13G2 kit under PDK_ROOT, Python 3.11 (numpy, scipy, numba, cocotb,
  matplotlib, pytest, systemrdl-compiler, pinned in requirements.txt).

## Layout of the project

| folder | what |
|---|---|
| spice/ | one leaf block a file (bias, pfd, cp, lf, v2i, ring, tspc23, mmd_ext, retime, outbuf); mmd.sp and poise_analog.sp are the levels above |
| rtl/ | poise_logic.sv and its parts (seq, cal, trim, lockdet, regs, ramp, mash111), poise_regs.rdl (the register map) and what tools/regs_gen.py generates from it: poise_regs_pkg.sv (the package regs uses), poise_regs.h (C header) and poise_regs.xml (IP-XACT), with doc/registers.md (the table), mash_cosim.sv (the modulator's d_cosim wrapper) |
| model/ | mash.py (bit-exact with the RTL), linear.py (fc, phase margin, responses), edge.py (edge-by-edge loop), control.py (the RTL's calibration, trim and ramp), noise.py (phase noise by source), spur.py (fractional spurs), cli.py and pyproject.toml (the package poise-model: `pip install ./model`, then `poise-model PARAMS --word N [--corner C]` prints the band, the trim's code, VCTRL, Kvco, fc and phase margin from a parameter file of measured blocks, as tests/cases/model_params.toml) |
| benches/ | plain decks (pfd, bias, outbuf, cp, cp_window, en_low, divider_cell), the drivers of kit devices (drivers.sp: clock, the ring's output stage, the logic's buffer), corner.py (the corner's measured set-up: bands, pump code and trim, filter and pump probes, the ring's input and fit, the v2i's transfer, the divider's delay) and the command benches (vco, blocks with noise.py and ref_spur.py, loop.py with the settling run, loop_tr.py with the ten-cycle, power and lock-full runs, cp_charge, cp_step, v2i_ac, ring_duty, divider, mash, rtl) |
| tests/ | pytest (modulator, models, every bench's measurements, the RTL's lint and reset test), cocotb (the logic closed around the model's plant, tests/cocotb/), cases/ (the plant's parameter sets and the packaged model's parameter file), faults/ (planted bugs, each a patch) |
| layout/ | ring.py (the drawn ring in KLayout's PCells, `make layout` writes build/ring.gds) and plot_ring.py (doc/plots/ring_layout.png) |
| flow/ | the logic through the kit's OpenROAD flow (run.sh with its config.mk, SDC and hooks; `make flow`), corner_sta.tcl (each corner timed alone), layout_png.py (doc/plots/logic_layout.png) |
| signoff/ | poise.toml, ring.toml (the drawn ring's DRC, LVS, extraction and its row), the locked limits' copy, pending |
| tools/ | ngrun (a plain deck by hand), ring_merge.py (the drawn ring's extraction with its fingers merged, `make extract`), pump_noise_split.py (the pump's jitter share by device group), regs_gen.py (the register map's four views), logic_sta.sh (the logic's timing by hand), settle_cost.py (the settling run's cost by piece), plot_settle.py, ring_input_check.py (the ring's tuning input against the running ring), drift_grid.py (the vco bench's drift grid alone) |
| doc/ | design-notes.md (the blocks, the model's equations, failures, causes, fixes), review.md (findings R1..R14, L1..L16, P1..P5, T1..T14, Q3..Q5, D1..D7), design_review.rst (second review's cases), logic.md (the logic's ports, registers and algorithms), integration.md (start-up and mode sequences: register writes and waits, each run by the rtl bench), datasheet.md (preliminary: schematic and model figures), registers.md (the register table, generated from rtl/poise_regs.rdl), plots/ |
