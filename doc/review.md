# The project's own review table

One row for each finding of the design review of the plan (R1..R14), with the test or run that
shows it fixed, or the issue part that will. "Shown" means the named run was made and its figure
is the one quoted; "built" means the part is in the design but its test is not yet run; "open"
means not built yet, and listed in signoff/pending.

| id | finding (short) | what was done | test or run | status |
|---|---|---|---|---|
| R1 | P changes while the MMD reads it | 4-bit P load register in spice/mmd_ext.sp, loaded on the VCO edge that starts each division cycle; the logic hands P a cycle ahead; bridge and co-simulation delays 20 ps | `benches/divider.py` (signoff bench `divider`, rows divider_cycles, divider_checked): every modulus 4..15 and all 144 ordered transitions at 1.4 GHz, P changed 100 ps after CLK_DIV and 1.75 ns before the next edge: 0 wrong cycles of 186 at tt, ss_hot, ff_cold | shown |
| R2 | Nint reaches P before F reaches y | P[n] = Nint[n-L] + y[n], L = 2 (rtl/mash111.sv, model/mash.py); ramp hands P-aligned words and never F = 0 (rtl/ramp.sv) | `tests/test_mash.py`: ramps 7.99<->8.01 and 8.99<->9.01 both ways, running sum of (P - N) within 1.88 (limit +-2); planted fault mash_nint_undelayed fails it; cocotb `ramps_across_integers` in the closed loop: 7.95 <-> 8.05 and 8.95 <-> 9.05 within 1.76 and 1.80 | shown |
| R3 | a band of ratio 1.20 holds only +-9 % | bands 1.30..1.50, halves >= 1.13, overlap >= 12 % (spice/v2i.sp, spice/ring.sp); seq keeps the band when the held and the new word both pass the 3 % guard (rtl/seq.sv, doc/logic.md) | `benches/vco.py` ratio_min/max, half_ratio_min, overlap_min_pct; cocotb `change_across_band_relocks`; blocks bench hops from VM both ways | shown; targets missed at some corners (signoff/pending, vco_targets) |
| R4 | the drawn ring runs at 0.45..0.8 of bare | wire loads CWIRE1..3 on the ring's schematic sized to 0.6 of bare (8 fF, measured 0.62 at band 8, tt); cover target 525..1333 MHz | `benches/vco.py`: cover 329..1756 (tt), 291..1382 (ss_hot), 377..2253 MHz (ff_cold) | shown on the schematic; the drawn ring is open |
| R5 | the modulator's noise is 12..18 ps, not 2 | budget re-set; zero fc/5 (spice/lf.sp); fc target 1.9 MHz; the MASH 1-1-1's shaped noise in model/noise.py, checked against the bit-exact sequence's spectrum | `benches/noise.py --corner tt`: MASH 14.9 ps of 29.8 ps (estimate); tests/test_noise.py | shown (estimate); jitter_frac misses (signoff/pending) |
| R6 | fc spread +-18..21 % with 44-count segments | the target's segment recounted over 8192 cycles (rtl/cal.sv), trim from the recount (rtl/trim.sv); the model's calibration and trim are the RTL's integers (model/control.py) | cocotb `cold_start` on five parameter sets; `blocks` bench: fc and PM over the channel sweep at every corner with the RTL's counts | shown |
| R7 | an in-band change keeps the start-up ICP | seq re-trims ICP at each leg of at most 2.98 % along the ramp | cocotb `in_band_change_up_and_down` (ICP one code at a time, the trim formula at the end); blocks bench over channels reached by changes | shown |
| R8 | ICP codes clamp at the low bands | the V-to-I range scales with BAND (BAND3 widens the upper eight bands' range) so each band keeps a ratio of 1.30..1.50 | `benches/vco.py` prints the ratio per band; `blocks` prints the code range | built; ratio 1.545 in band 0 at ff_cold (over 1.50) |
| R9 | a stopped or extra REF edge goes unseen | reference monitor on CLK_DIV in lockdet, OE and FORCE straight from its CLK_DIV flop, relock when REF returns; outbuf clears OE within a period, or 3.2..7.4 ns with the clock stopped | cocotb `ref_stopped`, `ref_extra_edge`, `ref_runt`, `test_lockdet.monitor_sees_a_stopped_reference`: OE low within 100 ns, never above the word with OE high | shown; the monitor also takes a lasting error's slip for a fault (signoff/pending, ref_monitor) |
| R10 | power-up: no reset, P = 0..3, zero LFSR, closing from VH | async reset with P = 15 (rtl/mash111.sv), release through a two-flop synchroniser on CLK_DIV (rtl/seq.sv), LFSR leaves zero, MMD takes P < 4 as 4, close from VM | `tests/test_mash.py`; `tests/test_rtl_reset.py` (Icarus, every input driven, no X or Z on any output after release, CLK_DIV running and dead); cocotb cold starts sampled every 100 ns; `benches/divider.py` with P = 0..3 | shown |
| R11 | switching the modulator with OE high kicks the phase | mode changes only with OE low; integer words reached by a change stay fractional at F = 1; integer mode left with OE high from the cleared modulator at F = 1 (second review, case 3) | cocotb `integer_mode_enter_and_leave` | shown |
| R12 | a word torn in the crossing | BUSY, PSLVERR and a sticky error bit (rtl/regs.sv), toggle and acknowledge on reaching the target (rtl/ramp.sv) | cocotb `writes_refused_while_busy`, `out_of_range_and_read_only` | shown |
| R13 | the transistor loop costs too much CI time | the lock in the specification's two runs (architecture, "Benches and figures"): a settling run with the ring and divider behavioural and fitted at the corner, ten cycles on transistors alone, power on the whole transistor loop for 0.2 us; no fault on a loop row | signoff benches `loop` (5.07 us, 111..123 k points at 13.1..13.5 ms, 28..32 min of CPU a corner), `loop_tr` and `power`; each prints sim_time_us, sim_points and ms_per_point | shown: lock_typical and lock_corners met in CI (`signoff sim signoff/poise.toml loop` at tt, ss_hot, ff_cold: 1.77 / 4.73 / 8.74 ppm); the whole transistor loop still costs 2.6 s of CPU a ns, so the settled lock on it is `make lock-full`, by hand |
| R14 | VCTRL drifts with temperature after calibration | drift figure in the vco bench; VHI/VLO comparators in cp on live taps; seq watches them while a channel is held and through every ramp | `benches/vco.py` drift_pct_max (16.1..17.9 % over -40..125 C and +-5 % vdd at fixed VCTRL, band 8); cocotb `vhi_raised_mid_ramp` (OE low within 0.2 us, next band, BUSY high) | shown; the drift itself is L7 |

## Review of the first transistor loop

Rows for the findings of the review of the first transistor loop (L1..L16) and of the changed plan
(P1..P5). The repairs of L1..L7 and L10..L16 are not built yet; each is listed with the part that
will build it.

| id | finding (short) | what was done | test or run | status |
|---|---|---|---|---|
| L1 | the loop can latch above VH + 0.15 V (v2i copy leaves saturation) | not built | VCTRL-to-vdd bench per corner; model relock | open |
| L2 | phase margin with the pump and v2i loading the filter | not built | blocks bench with the loaded filter | open |
| L3 | pump charge with memory over the modulator's range | not built | cp charge-versus-phase bench | open |
| L4 | bands not monotonic in code (8 on 7) | not built | vco bench f(b+1)/f(b) | open |
| L5 | v2i servos peak 12.7 dB | not built | v2i AC row | open |
| L6 | EN low leaves the oscillator biased | not built | EN-low bench | open |
| L7 | drift at fixed VCTRL 16 % | not built | vco drift row | open |
| L8 | the loop deck does not start from a preset state | the settling run starts from an operating point with `.ic` on the filter's nodes at the fitted VCTRL, no uic, RST_N low until 5 ns (benches/loop.py) | `loop` bench: start_phase_err_ps 1006.9 / 1015.3 / 997.2 at tt / ss_hot / ff_cold, lock 1.77 / 4.73 / 8.74 ppm | shown for the settling run; the ten-cycle and power runs use the same start (benches/loop_tr.py) |
| L9 | no lock row can run in CI | the two runs in place of one | rows lock_typical, lock_corners, lock_tr_count, lock_tr_checked, lock_tr_sign in `signoff run` | see signoff/pending for the rows not met |
| L10 | ideal REF and unloaded block benches | REF and CLK_DIV of the settling run come through a kit-inverter clock driver (benches/drivers.sp); the block benches are not changed yet | `loop` bench | open for the block benches |
| L11..L15 | measurement repairs | known-answer tests for the settling run's measurements (tests/test_loop.py: cycle counts, window frequency, response error with a factor of 2 and a sign swap, the divider delay on a swapped edge, garbled inputs); the rest not built | pytest | open for the other benches |
| L16 | oscillator margin at the crossings | not built | vco bench at the crossings | open |
| P1 | the runs did not fit | the VCO digital in the settling run, the word step at its end, loop, loop_tr and power as separate benches, 100 ns of each deck timed at each corner | doc/design-notes.md, "The lock in two runs" | shown |
| P2 | the settling start needed an ideal source | `.ic` on the filter's nodes at the table's VCTRL, no uic, no added source | `loop` bench | shown |
| P3 | a static fitted oscillator hides the v2i's dynamics | the settling run keeps the v2i as transistors; the ring is fitted against its tuning current behind the v2i | `loop` bench | shown for the settling run; the model's G(s) with the v2i's measured transfer is open |
| P4 | drift in the in-band guard breaks R3 | not built (seq) | | open |
| P5 | no supply-independence option reaches 5 % | not built | | open |
