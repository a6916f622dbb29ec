# POISE-TILE logic

The logic of the architecture (section "Logic") is SystemVerilog in rtl/, one module a file under
one top, `poise_logic`. It holds the start-up and change sequencer (`seq`), band calibration
(`cal`), the pump trim (`trim`), the lock detector with its reference monitor (`lockdet`), the
register block (`regs`), the word ramp (`ramp`) and the modulator (`mash111`). Everything runs on
CLK_REF except `ramp`, `mash111` and the counting halves of `lockdet`, which run on CLK_DIV.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| CLK_REF | in | 1 | 100 MHz reference |
| RST_N | in | 1 | power-on reset, asynchronous, active low |
| PSEL, PENABLE, PWRITE | in | 1 each | APB-like register port (on CLK_REF) |
| PADDR | in | 8 | byte address, word-aligned registers |
| PWDATA | in | 32 | write data |
| PRDATA | out | 32 | read data, valid in the access phase (PSEL and PENABLE high) |
| PREADY | out | 1 | always 1 (no wait states) |
| PSLVERR | out | 1 | a refused write (BUSY, out-of-range word, read-only register), in the access phase |
| CLK_DIV | in | 1 | the divider's output from the analog top (7..10 ns in lock, may be dead) |
| VHI, VLO | in | 1 each | window comparators: VCTRL above VH / below VL (asynchronous) |
| EN | out | 1 | analog enable (bias, v2i, pump) |
| BAND | out | 4 | oscillator band |
| ICP | out | 6 | pump code, 1 uA units |
| FORCE | out | 1 | pump forcing VCP to the ladder tap selected by FSEL |
| FSEL | out | 2 | 0 = VL, 1 = VM, 2 = VH (3 = VM) |
| OE | out | 1 | output enable of the output buffer |
| P | out | 4 | modulus to the MMD, on CLK_DIV (15 in reset) |
| LOCK | out | 1 | the lock detector's state |

A write takes effect on the CLK_REF edge that ends its access phase (PSEL, PENABLE and PWRITE high).
PRDATA and PSLVERR are combinational from the address, the data and the state in that phase. The
reset is released through two flops, so the register port takes accesses from the third CLK_REF edge
after RST_N rises; an earlier write is lost. Every output is defined as soon as RST_N is asserted,
and P is 15 while the CLK_DIV domain is in reset, even with CLK_DIV dead. OE and FORCE also follow
the reference monitor directly (section "lockdet"), so they react with CLK_REF stopped.

## Registers

The map's source is rtl/poise_regs.rdl (SystemRDL). tools/regs_gen.py writes the SystemVerilog
package rtl/poise_regs_pkg.sv from it (addresses, field positions and resets), which `regs` uses.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | ID | RO | 0x504F0001 | [31:16] 0x504F, [15:0] version 0x0001 |
| 0x04 | CTRL | RW | 0x00000000 | [0] EN, [1] START (write 1, reads 0), [2] INT (integer-mode request), [3] OVR (BAND and ICP from OVERRIDE), [4] CLR (write 1, reads 0: clears REF_FAULT and WR_ERR) |
| 0x08 | WORD | RW | 0x00800000 | [23:20] NINT, [19:0] FRAC (N = NINT + FRAC / 2^20) |
| 0x0C | RAMP | RW | 0x00001000 | [15:0] RATE, the ramp's step in word LSBs per CLK_DIV cycle |
| 0x10 | STATUS | RO | 0x00000040 | [0] LOCK, [1] BUSY, [2] OE, [3] CAL_ERR, [4] REF_FAULT (sticky), [5] WR_ERR (sticky), [6] INT (modulator off, so also 1 in OFF and until a fractional word is loaded), [7] DIV_DEAD, [8] LOCK_TO, [20:16] STATE |
| 0x14 | TUNE | RO | 0x00010000 | the outputs as driven: [3:0] BAND, [13:8] ICP, [17:16] FSEL, [18] FORCE, [19] EN |
| 0x18 | OVERRIDE | RW | 0x00002000 | [3:0] BAND, [13:8] ICP (applied while CTRL.OVR is set) |
| 0x1C | SEG | RO | 0x00000000 | the last segment recount: [15:0] count at its low end, [31:16] at its high end |
| 0x20 | CALINFO | RO | 0x00000000 | [3:0] BAND chosen, [4] SEG (0 = VL..VM, 1 = VM..VH), [12:8] BANDS calibrated (0..16), [16] VALID |
| 0x80 + 8 b | CAL_LM[b] | RO | 0x00000000 | band b (0..15): [11:0] count at VL, [27:16] count at VM |
| 0x84 + 8 b | CAL_H[b] | RO | 0x00000000 | band b: [11:0] count at VH |

CTRL.OVR is a test feature: seq does not see it, so calibration, the band choice and the trim work
as if it were clear while BAND and ICP follow OVERRIDE.

Calibration counts are CLK_DIV cycles at modulus 15 over 1024 CLK_REF cycles (one count is 1.465 MHz
of oscillator frequency), saturating at 4095; SEG's counts are over 8192 cycles (183.1 kHz a count),
saturating at 65535. Unmapped addresses read 0.

A write is refused, with PSLVERR high in its access phase, WR_ERR set and no register changed, when
it goes to a read-only or unmapped address, when it writes WORD with N outside 7.0..10.0
(0x700000..0xA00000 in bits [23:0]), when it writes RAMP with RATE = 0, or, while BUSY is high, when
it writes WORD or RAMP, or writes CTRL with INT changed. Bits [31:24] of WORD and [31:16] of RAMP
are ignored.

BUSY is high from the CLK_REF edge that accepts a WORD write, or a CTRL write that changes INT,
while the channel is held (HOLD), or a write that sets EN or START, so the next access already sees
it. It falls only when the sequencer is back in HOLD (section "seq"): after a ramp, when the last
acknowledge has come back and 5 us (500 cycles) have passed, and after a start-up or relock, when
LOCK and OE are both high (second review, case 5). BUSY is low in OFF and ERROR, so a new word can
be written there. A WORD write in OFF or ERROR only stores the word, which the next start-up uses;
START (with EN set) restarts the whole start-up from ERROR or HOLD. Writing EN = 0 is always
accepted and stops everything (state OFF).

STATE values (STATUS[20:16]):

| value | state | what the logic does |
|---|---|---|
| 0 | OFF | EN low, OE low, CLK_DIV domain in reset |
| 1 | BIAS | EN high, 256 cycles for the bias |
| 2 | ALIVE | CLK_DIV domain released; at least 16 CLK_DIV cycles within 1024 cycles, else DIV_DEAD |
| 3 | CAL | band calibration (`cal`) |
| 4 | CHOOSE | band choice for the word |
| 5 | RECOUNT | segment recount over 8192 cycles |
| 6 | TRIM | ICP computation |
| 7 | LOAD | the word handed to `ramp` (a jump), acknowledge awaited |
| 8 | VM | FORCE at VM for 512 cycles |
| 9 | CLOSE | FORCE low, waiting for LOCK (65536 cycles, else LOCK_TO) |
| 10 | HOLD | OE high, the channel held |
| 11 | RAMP | a ramp leg handed to `ramp`, acknowledge awaited |
| 12 | RETRIM | ICP re-trimmed for the leg's word |
| 13 | SETTLE | 500 cycles after the last leg |
| 14 | FAULT | reference fault: OE low, FORCE at VM, waiting for the monitor to clear |
| 15 | ERROR | OE low, FORCE at VM; CAL_ERR, DIV_DEAD or LOCK_TO tell why |
| 16 | DRAIN | OE low, waiting for an outstanding ramp acknowledge before a relock |

## Clocks, resets and crossings

CLK_REF's domain is reset by RST_N, asserted at once and released through two flops on CLK_REF. The
CLK_DIV domain (`ramp`, `mash111`, the divider count and the reference monitor) is reset by RST_DIV,
which is RST_N or seq's request, asserted at once and released through two flops on CLK_DIV. With
CLK_DIV dead the domain simply stays in reset, and P stays 15.

| crossing | from | to | how |
|---|---|---|---|
| ramp request (word, rate, mode, jump) | CLK_REF | CLK_DIV | data held by seq, toggle through two flops |
| ramp acknowledge | CLK_DIV | CLK_REF | toggle through two flops |
| CLK_DIV cycle count | CLK_DIV | CLK_REF | 4-bit Gray count through two flops |
| REF falling-edge count | CLK_REF (falling edge) | CLK_DIV | 2-bit Gray count through two flops |
| LOCK (arms the monitor) | CLK_REF | CLK_DIV | two flops |
| reference fault, slip | CLK_DIV | CLK_REF | two flops each; OE takes the alarm and FORCE the fault directly |
| VHI, VLO | asynchronous | CLK_REF | two flops each |

A request is never issued while the previous one is unanswered, so the held data are stable for at
least two CLK_DIV cycles before they are copied.

## seq (CLK_REF)

Start-up runs when EN is written 1 (or on START): EN goes high with FORCE at VM, and after 256
cycles for the bias RST_DIV is released. CLK_DIV counts as alive once 16 of its cycles have been
seen, and if that takes more than 1024 cycles the start-up ends in ERROR with DIV_DEAD and CAL_ERR.
Then `cal` measures the table and acquisition follows.

Acquisition is the same at start-up and at every relock, always with OE low:
1. choose the band for the word (`cal`), or take the adjacent band after VHI/VLO;
2. load modulus 15 (integer word 15.0, a jump) and recount the word's segment in that band;
3. trim ICP for the word;
4. load the word itself as a jump, integer only if CTRL.INT is set and FRAC = 0, else fractional;
5. force the band's VM for 512 cycles (5.1 us, against 8 R1 C1 = 3.5 us);
6. release FORCE and start the lock detector; LOCK within 65536 cycles, else ERROR with LOCK_TO;
7. raise OE (state HOLD).

No band holding the word ends in ERROR with CAL_ERR. Every wait for CLK_DIV has a time-out that ends
in ERROR with DIV_DEAD: 4096 cycles for a jump, 4096 for a reference fault to clear, and 2^20 - 1
cycles (10.5 ms) for a ramp leg or a relock's outstanding acknowledge, since a leg at RATE = 1 takes
up to 3.1 ms.

A WORD write in HOLD is a change, decided two cycles after the write (cal's in-band answer is
registered). It is ramped with OE high when both the word held and the new word lie inside the
current band's calibrated VL..VH with the 3 % guard (the test "holds" of section "cal"), so the
whole change does, and VHI and VLO are clear; otherwise OE goes low and the change is made by
acquisition in the band chosen for the new word. A ramp runs in legs. From the word W that the ramp
holds, the next leg ends at the target or at W +- ((W x 61) >> 11), 2.98 % of W, whichever is
nearer. When a leg's acknowledge comes back the next leg is issued at once and ICP is re-trimmed for
the word just reached (R7); the new code is driven 21 CLK_REF cycles after the acknowledge is seen.
After the last leg ICP is trimmed for the target, and 500 cycles (5 us) after that trim seq is back
in HOLD. Between legs the word rests for the handshake and ramp's two cycles of distance, 5 to 8
CLK_DIV cycles with both clocks at 100 MHz (the exact number depends on the clocks' phase, so a
model should take it as a parameter).

Integer mode is entered only by acquisition, with OE low (R11): at start-up or a relock when
CTRL.INT is set and FRAC = 0, or when CTRL.INT is written 1 in HOLD with FRAC = 0, which starts a
relock at once. Integer mode is left with OE high (second review, case 3) by a change, or by writing
CTRL.INT 0 in HOLD: the cleared modulator is started at the same Nint with F = 1 (a jump to Nint + 0
in fractional mode, which ramp hands on as F = 1), then the word is ramped to the target (for a mode
write, the same word). A word reached by a change stays fractional, even when it ends on an integer
N; a CTRL.INT of 1 with FRAC not 0 waits for the next relock.

In HOLD and through every ramp leg, the re-trim and the settle time, seq watches four things at
every cycle, in this order:
- a reference fault: OE low, FORCE at VM, the lock detector cleared (FAULT); when the monitor has
  cleared, acquisition with a new band choice (which keeps the band when only REF failed);
- loss of LOCK, or a slip reported by the monitor (section "lockdet"): OE low, acquisition with a
  new band choice;
- VHI or VLO (synchronised): OE low, acquisition in the adjacent band (VHI up, VLO down), or with a
  new band choice if there is none (second review, case 4);
- a change, as above (HOLD only).

An outstanding ramp leg is let run to its acknowledge (DRAIN) before acquisition loads the word
again. BUSY stays high through all of it. The comparators read the bias block's live taps, so VHI
and VLO are valid whenever EN is high (case 1).

A held channel must stay inside VL..VH over temperature. The vco bench prints the drift at fixed
VCTRL over -40..125 C and +-5 % vdd (drift_pct_max); the live VHI/VLO watch relocks a channel that
drifts out. Until a drift limit is set in the specification this is a project goal (signoff/pending,
key `drift`).

## cal (CLK_REF)

A calibration point forces VCP to VL, VM or VH (FSEL 0, 1, 2) in one band, waits 256 cycles, then
adds the CLK_DIV cycles seen in each of the next 1024 CLK_REF cycles, with the divider at modulus
15. Bands go from 0 up, each VL, VM, VH. The calibration stops at the first band whose VL count
reaches 956 (1400 MHz, the divider's top); that band's VL count is stored but the band is not
counted in BANDS and is never chosen. A count below 16 means CLK_DIV is dead (DIV_DEAD).

The segment recount measures the two ends of one half of a band (VL and VM, or VM and VH) in the
same way over 8192 cycles each (one count is 0.0122 % of 1500 MHz, R6); a count below 128 is dead.

With T = W >> 10 (N x 1024, truncated) and the band's counts cL, cM, cH, the tests are:

| test | integer form | meaning |
|---|---|---|
| holds | 1545 cL <= 100 T and 100 T <= 1455 cH | 1.03 f(VL) <= N 100 MHz <= 0.97 f(VH) |
| distance | abs(T - 15 cM) | distance from VM |
| segment | 1 if T >= 15 cM, else 0 | upper half (VM..VH) or lower half |

The choice scans bands 0 to BANDS - 1, three cycles a band, and keeps the band that holds the word
with the smallest distance; on a tie the lower band stays. The in-band test of a change is "holds"
for the current band, applied to both the word held and the new word.

The count difference dc (16 bits) that the trim uses for a word in a band is the recount's high-end
count minus its low-end count when the word's segment is the one recounted in that band, and
otherwise 8 x (high-end minus low-end) from the table's 1024-cycle counts; a difference that is not
positive gives dc = 0.

## trim (CLK_REF)

The loop's crossover is fc ~ Icp R1 Kvco / (2 pi N). With the segment's half window of 0.25 vdd (0.3
V at 1.2 V) and one count over 8192 cycles at modulus 15 worth 183105.47 Hz, Kvco = dc x 183105.47 /
0.3 Hz/V. The loop sees the pump's charge per phase error, which the blocks bench measures at
0.73..0.82 of the code's 1 uA of DC current (the detector's finite pulses and the pump's switching
take the rest), so the trim takes 0.833 uA a code. For fc = 1.9 MHz and R1 = 11 kohm the code is
then 2133.75 N / dc. Icp and the ladder both scale with vdd, so vdd cancels.

In integers, with W the 24-bit word:

    numerator = 34140 x W[23:8] + dc x 2^15        (under 2^32 for N <= 10)
    q         = floor(numerator / (dc x 2^16))
    ICP       = 63 if dc = 0 or q >= 64;  1 if q = 0;  else q

The logic forms q as floor(floor(numerator / 2^16) / dc), which is the same integer, by a restoring
division of 16 quotient bits, one a cycle. 34140 is 2133.75 x 16, and W[23:8] is N x 2^12, so
q = round(2133.75 N / dc) with the halving done by the dc x 2^15 term. Example: N = 8.0 (W =
0x800000) and dc = 1078 give numerator = 34140 x 32768 + 1078 x 32768 = 1154023424 and dc x 2^16 =
70647808, so q = 16 (2133.75 x 8 / 1078 = 15.83). The model (model/control.py) must reproduce this
bit for bit, including the truncation of W to W[23:8].

## lockdet (CLK_REF, CLK_DIV)

A 4-bit Gray count of CLK_DIV cycles is brought into CLK_REF, and each CLK_REF cycle takes the
increment inc since the previous cycle. While seq holds acquisition on, the running difference d (8
bits, signed) follows d <- d + inc - 1 every cycle (second review, case 2):
- not locked: a value of d outside -1..+1 restarts d at 0 and the window count; otherwise the cycle
  counts, and after four whole 256-cycle windows (1024 cycles) LOCK is set and d restarts at 0;
- locked: when d reaches +4 or -4, LOCK is cleared, d restarts at 0, and the windows count again.

A lasting 0.3 % or 1 % frequency error moves d by 0.77 or 2.6 a window and loses lock within six or
two windows.

The reference monitor counts REF's falling edges (a 2-bit Gray count on CLK_REF's falling edge) in
the CLK_DIV domain. In lock every CLK_DIV rising edge sits on a REF rising edge, within the
modulator's few VCO periods (under 3 ns), so every division cycle holds exactly one REF falling edge
and the sampled count is never taken near its change. The monitor is armed while LOCK holds (through
two flops on CLK_DIV). The margin is the distance from a CLK_DIV edge to the nearest REF falling
edge: 5 ns with a 50 % duty, less the modulator's phase excursion (+-2 VCO periods, 2.9 ns at
700 MHz) and the loop's tracking error during a ramp (about 1.3 ns for 10 % in 2 us), so about
0.8 ns is left at 700 MHz. A REF duty cycle away from 50 % takes from it directly.

A division cycle with no REF falling edge, or with two or more, raises the alarm at once. The
alarm clears OE straight from its CLK_DIV flop, so it acts with CLK_REF stopped (R9), and the
outbuf's asynchronous clear takes the output low within a period. What happens next tells a faulty
REF from a lasting frequency error. A REF edge added or lost (an extra pulse, a runt, one missing
pulse) puts the net count of REF falls against division cycles one off. The tri-state detector then
either takes the odd edge as one long pulse, so the loop keeps its phase and the count stays one
off, or it pairs the next edges a period apart, so the loop slips one cycle to pair them again and
the count comes back. It never steps twice the same way. A lasting error that the loop cannot
correct (a held pump, a drifting oscillator) moves CLK_DIV against REF at a steady rate, so the
count steps at the half period and then steps again, the same way, one period of phase later. A
count that comes back (the modulator's excursion carrying the edge back and forth over the half
period, or the loop's slip after an odd edge) is a step and its undoing, and counts as neither.

The monitor therefore watches the 512 division cycles that follow the alarm:

| seen | verdict | action |
|---|---|---|
| a second odd cycle the same way within 4 cycles of the last one, or three REF falls in one cycle | reference fault (REF stopped, or a burst of edges) | FORCE at VM at once, REF_FAULT, seq in FAULT |
| the net count two off within the watch, otherwise | slip of a lasting frequency error | seq relocks as for a loss of LOCK, no REF_FAULT |
| neither by the end of the watch | reference fault (an isolated edge added or lost) | FORCE at VM, REF_FAULT, seq in FAULT |

The first row stays active after a slip, so REF stopping later still forces VCP. Both verdicts hold
until LOCK is low again in the CLK_DIV domain, which clears the monitor. FORCE waits for the verdict
of an isolated step because a forced VCP would move the oscillator and slip the phase itself. After
an isolated edge the loop runs on, or slips back by one cycle, with the output already low, so the
alarm has done what is urgent.

With a frequency error e (CLK_DIV against REF), the count steps every (1 + e) / abs(e) division
cycles. The verdict is a slip when that spacing is 5 to 511 cycles, so for 0.2 % <= e <= 25 % and
-16.7 % <= e <= -0.2 %. A smaller error is reported as a reference fault at the end of the watch,
and so is a larger one at its second step. Two REF faults 5 to 512 cycles apart look like a slip and
are relocked as one. Each of these ends in the same relock with OE low, and only STATUS differs.

| event | OE low | verdict | in STATUS and seq |
|---|---|---|---|
| REF stopped | at most 3 division cycles after the first missing fall (30 ns) | 4 cycles (40 ns), FORCE at once | 3 CLK_REF cycles after REF returns |
| edge added or lost, runt | at most 3 division cycles (30 ns) | 514 cycles (5.14 us) | 5.2 us |
| lasting error in the slip range | at the first step | the second step, 1.1 / abs(e) to 1.6 / abs(e) division cycles after the error began | LOCK falls 4 CLK_REF cycles later (3.7 to 5.4 us at 0.3 %, 1.1 to 1.6 us at 1 %) |
| lasting error under 0.2 % | at the first step, at most 0.5 / abs(e) cycles | 511 cycles after the alarm | REF_FAULT at most 0.5 / abs(e) + 517 cycles after the error began |

The spread of the slip verdict's time comes from the loop's static phase (up to 0.1 of a period)
and the modulator's excursion (0.2 to 0.3 of a period), which bring the first step forward.
Division cycles average exactly a REF period in lock, so the watch is 5.12 us. A slip verdict
reaches seq through two flops, and seq then treats it as a loss of lock, so LOCK falls with
acquisition cleared. The running difference's own loss rule (a move of 4) would come at about
4 / abs(e) cycles (13 us at 0.3 %). It stays behind the monitor as a second rule, and it is what a
lasting error meets on lockdet alone, where nothing acts on the slip.

## ramp (CLK_DIV)

ramp copies word, rate, mode and jump when the synchronised request toggle changes. A jump loads the
word at once. Otherwise two cycles find the direction and the distance, and the word then moves
toward the target by RATE each CLK_DIV cycle until less than RATE is left, when it takes the target
itself. The word and the distance are kept as 8 high and 16 low bits with the carry between them
registered, so that no carry chain in CLK_DIV is longer than 17 bits; the word handed to mash111 is
registered after them. The acknowledge toggle answers when the word equals the target, not when it
was copied (case 5). In fractional mode F = 0 goes to mash111 as F = 1, so the modulator's first
input is never negative; in integer mode mash111 is held cleared and P = Nint. After reset the word
is 15.0, integer, so P = 15 until seq loads another word.

Example: RATE = 4096 moves N by 0.0039 a CLK_DIV cycle, so a 10 % hop from 8.0 (0.8, 838861 LSBs)
takes about 205 cycles (2 us) plus the rest of 5 to 8 cycles at each of its four legs.

## regs (CLK_REF)

The register map and the write rules are in section "Registers". The generated package
rtl/poise_regs_pkg.sv is rebuilt with `.venv/bin/python tools/regs_gen.py`; the lint test fails when
it differs from rtl/poise_regs.rdl.

## Checks

| check | how | what it shows |
|---|---|---|
| lint | tests/test_rtl_lint.py: `verilator --lint-only -Wall` with rtl/lint.vlt, `iverilog -g2012 -Wall`, yosys `read_slang` and `synth -top poise_logic` | no warning; the one waiver (mash111's 5-bit sum) has its reason in rtl/lint.vlt |
| reset | tests/test_rtl_reset.py with tests/rtl_reset_tb.sv | no X or Z on any output from RST_N's release (inputs unknown before it), through register reads (checked against the reset values above), the first calibration points and VHI/VLO pulses, with CLK_DIV running and with it dead; the same bench fails on a copy with one flop unreset |
| behaviour | the rtl bench (cocotb against the model) | the cases of R2, R7, R9..R12 and the second review's cases 2..5 |

The source list for every tool is rtl/poise_logic.f.

## Timing

A first static timing check was made outside the flow: yosys (`synth -flatten`, `dfflibmap` and `abc
-D 4000` to the kit's slow Liberty, 1.08 V and 125 C) and OpenSTA with CLK_REF at 10 ns and CLK_DIV
at 4.0 ns, without placement, wires or buffering. It gives about 13.6 k cells (192 k um2). The worst
paths are set by the unbuffered fanout of the two reset nets (recovery) and of the state decodes (a
slew of 2 to 3 ns on nets of 50 to 280 loads): CLK_REF -0.64 ns and CLK_DIV -2.8 ns in function,
-4.6 ns (CLK_DIV, 279 loads) and -30 ns (CLK_REF, 1154 loads) on the reset nets' recovery. The
flow's buffering has to close these; the carry chains themselves are at most 17 bits in CLK_DIV
(ramp) and split by registers in CLK_REF (trim, the band scan, the in-band answer).
