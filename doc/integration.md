# POISE-TILE: start-up and mode sequences

The register writes and waits that bring POISE-TILE up and change its mode, for a tile's
controller on the APB port (CLK_REF, 100 MHz). Registers and fields: doc/registers.md (generated
from rtl/poise_regs.rdl); the sequencer's states and the write rules: doc/logic.md. Each sequence
below is run by the rtl bench (`signoff sim signoff/poise.toml rtl`, cocotb on Icarus) against the
plant, the edge-by-edge model of the analog around the logic (tests/cocotb/plant.py, with the
parameter sets in tests/cases/plant_*.toml); the case that runs it is named under it. Times are
the bound the case allows, not a figure of the loop.

Words: WORD[23:0] = round(N x 2^20), NINT = WORD[23:20], FRAC = WORD[19:0], N = f_out / 100 MHz
inside 7.0..10.0 (700 to 1000 MHz in 95.4 Hz steps).

## Start-up, fractional mode

1. Hold RST_N low for four CLK_REF cycles or more with CLK_REF running, then release it.
2. Write WORD with the channel's N. Optionally RAMP (the change rate) and DIVTOP (the divider's
   top at the tile's own supply and temperature range, before EN).
3. Write CTRL = 0x3 (EN and START).
4. Poll STATUS until BUSY is 0 and STATE is HOLD (10) or ERROR (15): within 1.5 ms. In HOLD, LOCK
   and OE are 1 and CLK_OUT runs at N x 100 MHz; in ERROR, OE stays 0 and CAL_ERR, DIV_DEAD or
   LOCK_TO say why (write CTRL = 0x3 again to retry).

Run by `cold_start` (tests/cocotb/test_logic_start.py) from an all-X simulation on five parameter
sets, the three corners and two beyond them, at the words where each is hardest (8.2, 9.95, 7.05,
10.0, 7.0): calibration of every band up to the first it refuses, the band chosen, the trim's
code, LOCK and OE, and the frequency within 50 ppm.

## Start-up, integer mode

As the fractional start-up, with FRAC = 0 and CTRL = 0x7 (EN, START and INT): the modulator stays
off and P is NINT. STATUS.INT reads 1 once the channel is held.

Run by `integer_start_up` (tests/cocotb/test_logic.py): N = 8.0 from reset, held with STATUS.INT
set and P constant 8.

## Frequency change

1. Wait for STATUS.BUSY = 0 (a WORD write while BUSY is refused: PSLVERR, STATUS.WR_ERR).
2. Write WORD with the new N.
3. Poll STATUS until BUSY is 0: within 300 us.

Inside the band (both words with the 3 % guard to VL and VH, VHI and VLO clear), OE stays high:
the word ramps at RAMP.RATE in legs, the pump's code steps one code at a time, and BUSY falls 5 us
after the last leg. A word the band cannot hold takes OE low, calibration's next band, VM and a
relock, then OE high again; BUSY falls when LOCK and OE are both high.

Run by `in_band_change_up_and_down` (8.2 -> 9.02 -> 8.2, OE high, frequency within 1 % of the
two words, within 100 ppm of the new one when BUSY falls), `change_across_band_relocks` (8.2 ->
9.8), `ramps_across_integers`, `writes_refused_while_busy` and `out_of_range_and_read_only`
(tests/cocotb/test_logic.py).

## Entering and leaving integer mode

- A change that ends on an integer word stays fractional (FRAC = 0 with the modulator running).
- Enter: with the channel held, write CTRL = 0x5 (EN and INT); poll STATUS until BUSY is 0, INT
  is 1 and STATE is HOLD. OE falls and the loop relocks with P = NINT.
- Leave: write CTRL = 0x1 (EN); poll STATUS until BUSY is 0 and INT is 0. OE stays high; the
  modulator starts at the same NINT with F = 1, and a later WORD write ramps as usual.

Run by `integer_mode_enter_and_leave` (tests/cocotb/test_logic.py) and `modes_and_change_to_integer`
(tests/cocotb/test_mash111.py, the modulator's side).

## Faults and power-down

- STATUS.REF_FAULT (sticky) is set by a stopped REF, an extra edge or a runt; OE falls at once.
  Clear it with CTRL = 0x11 (EN and CLR) once the reference is back. Run by `ref_stopped`,
  `ref_extra_edge`, `ref_runt`, `ref_missing_edge` and `ref_extra_edge_worst_phase`.
- Power-down: write CTRL = 0x0. The sequencer goes to OFF, and with CLK_REF held low the analog top
  draws at most 1 uA at tt (row en_low_current). With CLK_REF running, the detector's switching
  takes the analog top's current above 1 uA.
