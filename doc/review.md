# The project's own review table

One row for each finding of the design review of the plan (R1..R14), with the test or run that
shows it fixed, or the part that will. "Shown" means the named run was made and its figure
is the one quoted; "built" means the part is in the design but its test is not yet run; "open"
means not built yet, and listed in signoff/pending.

| id | finding (short) | what was done | test or run | status |
|---|---|---|---|---|
| R1 | P changes while the MMD reads it | 4-bit P load register in spice/mmd_ext.sp, loaded on the VCO edge that starts each division cycle; the logic hands P a cycle ahead; bridge and co-simulation delays 20 ps | `benches/divider.py` (signoff bench `divider`, rows divider_cycles, divider_checked): every modulus 4..15 and all 144 ordered transitions at 1.4 GHz, P changed 100 ps after CLK_DIV and 1.75 ns before the next edge: 0 wrong cycles of 186 at tt, ss_hot, ff_cold | shown |
| R2 | Nint reaches P before F reaches y | P[n] = Nint[n-L] + y[n], L = 2 (rtl/mash111.sv, model/mash.py); ramp hands P-aligned words and never F = 0 (rtl/ramp.sv) | `tests/test_mash.py`: ramps 7.99<->8.01 and 8.99<->9.01 both ways, running sum of (P - N) within 1.88 (limit +-2); planted fault mash_nint_undelayed fails it; cocotb `ramps_across_integers` in the closed loop: 7.95 <-> 8.05 and 8.95 <-> 9.05 within 1.76 and 1.80 | shown |
| R3 | a band of ratio 1.20 holds only +-9 % | bands 1.30..1.50, halves >= 1.13, overlap >= 12 % (spice/v2i.sp, spice/ring.sp); seq keeps the band when the held and the new word both pass the 3 % guard (rtl/seq.sv, doc/logic.md) | `benches/vco.py` ratio_min/max, half_ratio_min, overlap_min_pct; cocotb `change_across_band_relocks`; blocks bench hops from VM both ways | shown; targets missed at some corners (signoff/pending, vco_targets) |
| R4 | the drawn ring runs at 0.45..0.8 of bare | wire loads CWIRE1..3 on the ring's schematic sized to 0.6 of bare until it was drawn; cover target 525..1333 MHz. Drawn, the ring ran 2.0..2.75 x the wire-loaded schematic (D1 below), so each stage node got a MIM of its own and the wire loads went | `benches/vco.py` on the wire-loaded schematic: cover 444.6..1910 / 358.1..1409 / 553.7..2578 MHz (the clean-clone CI of commit 7b6a1bb); on the drawn ring 436.2..1902 / 318.9..1332 / 622.8..2716 MHz at tt / ss_hot / ff_cold (the clean-clone CI of commit 17bd22f) | shown on the drawn ring: it covers 700..1000 MHz at every corner by itself |
| R5 | the modulator's noise is 12..18 ps, not 2 | budget re-set; zero fc/5 (spice/lf.sp); fc target 1.9 MHz; the MASH 1-1-1's shaped noise in model/noise.py, checked against the bit-exact sequence's spectrum | `benches/noise.py --corner tt`: MASH 14.9 ps of 29.8 ps (estimate); tests/test_noise.py; CI blocks of commit b5f04a8: jitter_frac 20.8 ps at the worst fractional channel (MASH 17.4 ps) | shown (estimate) |
| R6 | fc spread +-18..21 % with 44-count segments | the target's segment recounted over 8192 cycles (rtl/cal.sv), trim from the recount (rtl/trim.sv); the model's calibration and trim are the RTL's integers (model/control.py) | cocotb `cold_start` on five parameter sets; `blocks` bench: fc and PM over the channel sweep at every corner with the RTL's counts | shown |
| R7 | an in-band change keeps the start-up ICP | seq re-trims ICP at each leg of at most 2.98 % along the ramp | cocotb `in_band_change_up_and_down` (ICP one code at a time, the trim formula at the end); blocks bench over channels reached by changes | shown |
| R8 | ICP codes clamp at the low bands | the V-to-I range scales with BAND (BAND3 widens the upper eight bands' range) so each band keeps a ratio of 1.30..1.50 | `benches/vco.py` prints the ratio per band (1.375..1.481 / 1.326..1.420 / 1.392..1.530); `blocks` prints the code range (19..29 / 19..33 / 17..26) | built; ratio 1.530 in band 0 at ff_cold and codes under 20 at ff_cold (signoff/pending) |
| R9 | a stopped or extra REF edge goes unseen | reference monitor on CLK_DIV in lockdet: an alarm clears OE from its CLK_DIV flop; two odd cycles within 4 are a fault with FORCE at once; a net count of 2 within a 512-cycle watch is a lasting error's slip (loss of lock), anything else a fault at the watch's end; outbuf clears OE within a period, or 3.2..7.4 ns with the clock stopped | cocotb `ref_stopped`, `ref_extra_edge`, `ref_extra_edge_worst_phase`, `ref_runt`, `ref_missing_edge`, `lasting_error_*`, the monitor cases of test_lockdet: OE low within 100 ns | shown (signoff sim rtl: 43 tests, 0 failures) |
| R10 | power-up: no reset, P = 0..3, zero LFSR, closing from VH | async reset with P = 15 (rtl/mash111.sv), release through a two-flop synchroniser on CLK_DIV (rtl/seq.sv), LFSR leaves zero, MMD takes P < 4 as 4, close from VM | `tests/test_mash.py`; `tests/test_rtl_reset.py` (Icarus, every input driven, no X or Z on any output after release, CLK_DIV running and dead); cocotb cold starts sampled every 100 ns; `benches/divider.py` with P = 0..3 | shown |
| R11 | switching the modulator with OE high kicks the phase | mode changes only with OE low; integer words reached by a change stay fractional at F = 1; integer mode left with OE high from the cleared modulator at F = 1 (second review, case 3) | cocotb `integer_mode_enter_and_leave` | shown |
| R12 | a word torn in the crossing | BUSY, PSLVERR and a sticky error bit (rtl/regs.sv), toggle and acknowledge on reaching the target (rtl/ramp.sv) | cocotb `writes_refused_while_busy`, `out_of_range_and_read_only` | shown |
| R13 | the transistor loop costs too much CI time | the lock in the specification's two runs (architecture, "Benches and figures"): a settling run with the ring and divider behavioural and fitted at the corner, ten cycles on transistors alone, power on the whole transistor loop for 0.2 us; no fault on a loop row; the vco, blocks and divider benches and the settling run's set-up run side by side on POISE_JOBS workers; pytest beside signoff | signoff benches `loop` (4.57 us, 83.6 k points, 39..47 minutes a corner under load), `loop_tr` and `power`; each prints sim_time_us, sim_points and ms_per_point; the CI run of this round: 4369 s (rows 3209 s, faults 1115 s against 2653 s before) | shown: lock_typical and lock_corners met at every corner (9.29 / 2.56 / 13.29 ppm); the whole CI is still over its 60-minute budget (signoff/pending, ci_time) |
| R14 | VCTRL drifts with temperature after calibration | drift figure in the vco bench; VHI/VLO comparators in cp on live taps; seq watches them while a channel is held and through every ramp | `benches/vco.py` drift_pct_max (the project row vco_drift: over -40..125 C at fixed VCTRL, band 8, at each of 1.14, 1.2, 1.26 V; 3.70 / 5.71 / 2.34 % at tt / ss_hot / ff_cold by signoff sim vco on commit 08d98b8, 16.1..17.9 % before the compensated resistors); cocotb `vhi_raised_mid_ramp` (OE low within 0.2 us, next band, BUSY high) | shown; the drift itself is L7 |

## Review of the first transistor loop

Rows for the findings of the review of the first transistor loop (L1..L16) and of the changed plan
(P1..P5). Figures of the blocks, loop, loop_tr and power benches are from `signoff sim` at each
corner on the tree of this round; the others name their runs.

| id | finding (short) | what was done | test or run | status |
|---|---|---|---|---|
| L1 | the loop can latch above VH + 0.15 V (v2i copy leaves saturation) | ITUNE bounded: 0.14 R1 degeneration caps the servo node near 0.85 VDD and a cascode holds the copy at the master's Vsd (spice/v2i.sp); the vco bench measures the divider's top on transistors (a rising chirp through MMD and retime) against f(VCTRL = vdd) of every band calibration may select; the model relocks from VH + 0.1 V | `vco` bench: div_top_margin 1.336 / 1.177 / 1.446 (row vco_rail_margin, >= 1.15), band 15's f(vdd)/f(VH) 1.05..1.06; `v2i_ac`: ITUNE(vdd)/ITUNE(VH) 1.12..1.14; `blocks`: relock from VH + 0.1 V settled within 100 ppm in 3.17 / 3.31 / 2.71 us | shown |
| L2 | phase margin with the pump and v2i loading the filter | the blocks bench reads R and C of spice/lf.sp as instantiated and C2, C3 from an AC probe of the filter with the pump, bias and v2i attached (pump 180..232 fF at VCP, v2i 10..16 fF at VCTRL); R3 and C3 resized to 50 k and 75 fF | `blocks`: pm_min_deg 60.2 / 56.9 / 60.5 at tt / ss_hot / ff_cold (53.2 at ss_hot before the resize) | shown |
| L3 | pump charge with memory over the modulator's range | replica amplifier on VCP low-passed over 500 ns (a rail-to-rail transconductor into NBR: the NMOS pair moves NBR's current by up to +-12 uA above about 0.45 V, the PMOS pair by up to +-2 uA below about 0.6 V, against the diode's fixed 4 uA); a bleed of 0.25 Icp from VCP, so every cycle's charge comes from the UP units alone; the replica amplifier strengthened for the UP/DN match (spice/cp.sp) | `cp_charge` (row cp_memory, <= 5 %): 3.35 / 1.40 / 4.40 % (signoff sim cp_charge; 4.89 / 3.75 / 5.16 % in the last CI before the bleed); `cp` (row cp_updn_match): 0.44 / 1.34 / 0.37 %, ten samples at tt 0.39..2.55 %; the curve feeds frac_spur in the blocks bench and the settling run's model | shown |
| L4 | bands not monotonic in code (8 on 7) | attempt 3: the ring's 48-unit reference diode fixed, and each quarter (BAND3..2) adds its own legs at full density (35..168 leg units), BAND1..0 stepping inside the quarter (spice/ring.sp); attempts 1 (R1 and R2 switched at BAND3) and 2 (diode per quarter, half-density legs) in the design notes | `vco` bench band_step_min (row vco_band_step, >= 1.05): 1.058 at tt on the merged tree (signoff sim vco --corner tt, commit after f4154fc); 1.054 / 1.061 at ss_hot / ff_cold on branch h-bands before the drift and lag merges; 1.038 / 1.035 / 1.041 before; the clean-clone CI of commit b7f7aab: 1.058 / 1.055 / 1.060 at tt / ss_hot / ff_cold | shown at the three corners on the product |
| L5 | v2i servos peak 12.7 dB | both servos take their dominant pole at the output node, the copy's cascode loop at G (T1); ref_spur uses the v2i's measured transfer at 100 MHz; the servo's loop gain measured (benches/v2i_loop.py), an error feedforward tried on branch v2i-lag-ff; attempt 3 doubled servo 1's tails, lightened MO1's degeneration (XRS1 4.7 um) and raised XCO1 to 0.45 pF | `v2i_ac` over the T1 grid: peaking 0.00 / 0.00 / 0.81 dB (row v2i_peaking, <= 1), lag at 2.5 MHz 22.5 / 29.7 / 12.8 deg over the grid and 4.1 / 7.1 / 3.0 deg inside VL..VH (row v2i_lag, <= 2; 30.4 / 41.1 / 22.3 before attempt 3); feedforward 1.21 / 3.90 / 1.41 deg with peaking 1.49 / 1.15 / 2.53 dB; `blocks`: ref_spur -41.6 / -49.8 / -36.0 dBc (tt / ss_hot / ff_cold, before attempt 3) | peaking shown; lag open after three attempts (signoff/pending) |
| L6 | EN low leaves the oscillator biased | EN into the v2i (servo outputs parked, ITUNE to VSS, the VDD/4 divider opened at its bottom) and into the ring, whose ports become VDD VSS EN ITUNE IB_RING BAND[3:0] VCO (a sense on ITUNE would need a comparator on a 0.45..0.5 V node): EN low holds N1 low, makes stages 2 and 3 plain inverters and ties VBP and VPF to VDD, so every node and the VCO sit at a rail; a weak keeper on retime's Z, which floats with the VCO low | `en_low` (row en_low_current, <= 1 uA at tt): 0.201 uA at tt (1.21 at ss_hot, 0.130 at ff_cold, printed); benches/park_check.py: 128 gate nodes within 91 mV of a rail at 1.5 us and after 2 ms (tt, ff_cold); benches/ring_start.sp: first edge 18 / 22 / 12 ns after EN; the park costs 0.15 % of frequency at band 8, VM | shown |
| L7 | drift at fixed VCTRL 16 % | R1, R2 and their BAND3 segments each an rppd part in series with an rsil part, values, R2 / R1 and the segments' ratios kept (spice/v2i.sp); project row vco_drift (at most 5 %). The share was 0.4 on the old bands (+1345 ppm/K on R1 / 2); on the quarter bands it left 5.71 % at ss_hot, so it is 0.47 (+1550 ppm/K) | first `vco` bench (signoff sim vco at each corner, old bands, share 0.4): drift_pct_max 3.09 / 2.07 / 2.82 % at tt / ss_hot / ff_cold (9.01 / 12.81 / 12.70 with rppd alone); quarter bands, share 0.4: 3.70 / 5.71 / 2.34; share 0.47: 2.77 / 3.88 / 4.00 (tools/drift_grid.py, the bench's own drift() on band 8; design notes, drift attempt 2); the row itself in the CI named in the README; row vco_drift in the clean-clone CI of commit 7b6a1bb: 2.77 / 3.87 / 4.00 % at tt / ss_hot / ff_cold, and 4.03 / 4.16 % at the two crossings (signoff sim) | shown at the three corners and both crossings |
| L8 | the loop deck does not start from a preset state | the settling run, the ten-cycle, power and lock-full runs start from an operating point with `.ic` on the filter's nodes, no uic, RST_N low until release (benches/loop.py, benches/loop_tr.py) | `loop`: start_phase_err_ps 1009.6 / 1764.2 / 1003.5, lock 9.80 / 1.14 / 13.11 ppm | shown |
| L9 | no lock row can run in CI | the two runs in place of one | `loop`, `loop_tr`, `power` at every corner | shown (README) |
| L10 | ideal REF and unloaded block benches | REF and CLK_DIV of the settling run, the pfd benches' REF and FB, and the outbuf's OE through kit-inverter clock drivers; the pfd loaded by the transistor pump into the filter; the ring's output through three ratioed inverters from N2; the outbuf bench driven by the transistor ring with the MMD, retime and outbuf on the VCO port (benches/ring_duty.py) | `pfd` rows at every corner (reset delay 211 / 234 / 185 ps); `outbuf`: ring_duty 0.53 / 1.49 / 0.14 % (<= 3), outbuf_duty 0.08 / 1.20 / 0.29 % (<= 5), no runts | shown |
| L11 | fc and PM ignore the sign of the loop gain | crossover, fc_pm, open and closed loop and icp_for_fc refuse a zero, negative or non-finite Icp, Kvco or N; the edge model refuses a negative Icp or Kvco or a falling table; power must be positive (benches/loop_tr.py) | tests/test_model.py, tests/test_loop_tr.py | shown |
| L12 | measurement code without known-answer tests | tests for the cp (tests/test_cp.py: known pulses, a factor of 2, sign, the worst cycle in both orders; cp_meas's step judged against VCP), the vco bench's band steps, selection and divider top (tests/test_vco.py), duty and runts (tests/test_duty.py), the blocks bench (tests/test_blocks.py), spurs (tests/test_spur.py), noise (tests/test_noise.py), the plant (tests/test_plant.py), the loop runs (tests/test_loop.py, tests/test_loop_tr.py) | pytest | shown |
| L13 | modulator measurement tests are loose | a known 1 %, 2x and 0.5x variance error, a notched spectrum, NaN and inf fail (benches/mash.py refuses a non-finite sequence) | tests/test_mash.py | shown |
| L14 | bw and PM rows pass on less than their text | words 7.0..10.0 from start-up and every channel a start-up band holds reached by changes, both trim sources, the RTL's trim (model/control.py), the measured divider latency, the pump's settled charge per phase error (0.97..0.99 of DC); the trim takes 1.02 uA a code | `blocks`: bw 1.68..2.00 / 1.64..2.01 / 1.77..2.07 MHz over 231 / 249 / 249 channels (CI of commit b5f04a8) | shown |
| L15 | pending misses items | signoff/pending lists every unmet row with its best figure and every part not built; figures quoted from runs on the current tree; the circuit fault that moves a model row is tests/faults/lf_r1_length_slip.patch (R1 typed 32.6 um for 42.6 um in spice/lf.sp) | README; `blocks` on the patched copy: bw_min_mhz 1.340 / 1.386 / 1.341 MHz at tt / ss_hot / ff_cold against >= 1.5, the other loop rows still met | shown |
| L16 | oscillator margin at the crossings | the vco bench at two crossings; the quarter bands (L4) raise the top band | `signoff sim vco --corner ss_hot --at temp=-40 --at vdd=1.14` on branch h-bands: cover 296..1410 MHz (>= 1333), overlap 34.7 %, band step 1.061, rail margin 1.283; `--corner ff_cold --at temp=125 --at vdd=1.14` not rerun on the quarter bands (9.9 % overlap and rail margin 1.097 on the first oscillator); on the tree of commit 7b6a1bb: ss, -40 C, 1.14 V cover 314.3..1467 MHz, band step 1.061, rail margin 1.253, drift 4.03 %; ff, 125 C, 1.14 V cover 493.7..2166 MHz, overlap 21.05 %, band step 1.060, rail margin 1.282, band ratio 1.283..1.404, drift 4.16 % | shown at both crossings on the product: cover and every vco row met; the architecture's band ratio (1.530 at ss, -40 C) and half-window ratio (1.108 at ff, 125 C, 1.14 V) listed (signoff/pending, crossings) |
| P1 | the runs did not fit | the VCO digital in the settling run, the word step at its end, loop, loop_tr and power as separate benches; reltol 3e-3 and 1 us after the step cut the settling run's points by a third | doc/design-notes.md, "The lock in two runs" | shown |
| P2 | the settling start needed an ideal source | `.ic` on the filter's nodes at the table's VCTRL, no uic, no added source | `loop` bench | shown |
| P3 | a static fitted oscillator hides the v2i's dynamics | the settling run keeps the v2i as transistors; the model's G(s) takes the v2i's measured transfer (a fitted pole-zero pair) | `loop`; `blocks`: lag at 2.5 MHz in the fit 2.37 / 4.37 / 1.68 deg | shown |
| P4 | drift in the in-band guard breaks R3 | seq keeps the 3 % guard on the calibrated table and watches VHI/VLO while a channel is held; model/held.py finds the VCTRL a channel locked at VM at -40 C or 125 C needs over the range, printed by the vco bench | cocotb `vhi_raised_mid_ramp`; tests/test_held.py; `vco` bench: held channel at least 208 / 255 / 262 mV inside VL..VH at tt / ss_hot / ff_cold | shown |
| P5 | no supply-independence option reaches 5 % | supply pushing printed: the vco bench steps the supply by 50 mV at fixed VCTRL (VM of the corner's vdd), both supplies inside 1.14..1.26 V (kvdd_mhz_per_v, kvdd_from_v, kvdd_to_v); a regulator for the ring is later work, not built | `signoff sim signoff/poise.toml vco --corner tt` on the drawn ring (tree of commit 9ce93e8): Kvdd 898 MHz/V from 1.2 to 1.25 V; design notes, vco bench: drift and Kvdd | Kvdd shown; the regulator is later work (not in this release) |

## Review of the calibrated loop

Rows for the findings of the review of the calibrated loop (T1..T14) and of its changed plan
(Q3..Q5). Each names its run; the rtl bench's figures are from `signoff sim signoff/poise.toml rtl`
(57 tests, 0 failures), and the clean-clone CI of commit cfbe973 gave the same.

| id | finding (short) | what was done | test or run | status |
|---|---|---|---|---|
| T8 | the reference monitor fires in lock at the bleed's lock point | the cocotb plant draws the pump's bleed of 0.25 Icp all through the cycle (REF 2.5 ns ahead in lock); the monitor counts both REF edges and keeps the level of half periods within a 15 ns window centred on the lock point (rtl/lockdet.sv, doc/logic.md) | cocotb `holds_7p01_for_100_us`, `holds_7p1_for_100_us` (OE never falls, REF_FAULT clear; both fail on the last round's lockdet with the bleed), the ref_* and lasting_error_* cases with the bleed | shown |
| Q3 | ramps move the mean lock point over 0.2..5.0 ns, so no REF edge stays clear | the window's three half periods hold CLK_DIV from 2.6 ns before REF's rise to 7.8 ns after it with 2.2 ns to spare; no faster clock reaches the logic, so the level is judged at half-period resolution | cocotb `ramps_10_pct_from_7_up_and_back` (7.0 -> 7.7 -> 7.0, OE high); lockdet bench: a 2000-cycle sweep of the mean over 0.2..5.0 ns with the modulator's swing at 7.01 stays quiet, and at means of 0.2 and 5.0 ns an extra edge, a runt and a missing pulse raise the alarm in 41..51 ns, REF stopped in 54..58 ns | shown |
| T10 | CLK_DIV flops reach PRDATA unsynchronised | the monitor's alarm, fault and slip through two CLK_REF flops; STATUS.OE, TUNE.FORCE and TUNE.FSEL read those | tests/test_rtl_lint.py `test_prdata_reads_clk_div_through_two_flops` (netlist from read_slang walked back from PRDATA; failed on the last round's regs with alarm_div and fault_div), with a planted known answer | shown |
| T11 | yosys's own parser rejects regs, seq and cal | regs names the package's items in full; seq's and cal's functions assign their names | tests/test_rtl_lint.py: `test_yosys_synthesis` (read_slang, the flow's front end) and `test_yosys_own_parser_reads_it` (read_verilog -sv) | shown |
| Q4 | the VL stop rule never fires; the divider must reach 1.15 x f(vdd) of every band calibration selects | calibration refuses a band whose 1.15 x 1.12 x f(VH) exceeds DIVTOP (2430 MHz at reset), 483 cH > 256 DIVTOP (rtl/cal.sv, model/control.py) | cocotb `cold_start` at ff_cold (stops at band 11), `cal_refuses_bands_near_the_divider_top` (DIVTOP 1500 MHz at tt: 7 bands) | logic shown; the divider's own margin is T5's |
| Q5 | ICP steps along a ramp | one code a step, at least 32 cycles apart, with OE high (rtl/seq.sv, model/control.py ramp_codes) | cocotb `ramp_across_vm_steps_icp_one_code` (21 -> 22 -> 23 -> 24 and back across VM in band 3 at tt; alone, from a loop in band 4, 22 -> 24 on the last round's seq and 22 -> 23 -> 24 -> 25 on this one), `in_band_change_up_and_down` | logic shown; the fc budget's code-step term is the blocks bench's |
| T2 (blocks) | the PM row reads the v2i's lag at VM only; ring_input drops the band legs' load | blocks measures the v2i (bias, v2i, the ring's tuning input) in every band a channel uses at 0.25, 0.375, 0.5, 0.625 and 0.75 vdd and VH + 0.1 V, fits each point, and reads each channel's PM with the fit interpolated at its own VCTRL (benches/corner.py, V2iTable); ring_input keeps the legs and switches of the band in use, and every caller (blocks probe, settling run, cp_step, ref_spur, noise decks) passes the band | tests/test_blocks.py, tests/test_loop.py; `signoff sim blocks --corner tt` (commit c95c14d): least PM 59.09 deg against 59.75 with the VM fit alone; tools/ring_input_check.py by hand on branch h-bands: ring_input's ITUNE within 0.01 mV of the running ring's in bands 0, 7, 8, 15 at VL, VM, VH (tt) | shown at tt |
| T6 | loop_tr's sign row sees neither run's sign | each run starts in the bleed's periodic state (three reference cycles at the lock point, then REF 1 ns early or late) and is judged by itself on C1 over whole reference cycles: early must rise and late fall by more than 1 mV (benches/loop_tr.py) | tests/test_loop_tr.py (a filter with the bleed and UP pulses: early up, late down, lock near zero; a pump without its bleed fails one run); `signoff sim loop_tr` at tt / ss_hot / ff_cold (commit 2260711 and its trim): C1 +2.57 / +3.50 / +1.77 mV early, -3.73 / -3.12 / -6.15 mV late, 26 cycles, 0 count errors | shown |
| T7 | no near-integer frac_spur words near 8 or 9 | the sweep gains words 10 kHz and 97.7 kHz (2^-10) above and below 8 and 9, 24 words in all (model/spur.py) | tests/test_spur.py; `signoff sim blocks --corner tt`: frac_spur -39.74 dBc over 24 words (the worst still 7.25); the clean-clone CI of commit b7f7aab: -38.7 / -40.0 / -38.6 dBc over 24 words at tt / ss_hot / ff_cold | shown at the three corners |
| T12 | blocks, loop, noise and ref_spur import each other | the corner's measured set-up (band choice, pump code and trim, filter and pump probes, the ring's input and fit, the v2i's transfer, the divider's delay) in benches/corner.py, which imports none of the benches above it; the settling run's set-up and REF placement as loop.settle_setup and place_ref, which tools/settle_cost.py takes | the imports; `signoff sim blocks` and `loop` at tt gave the last round's figures (lock 6.23 ppm, agreement 12.7 / 4.8 %) before the trim change | shown |
| T13 | CI took 3915..5503 s against 60 minutes | every run starts at once (`make test` gives signoff 24 workers); the settling run's bench at nice 0, loop_tr, power and cp_step at 4, the rest at 10; the corner's band table measured once and shared (benches/vco.py, shared_table) in place of five band searches, four coarse runs in place of sixteen; en_low's supplies ramped (17 s against over 20 minutes of CPU); the R1 slip fault on the bias deck, which reads R1 on the filter cell, in place of three half-hour blocks corners; long runs print their set-up steps and simulated time; `make` writes into build/ and `make plots` redraws doc/plots | the whole .ci/run on a clean clone with an empty HOME: 2924 s for commit b7f7aab (rows 2523 s, faults 378 s), 2589 s for 7b6a1bb (rows 2210 s, faults 356 s), 2815 s for cebe81d (rows 2393 s, faults 394 s; README, design notes, CI time) | shown |
| T9 | CLK_DIV cannot close at 4.0 ns at the slow corner | rtl/mash111.sv: the dither in a carry-save row before the first adder, Kogge-Stone accumulators, P by carry-select on c3 from a base of registers; rtl/ramp.sv: registered step operand, prefix adders, the whole-step decision registered a cycle ahead and enabling the step alone; L = 2 and model/mash.py unchanged | `tools/logic_sta.sh` (slow Liberty, 5 % derate, abc per module): CLK_DIV -0.174 -> +0.500 ns (the ramp -0.174 -> +0.690, the modulator +0.328 -> +0.500); tests/test_mash.py and both mash faults, cocotb mash111, `signoff sim rtl` (43 tests, 0 failures); ramp before and after side by side in Icarus, 853 027 cycles identical | built; after the flow, mash111's first sum missed by 0.177 ns, and with each prefix level a module of its own (commit 1e5049b) `signoff sim signoff/poise.toml flow` on commit 0d9bbaa read setup +0.262 ns (CLK_DIV +0.365 ns) at the slow corner; the flow bench is not in CI yet (signoff/pending, flow) | shown by hand after the flow |
| T5 | only the ring carries wire loads; the divider's top margin is thin | a capacitor with its assumed length (0.2 fF/um) on every internal and joining net of pfd, tspc23, mmd_ext, retime, outbuf and lf, on the MMD's joining nets and P in spice/mmd.sp, and on the VCO net, CLK_DIV, UP/UPB/DN/DNB, VCP, VCTRL, ITUNE and the bias nets in spice/poise_analog.sp (design notes, wire loads); the loads cost the divider 10..13 % of its top, so OUT's chain went from four long-L inverters to two and cell 0's loop was sped up (tspc23 sizes with their reasons) | `signoff sim vco` (row vco_rail_margin, >= 1.15): div_top_margin 1.463 / 1.323 / 1.561 at tt / ss_hot / ff_cold (1.332 / 1.174 / 1.450 before); `signoff sim divider`: 0 wrong of 186 cycles, retime setup 538.9 / 473.6 / 582.1 ps, hold 164.3 / 227.1 / 119.2 ps | shown at the corners; crossings in the design notes |
| T14 | ideal sources stand in for blocks in the vco and divider benches | the vco bench takes IB_V2I and IB_RING from the bias block and sets VCTRL from its VL and VH taps; the divider bench and the vco bench's chirp drive the MMD through a copy of the ring's output stage (benches/drivers.sp, ring_output) on the VCO net's wire and outbuf's input, and P through the kit's sg13g2_buf_1 (logic_driver) | `signoff sim vco`: cover 298 / 268.5 / 338.6 .. 1730 / 1366 / 2216 MHz, overlap 14.46 / 11.26 / 15.75 % at tt / ss_hot / ff_cold (ideal sources: 298 / 267 / 340 .. 1731 / 1364 / 2220, 14.5 / 11.7 / 15.6 %); divider rows as T5 | shown |
| T1 | the v2i rings inside its working range | the copy's cascode loop found unstable (opened at MA1's gate, `benches/v2i_loop.py --loop copy`: 72..79 MHz, -16..-2 deg at ss_hot above 0.78 V); a dominant pole at G (0.6 pF) with a 10 k zero resistor; the v2i_ac bench sweeps a 10 mV grid from VL - 0.1 to VH + 0.1 over bands 0, 7, 8, 15 and steps VCTRL by 5 mV at the worst point with the ring running | `signoff sim v2i_ac` at tt / ss_hot / ff_cold with lag attempt 3: peaking 0.00 / 0.00 / 0.81 dB (row v2i_peaking, <= 1), step overshoot 0.0 / 0.0 / 4.7 % and 0.05..0.07 % peak to peak after 400 ns; copy loop 3..16 MHz, 83 deg or more (before attempt 3); at the crossings on the tree of commit 7b6a1bb (`signoff sim v2i_ac --corner ss_hot --at temp=-40`, `--corner ff_cold --at temp=125 --at vdd=1.14`): peaking 0.00 / 0.00 dB, step overshoot 0.03 / 0.04 % | shown at the three corners and both crossings |
| T2 (circuit) | PM from the v2i at VM only; ring_input drops the legs' gates | circuit part: the v2i's lag read over the whole grid; the 8x ring keeps ring_input's DC exact (its devices, m scaled), and the dropped leg gates (0.1..0.5 pF) stay small beside the 2.4 pF decap on ITUNE | `signoff sim v2i_ac`: lag inside VL..VH 5.2 / 7.8 / 3.7 deg (tt / ss_hot / ff_cold, band 8 near VH), at VM 3.3 / 4.6 / 2.5 deg; `signoff sim blocks --corner tt`: PM 59.2 deg | circuit part built; the lag misses (signoff/pending, v2i_lag); the blocks fit over the grid is the lead's |
| T4 | jitter misses, oscillator starved | ring and ITUNE scaled 8x together (frequencies and input pole unchanged); the v2i's offset path degenerated (MO2, MO2C) and filtered into MO2C's gate (140 k, 6 pF); XCO1 0.7 -> 0.1 pF as MO1C's gates take its place | `signoff sim blocks --corner tt`: jitter_frac 31.1 -> 21.0 ps (ring 21.9 -> 9.8, v2i 12.2 -> 7.3 ps, with the v2i's wire loads), jitter_int 26.0 -> 14.5 ps, PM 59.4 deg, ref_spur -41.5 dBc; `signoff sim vco`: ring 1.69 mW, v2i 0.73 mW at 1001 MHz (tt); the clean-clone CI of commit 7b6a1bb: jitter_frac 20.5 ps at tt (ring 9.07, v2i 6.33, pump 6.09, R 3.16, MASH 15.9 ps), power 3.45 mW; doc/plots/phase_noise_tt.png redrawn by the blocks bench (`make plots`) | shown at tt |
| T3 | a code change in lock starves the pump | every unit's gate tied to PB, NBR or NBL; each bit steers its units' drains with two transmission gates, to PS, NS or VCP while on and to the dummy node DUM while off (spice/cp.sp); estimated wire loads on the pump's nets (T5, the pump's part); the edge model takes a charge at each reference edge (model/edge.py, q_extra) | `benches/cp_step.py --charge 31 32 --corner ss_hot`, code changed 5 ns before UP: -71 / +329 fC (10 ns / 1 us) before, +2.9 / +2.6 fC after; changed 0.2 ns into UP: -27.4 fC. `cp_step` (rows cp_step_phase <= 200 ps, cp_step_freq <= 0.1 %): 35.8 ps, 0.028 % at tt, 95.8 ps, 0.083 % at ss_hot, 61.0 ps, 0.027 % at ff_cold (its start 58 mV off); tests/test_cp_step.py; the clean-clone CI of commit b7f7aab: 65.5 ps, 0.061 % / 97.1 ps, 0.093 % / 58.5 ps, 0.034 % at tt / ss_hot / ff_cold | shown; the blocks bench's hops take the measured code step's charge at each step (benches/blocks.py, step_kicks; pump_code_step_fc) |

## The drawn ring

Rows for what drawing the ring and putting its extraction into the loop found. The clean-clone CI
of commit 26d3fbe (the 44-unit diode of D8) ran every bench that holds the ring on the extraction,
at every corner, and the drawn ring's own configuration (signoff/ring.toml) beside it; an earlier
tree of the drawn ring ran as commit 17bd22f.

| id | finding (short) | what was done | test or run | status |
|---|---|---|---|---|
| D1 | the drawn ring ran 2.0..2.75 x the wire-loaded schematic (2211 / 1791 / 3029 against 998.6 / 895.8 / 1103.4 MHz, ring alone at a 1000 MHz channel's currents) | 20 fF of drawn wiring on each stage node against CWIRE's 64 fF, shared diffusion and the post-layout model together; a MIM (cap_cmim, 7.57 x 7.57 um, 87.2 fF) from each stage node to VSS in the schematic, drawn over the NMOS core row, sized on the extraction; CWIRE1..3 removed (7.95 um, 96.1 fF, since D8's fix) | `signoff run signoff/ring.toml`: DRC 0, LVS 163 devices and 10 ports, ring_f_1000 986.96 / 837.16 / 1176.81 MHz (828..1191), SIGNOFF PASS; the CI's vco rows on the drawn ring (R4 above) | shown |
| D2 | Magic writes every finger as a transistor: 1508 against 160, and the first vco bench on it had not finished its band table in 16 minutes | tools/ring_merge.py merges a device's parallel fingers into one instance with m = k and the fingers' mean diffusion areas and perimeters (`make extract`); poise.toml's ring cell takes it as the project's extraction | the ring alone at tt on both netlists: 986.96 MHz each, 165 s against 16 s of CPU (by hand, design notes, drawn ring in the loop); tests/test_ring_merge.py | shown |
| D3 | the settling run, loop_tr and power stopped at every corner in a clone whose path held capitals | ngspice lowercases a model's strings, so the d_cosim build named by its absolute path did not open; it is named from the run folder (benches/loop.py, loop_tr.py) | the first CI on the drawn ring (commit 9ce93e8, clone in /tmp/ci1.lgGO) stopped; the modulator's deck in /tmp/CapTest/Run by hand; the CI of commit 17bd22f in /tmp/ciF.3Gct ran every loop bench | shown |
| D4 | the noise bench told stage 1's devices by their schematic names | by their nets (SP1, SN1, B1), from the netlist in force; the name pattern had also missed the quarter legs XP1Q1..3 and XN1Q1..3, whose flicker it summed over the three stages | tests/test_noise.py (the nets give the schematic's stage-1 names, the quarter legs among them, and the extraction's numbered devices); CI blocks at tt: jitter_frac 20.24 ps | shown |
| D5 | outbuf's search stepped between bands 7 and 9 at ss_hot and never tried 8 | a step back to a band already measured takes the untried band between the two (benches/ring_duty.py) | tests/test_duty.py; CI outbuf at ss_hot: 700 MHz in band 8, ring duty error 0.75 % | shown |
| D6 | the stuck-band fault patched the schematic, which the benches no longer simulate | the patch ties the same switches off in the layout script's device table too, and the fault rebuilds the layout and its extraction (`make -B layout extract`) | CI faults: ring_band_stuck caught by vco_band_step at every corner, 6 of 6 faults | shown |
| D7 | the drawn ring's own fault | tests/faults/ring_layout_slip.patch drops a Via1 in one PMOS BAND0 leg's gate stack | `signoff run signoff/ring.toml`: caught by LVS | shown |
| D8 | the drawn ring stops at band 0, VL, at ff, 125 C, 1.14 V | found by the vco bench at that crossing (band step 0.941 from a decaying run); the deck by hand for 90 ns: 17..19 cycles, then N1 held at 0.6047 V; the schematic ring keeps running there with a small swing | the rest point is stable (the loop gain's second crossing 0.97 at 498 MHz by hand), so the ring runs only on a large cycle; the reference diode XMND at 44 units (48/44 of the stage current for the same ITUNE) and XCN1..3 at 7.95 um (commit 85735d7); a doubled floor met the crossing but took drift at ss, -40 C to 5.22 % | `signoff sim signoff/poise.toml vco --corner ff_cold --at temp=125 --at vdd=1.14` on commit 85735d7: band step 1.058, cover 546.8..2263 MHz, every vco row met; at ss, -40 C every vco row met (drift 1.97 %); `make ring` SIGNOFF PASS; design notes, the drawn ring at the crossings | shown at the crossing by hand and at the three corners in CI |
| D9 | outbuf's 1400 MHz point out of reach at ss_hot on D8's ring | band 15 at VH tops at 1324 MHz there, and the search kept VCTRL inside VL..VH; band 15 may now take VCTRL past VH toward the rail, as the loop's VCTRL can before the VHI watch acts (benches/ring_duty.py, commit ad5bc9b) | tests/test_duty.py; `signoff sim signoff/poise.toml outbuf --corner ss_hot`: 1376.7 MHz at 0.984 V, ring duty error 0.93 %, outbuf 0.53 % | shown |
| D10 | trim and models took the pump's gain on alternating errors (0.82 of DC), not the settled gain the loop sees | errors held 16 cycles; trim 1.02 uA a code; row pump_trim_unit | CI blocks: -0.4 / -5.4 / +7.2 % | shown |
