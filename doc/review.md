# The project's own review table

One row for each finding of the design review of the plan (R1..R14), with the test or run that
shows it fixed, or the issue part that will. "Shown" means the named run was made and its figure
is the one quoted; "built" means the part is in the design but its test is not yet run; "open"
means not built yet, and listed in signoff/pending.

| id | finding (short) | what was done | test or run | status |
|---|---|---|---|---|
| R1 | P changes while the MMD reads it | 4-bit P load register in spice/mmd_ext.sp, loaded on the VCO edge that starts each division cycle; the logic hands P a cycle ahead; bridge and co-simulation delays 20 ps | `benches/divider.py` (signoff bench `divider`, rows divider_cycles, divider_checked): every modulus 4..15 and all 144 ordered transitions at 1.4 GHz, P changed 100 ps after CLK_DIV and 1.75 ns before the next edge: 0 wrong cycles of 186 at tt, ss_hot, ff_cold | shown |
| R2 | Nint reaches P before F reaches y | P[n] = Nint[n-L] + y[n], L = 2 (rtl/mash111.sv, model/mash.py) | `tests/test_mash.py`: ramps 7.99<->8.01 and 8.99<->9.01 both ways, running sum of (P - N) within 1.88 (limit +-2); planted fault mash_nint_undelayed fails it | shown (modulator); the model hop test across 8.0 is open (needs ramp) |
| R3 | a band of ratio 1.20 holds only +-9 % | bands 1.30..1.50, halves >= 1.13, overlap >= 12 % (spice/v2i.sp, spice/ring.sp); the in-band rule with 3 % guard is seq's | `benches/vco.py` prints ratio_min/max, half_ratio_min, overlap_min_pct; the model hop test from VM is open | built; targets missed at some corners (doc/design-notes.md); hop test open |
| R4 | the drawn ring runs at 0.45..0.8 of bare | wire loads CWIRE1..3 on the ring's schematic sized to 0.6 of bare (8 fF, measured 0.62 at band 8, tt); cover target 525..1333 MHz | `benches/vco.py`: cover 329..1756 (tt), 291..1382 (ss_hot), 377..2253 MHz (ff_cold) | shown on the schematic; the drawn ring is open |
| R5 | the modulator's noise is 12..18 ps, not 2 | budget re-set; third pole 8 fc, zero fc/5 (spice/lf.sp); fc target 1.9 MHz | jitter by source from the model | open (noise model not built) |
| R6 | fc spread +-18..21 % with 44-count segments | filter as planned; segment recount over 8192 cycles is cal's | `blocks` bench: fc and PM over the channel sweep at every corner from measured blocks | built for the sweep; the RTL's counts (cal) are open |
| R7 | an in-band change keeps the start-up ICP | seq re-trims ICP along the ramp in <= 3 % steps | blocks bench over channels reached by changes; cocotb on ICP after a change | open (seq, trim) |
| R8 | ICP codes clamp at the low bands | the V-to-I range scales with BAND (BAND3 widens the upper eight bands' range) so each band keeps a ratio of 1.30..1.50 | `benches/vco.py` prints the ratio per band; `blocks` prints the code range | built; ratio 1.545 in band 0 at ff_cold (over 1.50) |
| R9 | a stopped or extra REF edge goes unseen | reference monitor in lockdet; outbuf clears OE (built: spice/outbuf.sp clears on OE low within a period, or 3.2..7.4 ns with the clock stopped) | cocotb: REF stopped, extra edge, runt | open (lockdet, seq); outbuf part shown by benches/outbuf.sp |
| R10 | power-up: no reset, P = 0..3, zero LFSR, closing from VH | async reset with P = 15 (rtl/mash111.sv), LFSR leaves zero, MMD takes P < 4 as 4, close from VM | `tests/test_mash.py` and cocotb from an all-X start; `benches/divider.py` with P = 0..3; the loop bench closes from VM | shown (modulator, divider); seq's start-up open |
| R11 | switching the modulator with OE high kicks the phase | mode changes only with OE low, F = 1 for integer words in fractional mode, restart from cleared state (rtl/mash111.sv restarts cleared) | cocotb and model: change ending on 8.0 | open (seq, ramp) |
| R12 | a word torn in the crossing | BUSY, PSLVERR, toggle and acknowledge | cocotb: back-to-back writes | open (regs, ramp) |
| R13 | the transistor loop costs too much CI time | the lock in the specification's two runs (architecture, "Benches and figures"): a settling run with the ring and divider behavioural and fitted at the corner, ten cycles on transistors alone, power on the whole transistor loop for 0.2 us; no fault on a loop row | signoff benches `loop` (5.07 us, 111..123 k points at 13.1..13.5 ms, 28..32 min of CPU a corner), `loop_tr` and `power`; each prints sim_time_us, sim_points and ms_per_point | shown: lock_typical and lock_corners met in CI (`signoff sim signoff/poise.toml loop` at tt, ss_hot, ff_cold: 1.77 / 4.73 / 8.74 ppm); the whole transistor loop still costs 2.6 s of CPU a ns, so the settled lock on it is `make lock-full`, by hand |
| R14 | VCTRL drifts with temperature after calibration | drift figure in the vco bench; VHI/VLO comparators in cp on live taps (case 1 of the second review) | `benches/vco.py` drift_pct_max (16..18 % over -40..125 C and +-5 % vdd at fixed VCTRL, band 8); cocotb with VHI raised mid-ramp | drift figure shown; seq's guard open |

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
