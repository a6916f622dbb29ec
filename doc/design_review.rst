Second review of the plan: cases
================================

Cases found by reading the plan and the specification (the issue "Cases from a second review of
the plan"). Each that held for the plan is entered here, in brief, with what was done. Status words:
fixed, already handled, not built yet, still open, wrong.

Case 1: the window comparators had no references while the loop runs
   The plan drove VL, VM and VH only while forcing, yet the comparators use VL and VH live. It held.
   Fix, in the circuits: the bias block's VL/VM/VH are plain divider taps, on whenever EN is high
   (spice/bias.sp); the pump (spice/cp.sp) buffers the selected tap only while FORCE is high, and its
   comparators read the taps directly. Shown by benches/cp_window.sp (bias and pump together, EN
   high, FORCE low, VCP swept up and down): VHI and VLO trip within 11..18 mV of the live taps at
   tt, ss_hot and ff_cold (rows cp_window_high and cp_window_low, at most 30 mV).
   Status: fixed in the blocks; seq's use of it is not built yet (signoff/pending, key ``seq``).

Case 2: the lock detector kept LOCK with a lasting 1 % error
   Per-window differences of 2 or 3 never reach the loss threshold of 4. It held for the plan.
   Rule for lockdet (doc/logic.md): a running count difference, LOCK within +-1 over four windows,
   loss after a move of 4 since lock. Status: not built yet (signoff/pending, key ``lockdet``).

Case 3: an in-band change from integer mode must stop the tile or jump
   The plan allowed mode changes only with OE low, and a ramp needs the modulator. It held.
   Rule (doc/logic.md, seq): integer mode may be left with OE high by starting the cleared modulator
   at the same Nint with F = 1, then ramping; entering integer mode keeps OE low.
   Status: not built yet (signoff/pending, keys ``seq``, ``ramp``).

Case 4: the in-band decision used a start-up table that drift makes wrong
   One calibration at start-up and no drift limit. It held for the plan.
   Rule (doc/logic.md, seq): VHI/VLO watched through the whole ramp, with a relock in the adjacent
   band if either sets; the vco bench prints the drift at fixed VCTRL over temperature and supply.
   Status: drift figure built in the vco bench; the guard in seq not built yet; a binding drift limit
   is a project goal until the specification sets one (signoff/pending, keys ``seq``, ``drift``).

Case 5: BUSY could clear before the change had happened
   The acknowledge was read as "copied". It held for the plan.
   Rule (doc/logic.md, ramp and regs): acknowledge on reaching the target; BUSY until the settle time
   has passed, or for a relock until LOCK and OE are high. Status: not built yet (signoff/pending,
   keys ``ramp``, ``regs``).
