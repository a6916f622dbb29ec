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
| R13 | the transistor loop costs too much CI time | <= 12 us of transistor time a corner, started from VM; no fault on a loop row | the loop bench prints sim_time_us, sim_points and ms_per_point: the whole loop costs 44..54 ms a point, about 2.6 s of CPU a nanosecond (836 devices against the 370 planned), so CI runs 0.9 us a corner and the lock rows stay pending | open: the finding holds, worse than planned; the fix is fewer devices (pump 208, divider 310) |
| R14 | VCTRL drifts with temperature after calibration | drift figure in the vco bench; VHI/VLO comparators in cp on live taps (case 1 of the second review) | `benches/vco.py` drift_pct_max (16..18 % over -40..125 C and +-5 % vdd at fixed VCTRL, band 8); cocotb with VHI raised mid-ramp | drift figure shown; seq's guard open |
