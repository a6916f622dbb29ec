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
| ICP | out | 6 | pump code, 1 uA a code up to 32 (a higher code adds almost no current) |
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

The map's source is rtl/poise_regs.rdl (SystemRDL). tools/regs_gen.py writes from it the
SystemVerilog package rtl/poise_regs_pkg.sv (addresses, field positions and resets), which `regs`
uses, and, through PeakRDL, the map's document doc/registers.md (the address map, then each
register's fields with bits, access, reset and description), the C header rtl/poise_regs.h and
the IP-XACT component rtl/poise_regs.xml; the lint test fails when one differs from the source,
and compiles the header against the package's addresses. What the fields' descriptions leave out:

- WORD: N = NINT + FRAC / 2^20. RAMP.RATE is the ramp's step in word LSBs per CLK_DIV cycle.
- STATUS.OE is the output enable with the reference monitor's alarm through two flops; STATUS.INT
  is 1 whenever the modulator is off, so also in OFF and until a fractional word is loaded.
- TUNE reads the outputs as driven, FSEL and FORCE as the reference monitor's fault reaches
  CLK_REF, two cycles after the pins.
- DIVTOP's reset is 2430 MHz.

CTRL.OVR is a test feature: seq does not see it, so calibration, the band choice and the trim work
as if it were clear while BAND and ICP follow OVERRIDE. OVERRIDE.ICP takes any code, but a code
above 32 gives about the current of code 32.

DIVTOP may be written at any time, and the next calibration (at a start-up) uses it. An integrator
with the divider's measured top at its own supply and temperature range can write it before EN.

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
| REF rising and falling edge counts | CLK_REF (each edge) | CLK_DIV | 3-bit Gray count each through two flops |
| LOCK (arms the monitor) | CLK_REF | CLK_DIV | two flops |
| reference alarm, fault, slip | CLK_DIV | CLK_REF | two flops each; the OE and FORCE pins take the alarm and the fault directly, STATUS and TUNE read the synchronised copies (T10) |
| VHI, VLO | asynchronous | CLK_REF | two flops each |

A request is never issued while the previous one is unanswered, so the held data are stable for at
least two CLK_DIV cycles before they are copied. No CLK_DIV flop reaches PRDATA except through two
CLK_REF flops in a row; the lint test walks the netlist to show it.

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
the word just reached (R7). With OE high ICP moves toward the trim's code one code at a time, at
most one step every 32 CLK_REF cycles (Q5: one code is at most 5 % at code 20), and the first step
is driven 21 CLK_REF cycles after the acknowledge is seen. A leg across the band's VM changes the
trim's count difference from one segment to the other, which can ask for two codes or more. After
the last leg ICP is trimmed for the target, and seq is back in HOLD once 500 cycles (5 us) have
passed since that trim and ICP has reached its code. In acquisition, with OE low, the trim's code
is driven at once. Between legs the word rests for the handshake and ramp's two cycles of distance, 5 to 8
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
VCTRL over -40..125 C at each supply of 1.14, 1.2 and 1.26 V (drift_pct_max, the project row
vco_drift, at most 5 %); the live VHI/VLO watch relocks a channel that drifts out.

## cal (CLK_REF)

A calibration point forces VCP to VL, VM or VH (FSEL 0, 1, 2) in one band, waits 256 cycles, then
adds the CLK_DIV cycles seen in each of the next 1024 CLK_REF cycles, with the divider at modulus
15. Bands go from 0 up, each VL, VM, VH. A count below 16 means CLK_DIV is dead (DIV_DEAD).

Calibration stops at the first band it refuses, and that band is neither counted in BANDS nor
chosen (its counts taken so far are stored). It refuses a band whose 1.15 x 1.12 x f(VH) exceeds
the divider's top: 1.12 is about f(vdd)/f(VH), the highest a relock can drive the band to (L1), and
1.15 is the divider's margin (row vco_rail_margin). The logic cannot measure the divider, so its
top is the register DIVTOP, in MHz, whose reset is the divider bench's worst measured top (2430
MHz at ff, 125 C, 1.14 V; 2447 MHz at tt). In counts of 1.4648 MHz the test is 483 cH > 256 DIVTOP
(483 / 256 = 1.288 x 1.4648). It also refuses a band whose VL count reaches 956 (1400 MHz), which
holds no channel. With the plant's ff_cold table the VH rule stops calibration at band 11, where
the VL rule alone would stop at 13 (Q4 found that the VL rule never fires at the real corners,
since band 15's f(vdd) is 1.45..1.7 x its f(VL)).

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
0.3 Hz/V. The loop sees the pump's settled charge per phase error. A cycle's charge settles over
about ten cycles after its phase error changes, and a loop crossing over near 2 MHz sees the
settled value. The blocks bench reads it with each error held for 16 reference cycles about the
lock point (pump_kpd_over_dc, 0.97..0.99 of the code's DC current over the three corners), beside
the reading on errors that change sign every cycle (pump_kpd_alt_over_dc, about 0.82). The trim
takes 1.02 uA a code, the settled reading at tt with R1 referred to 11 kohm, and the project row
pump_trim_unit holds it within 10 % of each corner's settled reading with R1 as probed. For fc =
1.9 MHz and R1 = 11 kohm the code is then 1743.25 N / dc. Icp and the ladder both scale with vdd,
so vdd cancels.

In integers, with W the 24-bit word:

    numerator = 27892 x W[23:8] + dc x 2^15        (under 2^32 for N <= 10)
    q         = floor(numerator / (dc x 2^16))
    ICP       = 63 if dc = 0 or q >= 64;  1 if q = 0;  else q

The logic forms q as floor(floor(numerator / 2^16) / dc), which is the same integer, by a restoring
division of 16 quotient bits, one a cycle. 27892 is 1743.25 x 16, and W[23:8] is N x 2^12, so
q = round(1743.25 N / dc) with the halving done by the dc x 2^15 term. Example: N = 8.0 (W =
0x800000) and dc = 1078 give numerator = 27892 x 32768 + 1078 x 32768 = 949288960 and dc x 2^16 =
70647808, so q = 13 (1743.25 x 8 / 1078 = 12.94). The model (model/control.py) must reproduce this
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

The reference monitor must hold quiet at any phase the loop can take. With the pump's bleed the
loop locks with REF about 2.5 ns ahead of CLK_DIV; through ramps the mean lock point runs from 0.2
to 5.0 ns, and the modulator swings CLK_DIV by about +-2.8 ns on top at 700 MHz, so CLK_DIV rises
anywhere from 2.6 ns before REF's rise to 7.8 ns after it. That is more than a REF period, so no
REF edge stays clear of CLK_DIV, and a count of one kind of REF edge in each division cycle (the
first design) sees edges come and go with the phase alone. A faster clock to time REF's period
and its high and low times does not exist here: CLK_DIV runs at about 100 MHz in lock, like REF
itself, and the VCO does not reach the logic.

The monitor therefore counts both of REF's edges, each on its own edge of CLK_REF as a 3-bit Gray
code, and brings both into the CLK_DIV domain through two flops. Each cycle's sum of their
increments is registered once more, which keeps the level's adder short on CLK_DIV. One step of
that count is half a REF period. At each CLK_DIV cycle the level moves by the half periods seen
less two, so it sits still while the two clocks keep pace and tells which half period of REF the
CLK_DIV edge fell in. The monitor is armed while LOCK holds (through two flops on CLK_DIV). Over
the first 8 division cycles after arming it takes the mean level, which is the lock point's half
period, as its centre, and takes the centre off the level in the cycle after.
From then on the level may take the centre and the half periods on either side of it, so the
window runs from REF's previous fall to its next rise, 15 ns wide. The loop's whole range of 10.4
ns fits in it with about 2.2 ns to spare on each side, and the verdict does not depend on where in
that range the loop sits.

An edge added or lost moves the level by two (a pulse has two edges), so it leaves the window at
the first division cycle whose edge lies in the centre's half period or beyond it, which at any
mean phase in the range is most cycles. REF stopped leaves no edge at all, and the level falls by
two a cycle. A level outside the window raises the alarm at once. The alarm clears OE straight
from its CLK_DIV flop, so it acts with CLK_REF stopped (R9), and the outbuf's asynchronous clear
takes the output low within a period. A lasting frequency error that the loop cannot correct (a
held pump, a drifting oscillator) also moves the level, steadily and always the same way.

What follows the alarm tells a faulty REF from a lasting frequency error. The loop's answer to an
odd edge moves the phase back toward the centre (an extra REF edge gives UP, which brings CLK_DIV
earlier), so the level of an odd edge never goes more than two beyond the window. A lasting error
carries it on. The monitor therefore watches the 512 division cycles that follow the alarm:

| seen | verdict | action |
|---|---|---|
| two division cycles in a row with no REF edge, or six half periods in one cycle, at any time while armed | reference fault (REF stopped, or a burst of edges) | FORCE at VM at once, REF_FAULT, seq in FAULT |
| the level three beyond the window within 2 cycles of the alarm | reference fault (REF stopped or bursting) | the same |
| the level three beyond the window later in the watch | slip of a lasting frequency error | seq relocks as for a loss of LOCK, no REF_FAULT |
| neither by the end of the watch | reference fault (an isolated edge added or lost) | FORCE at VM, REF_FAULT, seq in FAULT |

The first row stays active after a slip, so REF stopping later still forces VCP. Both verdicts hold
until LOCK is low again in the CLK_DIV domain, which clears the monitor. FORCE waits for the verdict
of an isolated edge because a forced VCP would move the oscillator and slip the phase itself. After
an isolated edge the loop runs on, or slips back by one cycle, with the output already low, so the
alarm has done what is urgent.

A lasting error e moves the level one step every (1 + e) / (2 abs(e)) division cycles, and from the
alarm to three beyond the window it takes two steps, one REF period of phase. The verdict is a slip
when that takes 3 to 511 cycles, so for about 0.2 % <= abs(e) <= 50 %; the modulator's swing
spreads the lower edge from 0.16 to 0.2 %, since the alarm may come on a smaller excursion than
the one that reaches the third step. A smaller error is reported as a reference fault at the end of
the watch, and a larger one at once. Each of these ends in the same relock with OE low, and only
STATUS differs.

| event | OE low | verdict | in STATUS and seq |
|---|---|---|---|
| REF stopped | about 6 division cycles after the last edge (54..58 ns in the lockdet bench) | the cycle after the alarm, FORCE at once | 3 CLK_REF cycles after REF returns |
| edge added or lost, runt | about 5 division cycles after the last odd edge (41..51 ns in the lockdet bench at mean phases of 0.2 and 5.0 ns with the modulator's swing) | 514 cycles (5.14 us) | 5.2 us |
| lasting error in the slip range | at the first step out of the window | one REF period of phase later | LOCK falls 4 CLK_REF cycles later (about 5 us at 0.3 %, 1.7 us at 1 %, in the rtl bench) |
| lasting error under 0.16 % | at the first step out of the window | 511 cycles after the alarm | REF_FAULT 517 cycles after the alarm |

Division cycles average exactly a REF period in lock, so the watch is 5.12 us. A slip verdict
reaches seq through two flops, and seq then treats it as a loss of lock, so LOCK falls with
acquisition cleared. The running difference's own loss rule (a move of 4) would come at about
4 / abs(e) cycles (13 us at 0.3 %). It stays behind the monitor as a second rule, and it is what a
lasting error meets on lockdet alone, where nothing acts on the slip.

For the 9 division cycles of its centring (about 120 ns after LOCK reaches CLK_DIV) the monitor
does not judge the level, and only the stopped and burst rules act. A REF duty cycle away from 50 %
moves REF's fall inside the window. The window then still spans a whole period plus the longer half
period, but the centring needs the lock point inside the centre's half period, so the duty must
stay within about 40..60 %.

## ramp (CLK_DIV)

ramp copies word, rate, mode and jump when the synchronised request toggle changes. A jump loads the
word at once. Otherwise two cycles find the direction and the distance, and the word then moves
toward the target by RATE each CLK_DIV cycle until less than RATE is left, when it takes the target
itself. The word and the distance are kept as 8 high and 16 low bits with the carry between them
registered, and each add is a prefix adder on registered operands; whether the next cycle takes a
whole step is registered a cycle ahead. The word handed to mash111 is registered after them. The acknowledge toggle answers when the word equals the target, not when it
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
| lint | tests/test_rtl_lint.py: `verilator --lint-only -Wall`, `iverilog -g2012 -Wall`, yosys `read_slang` (the flow's front end) and `synth -top poise_logic`, yosys's own `read_verilog -sv` | no warning, and both yosys front ends read the sources (T11) |
| crossings | tests/test_rtl_lint.py: the netlist from `read_slang`, flattened, walked back from PRDATA | no CLK_DIV flop reaches PRDATA except through two CLK_REF flops in a row (T10); a planted one-flop read and a direct read are caught |
| reset | tests/test_rtl_reset.py with tests/rtl_reset_tb.sv | no X or Z on any output from RST_N's release (inputs unknown before it), through register reads (checked against the reset values above), the first calibration points and VHI/VLO pulses, with CLK_DIV running and with it dead; the same bench fails on a copy with one flop unreset |
| behaviour | the rtl bench (cocotb against the model, the plant with the pump's bleed) | the cases of R2, R7, R9..R12, T5, T8, Q3, Q5 and the second review's cases 2..5 |
| layout | the flow bench: the stock OpenROAD flow, the layout timed at the slow and fast corners, the kit's DRC deck, the rtl bench's cold start on the routed netlist | setup, hold, slew, capacitance and fanout, DRC markers, and the routed netlist's reset and lock |

The source list for every tool is rtl/poise_logic.f.

## Timing

The logic is placed and routed by the kit's stock OpenROAD flow (flow/run.sh, `make flow`) with
CLK_REF at 10 ns and CLK_DIV at 4.0 ns, the crossings bounded to one CLK_DIV cycle, and a 5 %
derate; the flow bench (benches/flow.py) times the routed layout at the slow and fast corners one
at a time (design notes, Flow). Every CLK_REF path meets (+0.46 ns at the slow corner), hold
meets at the fast corner (+0.10 ns), and CLK_DIV misses by 0.18 ns in mash111's first accumulator
(acc1[7] -> acc1[19]), whose 21-bit sum abc maps 17 gates deep.

`tools/logic_sta.sh OUT` is the earlier check by hand: it synthesises each module apart through
the flow's adder map and abc script onto the kit's slow Liberty and runs OpenSTA without
placement, wires, clock and reset trees or buffering. It gave CLK_DIV +0.50 ns and CLK_REF
-3.04 ns (cal's phase flop driving the calibration table's 601 write enables, which the flow
buffers). Flattened before abc (`FLAT=1`) CLK_DIV misses by 2.75 ns, since abc then maps its
adders as ripple chains, so the flow keeps every module through abc (SYNTH_HIERARCHICAL).
