# POISE-TILE logic: the parts' descriptions

The logic of the architecture (section "Logic") is SystemVerilog in rtl/. Built so far: `mash111`
(the modulator with its LFSR). Not built yet, each listed in signoff/pending: `ramp`, `seq`, `cal`,
`trim`, `lockdet`, `regs`. Their rules are the architecture's, with these additions from the second
review of the plan (cases 1 to 5, doc/design_review.rst); a module is built to them when it is built.

## seq (CLK_REF)
- Window comparators: VHI and VLO compare VCTRL with the bias block's VL and VH taps, which are on
  whenever EN is high (case 1). Only the pump's forcing buffer is switched by FORCE. seq may read
  VHI/VLO at any time with the loop closed.
- Leaving integer mode with OE high is allowed (case 3): seq starts the cleared modulator at the
  same Nint with F = 1 (the same frequency within 0.1 ppm, so no phase kick beyond the modulator's
  own +-2 cycles), then ramps. Entering integer mode still needs OE low (R11).
- During an in-band ramp seq watches VHI and VLO at every reference cycle (case 4). If either sets,
  it stops the ramp, takes OE low, selects the adjacent band, forces its VM, relocks, and raises OE;
  BUSY stays high through all of it.
- A held channel must stay inside VL..VH over temperature: the vco bench prints the drift at fixed
  VCTRL over -40..125 C and +-5 % vdd (drift_pct_max); the 3 % guard of the in-band rule and the
  pump's range (VH + 0.1 V) must cover it. Until a drift limit is set in the specification this is a
  project goal (signoff/pending, key `drift`).

## ramp (CLK_DIV)
- The acknowledge toggle answers when the ramp has reached its target word, not when the target was
  copied (case 5).

## regs (CLK_REF)
- BUSY rises with a change request and falls only when (a) the ramp's acknowledge has come back
  (target reached) and the settle time (5 us, the hop row's) has passed, or (b) for a relock, LOCK and
  OE are both high again (case 5). WORD, RAMP and mode writes while BUSY are refused with PSLVERR and
  an error bit, changing nothing (R12).

## lockdet (CLK_REF)
- The difference between the CLK_REF and CLK_DIV counts is kept running from the start of lock
  acquisition, not restarted each window (case 2). LOCK is declared when the running difference
  stays within +-1 over four 256-cycle windows; loss of lock when it has moved by 4 or more since LOCK
  was declared. A lasting 0.3 % or 1 % error then moves it by 0.77 or 2.6 counts a window and loses
  lock within six or two windows. The reference monitor on CLK_DIV is as the architecture says (R9).
