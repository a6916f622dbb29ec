# POISE-TILE design notes

Design failures met while building, each with its cause and fix, and the record of closing the
loop one block at a time. Each figure names the run that made it.

Runs named by commits 1c61b4d, 321f7bf, 4be97a6, 7958d2f, 9ce93e8, ad6ae99 and 17bd22f (the drawn
ring and the flow), and 4b0e0da, 949f256 and 99443aa (the pump's noise attempts), name commits
that are not in this repository's history. The drawn ring and the flow reached it as commit
43c2f82, and the pump's attempts were not merged. Those runs were not repeated on this history's
commits except where a later run is named.

## Closing the loop

Behavioural blocks first (benches/ideal_blocks.sp: XSPICE detector with a 200 ps reset, a
tanh-switched pump, a d_osc oscillator; benches/loop_cosim.sv: an ideal divider beside the
modulator's RTL under d_cosim), the transistor filter spice/lf.sp, tt:

| run | blocks in transistors | word | result |
|---|---|---|---|
| `benches/loop.py --word 8 --integer --tstop 4e-6 --vinit 0.55` | filter | 8 (integer) | locked, 800.000 MHz, 0.61 ppm over the last 2 us |
| `benches/loop.py --word 8.7 --tstop 6e-6` | filter | 8.7 (modulator on) | locked, 869.989 MHz, 12.8 ppm over the last 2 us (the modulator's own wander in a 2 us mean) |
| `benches/loop.py --word 8.7 --tstop 4e-6 --pfd tr` | filter, detector | 8.7 | locked, 869.996 MHz, -4.5 ppm over the last 2 us; 239 k points at 2.5 ms a point (the detector's edges set the step) |
| `benches/loop.py --word 8.7 --tstop 3e-6 --div tr` | filter, divider (MMD, P register, retiming flop) | 8.7 | locked, 869.993 MHz, 8.1 ppm over the last 2 us; 191 k points at 13.9 ms a point; 487 shim time reversals, largest 10.2 ps |
| `benches/loop.py --word 8.7 --tstop 3e-6 --vco tr` (band 5, ICP 18 from the measured table) | filter, bias, V-to-I, ring | 8.7 | acquiring, not settled in 3 us: 869.633 MHz, 421 ppm over 1..3 us; the band's VM sits 4.3 % above the target (907 MHz), and the edge model shows such a start needs about 4 us to settle below 50 ppm in a 2 us mean; 162 k points at 7.2 ms a point |
| whole loop, 60 ns (`--tstop 60e-9`, max step 20 ps and 50 ps) | every block | 8.7 | cost only: 3624 points at 44 ms a point (20 ps), 2778 at 54 ms (50 ps): about 2.6 s of CPU a nanosecond, 836 PSP devices |
| `benches/loop.py --word 8.2 --tstop 3e-6 --pfd tr --cp tr --vco tr --div tr --band 4 --icp 19` | every block (the pump as committed but for two park switches sized later) | 8.2, from VM | locked at 820.0 MHz from 1.5 us, after a cycle slip near 1.1 us (doc/plots/lock_tt.png); last 2 us 2575 ppm (slip inside), last 1 us 54.7 ppm; 185.6 k points at 47 ms a point, 2 h 25 min; 514 shim reversals, largest 7.9 ps |

The whole transistor loop costs about 2.6 s of CPU for each nanosecond (836 devices at 44..54 ms a
time point, the machine shared with other runs); the design review's R13 planned 370 devices at
2.5..5 ms a point. A lock from VM with a settled 2 us mean needs about 3 us, 2.2 hours a corner,
so CI's loop bench runs a 0.3 us acquisition and a 0.6 us power run, and the lock rows stay
pending with the figure of the longest run made by hand. The lever is the device count: the pump
(208 devices with its buffer and comparators) and the divider (310) are four fifths of it.

## The lock in two runs

The whole transistor loop costs about 2.6 s of CPU a nanosecond, so the lock rows take the
specification's two runs. The settling run (signoff bench `loop`, benches/loop.py) keeps the
detector, pump, filter, bias and v2i as transistors. The ring is replaced by its own tuning input
(the reference diode, floor mirror and decoupling devices, taken from the ring's netlist by node)
and an XSPICE d_osc whose frequency is a table against the tuning current, measured on the
transistor bias, v2i and ring of the chosen band at seven VCTRL points from VL - 0.1 V to
VH + 0.1 V. A 0 V source and a CCVS inside the behavioural oscillator hand the current to the
d_osc. The divider is the bench's counter (benches/loop_cosim.sv) beside the modulator's RTL in the
same Icarus build, delayed by the transistor divider's measured latency from the cycle's first VCO
edge to CLK_DIV (one VCO period plus the retime flop's clock-to-output, 1.36..1.48 ns), less the
dac bridge and the kit-inverter clock driver that carry CLK_DIV to the detector. REF reaches the
detector through the same driver.

The run starts from an operating point with `.ic` on the filter's nodes at the VCTRL where the
fitted table gives the word's frequency (no uic), so bias, v2i servos and the pump's replica start
settled. After RST_N is released the modulator hands P = 15 for three division cycles while its
Nint pipeline fills; REF pairs with those edges in phase, so the pump stays idle, and then runs
every 10 ns from 1 ns before the loop's first edge. The lock figure is the mean VCO frequency over
2 us after 1.5 us of settling, counted from CLK_DIV's edges and the P of each cycle. The word then
steps by +1 % and the run goes on for 1.0 us. The edge model (model/edge.py) runs on the same
configuration (the corner's filter, the pump's current at the code, the divider's latency, the
fitted f(VCTRL)) and on the run's own modulator sequence, and its phase errors and 10-cycle
frequencies are compared with the run's (phase_step_err_pct, freq_step_err_pct).

The ten-cycle runs on transistors alone and the power run are benches/loop_tr.py (signoff benches
`loop_tr` and `power`). They run the analog top with the modulator's RTL from an operating point
with the filter at the word's VCTRL and one ring node preset. Their measured band's table sits up
to 0.36 % off the whole deck (ss_hot), so VCTRL is corrected on the deck itself: the VCO is timed
before the first CLK_DIV edge of a run with REF held low, and VCTRL moved by the local gain until
the start is within 500 ppm. REF's first edge is then placed 1 ns before or after that CLK_DIV
edge. Each run checks ten division cycles against the P the logic handed, and the pair's VCTRL
changes give the sign. Things that run needed:
- The reset's P = 15 fills the modulator's Nint pipeline for two edges, which would add about
  54 ns of 15-period cycles to each run. Three logic clocks right after the release (through an
  XOR with CLK_DIV, which the placement run checks is still) flush it.
- The operating point leaves the detector's FB flop set (DN on) and would pump down until REF
  came; `.ic` on the detector's latch nodes starts both flops cleared, as after a reset.
- At ff_cold the power deck's operating point failed (gmin and source stepping) and hung; a
  1 Tohm shunt on every node (`rshunt`) gives the dynamic logic's floating nodes a DC path.
- The ring's periods alternate by about 7 ps (1215 / 1222 ps at tt), since the divider's first
  cell loads it on every other edge: frequencies are taken over an even count of periods.
- Cost: 30..40 ms a point at a 20 ps step, about 0.28 us of transistor time a corner in six runs,
  12..21 minutes a corner depending on the host's load.

Failures met on the way:
- The operating point of a deck with the bias block hit a singular matrix in the ladder
  (xbias.nl10) at tt. Cause: as in the bias block's own compliance bench, the DC solution needs a
  start near the running point. Fix: the same `.nodeset` on the beta multiplier's nodes.
- The first placement left the start 0.77 ns early instead of 1 ns: REF led the pre-roll's P = 15
  edges by 1 ns, so the pump charged three times before the loop started and the VCO ran ahead.
  Fix: REF pairs with the pre-roll's edges in phase; the phase step starts with the loop
  (1.007 ns at tt).
- The first whole run at tt ended with 19 shim time reversals between 20 and 35 ps among 1133
  (the loop bench's 20 ps bound), and was voided. Cause: a rejected time step leaves the Icarus
  shim up to one step ahead, and the settling run's maximum step is 100 ps. A reversal moves one
  input event (a VCO edge into the behavioural divider) late by its size, once. Fix: the settling
  run bounds reversals by its maximum step and prints their count, the largest and the number
  over 20 ps. The figures from that run's waveforms: 1.77 ppm over the lock window, phase step
  7.7 % and word step 3.5 % against the model.
- CI's first whole run: the settling run at ff_cold timed out at the bench's 45 minutes. Cause:
  beside seven other benches on 8 cores a point costs 19.4..19.6 ms against about 13 alone, so a
  corner takes 42..48 minutes. Fix: a 75-minute time-out, then fewer points (below).
- Where the points go: 0.3 us of the ff_cold settling deck (ngspice by hand, /usr/bin/time)
  took 6923 points, about 250 a reference cycle, bunched at REF's and CLK_DIV's edges through
  their drivers and at the pump's pulses; the 100 ps maximum step gives 100 of them. A half-rate
  d_osc counted on both edges gave 6988 points, so the VCO's events are not what sets the step.
  A 300 ps maximum step cut the CPU by 13 % but let shim reversals grow to 244 ps. reltol 3e-3
  (against 1e-3) cut the CPU by 24 % (5528 points) and moved no CLK_DIV edge by more than 5 ps,
  with reversals under 17 ps. The settling run now uses reltol 3e-3 at a 100 ps maximum step,
  and 1.0 us after the word step in place of 1.5 (the step's response settles in about 0.7 us).
- Cost: with those, 83.7 k points for 4.57 us at tt (`signoff sim loop --corner tt` on a host at
  load 12..16, 24.7 ms a point, 42 minutes of bench CPU; it was 123 k points and 13.5 ms a point
  alone before).
- A 150 ps maximum step with vntol 10 uV takes about a tenth of the Newton iterations off and
  moves no CLK_DIV edge by more than 1 ps against 100 ps and 1 uV (Cost of the settling run,
  "The knobs": pieces of 250 ns at tt and ff_cold); the settling run uses it since the bleed's
  round.
- With the pump's bleed the lock point moved to REF 2.5..2.7 ns ahead, and the first settling runs
  read phase_step_err 37 / 48 / 31 % against the model (tt / ss_hot / ff_cold) while lock and the
  word step agreed. Causes, found on the runs' own records: the model took the bleed as part of
  each cycle's charge at the edge, where the run draws it all through the cycle, so VCTRL's mean
  over a cycle differed by tens of mV and the model settled from another state; and its filter
  started with every capacitor at VCTRL's voltage, where the bleed had drained VCP (1 pF) and
  VCTRL by about 20 mV before the first REF edge. The lock point from the currents' ratio was
  also 0.2..0.3 ns early against the measured one. Fix: the loop bench measures the pump's charge
  curve at its code beside the settling run (benches/cp_charge.py's deck), the model takes it
  with the bleed as a steady current (the edge model's leak) and starts from the run's C1, VCP
  and VCTRL one period before the first REF edge, with its first edge put on the run's. On the
  tt run's record that gave about 9 %.

- The settled lock with every block in transistors (`make lock-full`, tt, by hand on the bleed's
  circuit before the pump's match repair): 1.20 ppm over the last 2 us at 820.001 MHz, from an
  operating point with REF 1 ns early, 3.56 us in 217 k points at 66 ms a point; the co-simulation's
  reversals stayed under 7.4 ps (618 of them).

- The settling run with the logic's trimmed code (commit 55ce34a, `signoff sim loop` at each
  corner): ICP 22 / 30 / 23 against the DC formula's 19 / 22 / 19, lock 1.71 / 0.70 / 2.71 ppm,
  but the phase-step agreement 16.5 / 21.5 / 17.5 % (ss_hot over 20). The same tree with the DC
  formula's code at ss_hot read 17.0 %, and with the last round's pump and the trimmed code
  20.9 %, so the code, not the pump, moved it. The trimmed code puts fc near its 1.9 MHz target,
  where the v2i's lag, which the edge model leaves out (it takes the oscillator's static table),
  weighs more. The settling run keeps the DC formula's code; the ten-cycle runs, whose rows do not
  use the model, take the trim. The model's fix is the v2i's fitted transfer in the edge model.

- On the repaired pump's own branch, before the merges, the settling run at tt stopped at 4.032 us
  with "timestep too small", 0.47 us after the word step (its lock window had read 0.196 ppm).
  The cause was not found. On the merged tree the settling run ended at every corner, in the
  clean-clone CI of commit cfbe973 and by hand at tt, ss_hot and ff_cold (commit 55ce34a), so it
  is not listed; it is the first thing to look at if the stop comes back.

## The model and the loop benches

The equations each model module implements and the runs each loop bench makes; the modules
themselves carry a one-line summary.

### The loop bench (benches/loop.py)

`--bench loop` is the settling run at the corner: detector, pump, filter, bias and v2i as
transistors, the ring and divider behavioural and fitted at the corner, the modulator's RTL under
ngspice's d_cosim (Icarus), then the word step and the edge model on the same sequence. Its
set-up (band, pump code, the ring's fit and input, the divider's delay) comes from
benches/corner.py, the corner's measured set-up that blocks, noise and ref_spur use too. Without
`--bench` it runs one loop with each of detector, pump, oscillator and divider ideal
(benches/ideal_blocks.sp, benches/loop_cosim.sv) or in transistors, for bring-up by hand:
`.venv/bin/python benches/loop.py --corner tt --word 8.7 --pfd tr`.

### The ten-cycle and power runs (benches/loop_tr.py)

Both run the whole transistor loop (spice/poise_analog.sp, with the modulator's RTL under
d_cosim) for a few reference cycles, started in lock from an operating point. Each run starts
with the filter held at the word's control voltage by `.ic` (no uic, so bias, servos and the
pump's replica come up settled), one ring node preset and REF low. A short run of the same deck
finds the first CLK_DIV edge and the oscillator's frequency before it; the control voltage is
corrected until that frequency is the word's, and REF's first edge is then put against that
CLK_DIV edge at the lock point that the pump's bleed sets (REF 0.25 Tref ahead). loop_tr runs ten
reference cycles twice on a fractional channel, REF 1 ns early and 1 ns late against the lock
point; power runs 0.2 us at 1000 MHz on an integer channel from the lock point; lock-full (by
hand, hours) runs the settling run's 1.5 us and 2 us window with REF 1 ns early.

### Linear model (model/linear.py)

```
Phases are in radians at the detector, frequencies in Hz, times in seconds.

    Filter (VCP -> R3 -> VCTRL):   R1 in series with C1, C2 from VCP to VSS, R3 from VCP to
                                   VCTRL, C3 from VCTRL to VSS.  Z(s) = VCTRL / Icp.

        Z(s) = (1 + s R1 C1) / ( s Ct (1 + s b1 + s^2 b2) )
        Ct = C1 + C2 + C3
        b1 = ( R1 C1 (C2 + C3) + R3 C3 (C1 + C2) ) / Ct
        b2 = R1 C1 C2 R3 C3 / Ct

    Open loop:   G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / (N s) * V(s) * exp(-s Td)
                      = Icp Kvco Z(s) V(s) / (N s) * exp(-s Td)      (Kvco in Hz/V)
                 Td = Ts + Tlat, Ts = Tref / 2 (sampling), Tlat = divider and retiming latency.
                 V(s) = prod(1 - s / z) / prod(1 - s / p): the v2i's measured transfer ITUNE / VCTRL
                 fitted, unity at DC (1 without a fit).
                 The gain is signed: Icp, Kvco and N must be positive, or the loop is not one.

    fc: |G(j 2 pi fc)| = 1 (root search on log|G|, which falls monotonically);
    pm = 180 deg + angle G(j 2 pi fc), the angle summed factor by factor (never wrapped).

    Closed loop:
      divider phase at the detector for a reference phase step, and VCO frequency for a
      word step (entering at the divider):             H(s)  = G / (1 + G)
      VCO frequency for a reference frequency step:    Hr(s) = Gf / (1 + G),  Gf = G exp(+s Tlat)
    Time responses use a Pade (n, n) form of each delay and the residues of the closed-loop poles.

    The edge model (edge.py) is the sampled loop. Its response at the detector's edges is that of
    H with Ts = 0 (the sampled loop gain is sum_k G(s + j k 2 pi Fref), whose k = 0 term has no
    sampling delay) with the input referred half a reference period earlier: a step sampled at its
    first edge acts as a continuous step Tref / 2 before it. Ts = Tref / 2 in the phase margin is
    the plan's conservative reading; tests/test_model.py shows the difference.
```

### Modulator (model/mash.py)

```
One call of the clock edge n (CLK_DIV rising) takes the word sampled there (nint[n],
frac[n], en[n], rst[n]) and gives the P the register holds after the edge:

    x[n]  = F[n] + d[n] - d[n-1]                       dither shaped by V(z) = 1 - z^-1
    M c1  = x - (1 - z^-1) e1                          s1 = e1[n-1] + x[n], 21 bits
    M c2  = z^-1 e1 - (1 - z^-1) e2                    s2 = e2[n-1] + e1[n-1]
    M c3  = z^-1 e2 - (1 - z^-1) e3                    s3 = e3[n-1] + e2[n-1]
    y     = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3
          = z^-2 x / M - (1 - z^-1)^3 e3 / M           y in [-3, +4]
    P[n]  = Nint[n - L] + y[n]  (mod 16),  L = 2

d is the top bit of a 23-bit Fibonacci LFSR (x^23 + x^18 + 1, seed SEED), which leaves the
all-zero state at the next edge. Reset (rst true at an edge) and integer mode (en false)
restart from the cleared state with d[n-1] = 0 and the LFSR at its seed; reset sets P and
the Nint delay line to 15.

The final residue e3 is what the reference paper's Theorem 2 speaks of: with
H(z) = z^-2 (1 - z^-1)^-2 it is white and uniform, mean (M-1)/2, variance (M^2-1)/12.
The MASH 1-1 with the same dither has H(z) = z^-1 (1 - z^-1)^-1 and keeps spikes.
```

### Noise by source (model/noise.py)

```
Every density here is one-sided: S_phi in rad^2/Hz of VCO phase, L = S_phi / 2 in dBc/Hz.

    ring (ISF):   dphi/dt = h(w0 t) i(t),  h in rad/C from charge kicks on a stage node
                  white part of a stage device:    S = <h^2 S_w>
                  flicker part (slow, coherent):   S = <h sqrt(S_f)>^2
                  summed over the stage's devices and the three stages; a device common to the
                  stages (the tuning mirror) reaches all three, a third of a period apart:
                  white <(sum_k h_k sqrt(S_k))^2>, flicker (3 <h sqrt(S_f)>)^2
                  S_phi = S_dphi/dt / (2 pi f)^2
    v2i:          S_phi = S_itune (Kvco / g_v2i)^2 / f^2        (g_v2i = dITUNE / dVCTRL)
    filter R:     S_phi = S_vctrl |V(j 2 pi f)|^2 Kvco^2 / f^2   (V the v2i's fitted transfer, if given)
    pump:         S_phi = N^2 (2 pi / Icp)^2 (S_w d + S_f d^2),  d the pump's on-time per cycle
    MASH 1-1-1:   S_phi = (2 pi)^2 / (6 Fref) (2 sin(pi f / Fref))^4    (the residue e3 / 2^20
                  white, variance 1/12, shaped by (1 - z^-1)^3 and summed once by the divider)
    folding:      q[n] = (Iup - Idn) / 2 |theta[n]| on the modulator's phase error theta:
                  S_i = Fref^2 S_q, referred as the pump's own noise
    loop:         ring, v2i and R by |1 / (1 + G)|^2; pump, MASH and folding by |G / (1 + G)|^2
    jitter:       sigma_t = sqrt(int S_phi df) / (2 pi f0), 10 kHz..50 MHz
    sweep:        jitter_frac is the worst fractional channel of the blocks bench's sweep; a channel
                  other than the measured one takes S_phi,ring (f0 / f0m)^2, g_v2i Kvco / Kvco_m
                  and S_i,pump (code / code_m)^2 (the pump's noise sits mostly on shared gates)
```

### Edge-by-edge model (model/edge.py)

```
Events, in time order:
    reference edge k  at  t_ref[k] = (k + 1) Tref + ref_offset[k]          -> UP
    divider edge n    at  t_vco(theta = Theta[n]) + Tlat                   -> DN
                          Theta[n] = P[0] + ... + P[n]  (VCO cycles; P given, e.g. the MASH's sequence)
    reset             at  (later of the two edges) + t_rst                  -> UP = DN = 0

Pump:   i = Iup UP - Idn DN - I_leak,  Iup = Icp (1 + m / 2),  Idn = Icp (1 - m / 2).
        With a measured curve Q(dt) (charge per cycle against dt = t_DN - t_UP), the charge the
        ideal pulses did not deliver, Q(dt) - Q_ideal, flows in the reset window (or as an impulse
        when t_rst = 0), so that each cycle delivers exactly Q(dt).

Filter: x = (v1, vcp, vctrl) on (C1, C2, C3);  dx/dt = A x + B i,  B = (0, 1 / C2, 0)
        C1 dv1/dt   = (vcp - v1) / R1
        C2 dvcp/dt  = i - (vcp - v1) / R1 - (vcp - vctrl) / R3
        C3 dvctrl/dt = (vcp - vctrl) / R3
        A = V diag(lam) V^-1 once (a symmetric eigenproblem); in the modes z = V^-1 x each
        interval of constant i is exact:
            z(h)        = exp(lam h) z + phi1(lam, h) beta i,               beta = V^-1 B
            int_0^h z   = phi1(lam, h) z + phi2(lam, h) beta i
            phi1 = (exp(lam h) - 1) / lam,   phi2 = (exp(lam h) - 1 - lam h) / lam^2
VCO:    f = f0 + Kvco (vctrl - V0)  (exact phase integral), or f = interp(vctrl, table) by
        Gauss-Legendre quadrature of the exact vctrl(t).
```

### The logic's algorithms (model/control.py)

The module computes the calibration, band choice, pump trim and word ramp bit for bit as the RTL
does (doc/logic.md, sections "cal", "trim", "seq" and "ramp"). Words are the 24-bit
W = Nint 2^20 + F. Counts are CLK_DIV cycles at modulus 15: over 1024 reference cycles in the
table, over 8192 in the segment recount.

## Blocks

The operation of the blocks whose netlists carry only a title line. Each device's reason for its
size stays beside it in the netlist.

### Wire loads

Every schematic carries estimated wire loads until it is drawn: a capacitor to VSS on each
internal and joining net, named CW and the net, with the assumed length beside it. We take
0.2 fF/um for a minimum-width metal wire over substrate, fringe included. Lengths are estimates
from the device count of each cell: 2 to 3 um for a node inside one gate or flop stage, 4 to 8 um
for a node that crosses a cell (A, AN and B in tspc23, the register outputs in mmd_ext), 15 to
20 um for a net shared by a whole cell (the load clocks LDB and LDI, the pfd's RST and RSTB).
Joining nets at the levels above:

| net | from, to | length | load |
|---|---|---|---|
| CK1, MOD1, CK2U, CK2, MOD2, MODIN1, PE1 | between the MMD's cells | 10 um | 2 fF |
| MOD0, PE0, PE2 | cell 0 or cell 2 to mmd_ext | 15 um | 3 fF |
| OUT (MMD_OUT) | mmd_ext to retime | 10 um | 2 fF |
| P3..P0 | the logic's P register to mmd_ext | 50 um | 10 fF each |
| VCO | ring to MMD, retime and outbuf | 40 um | 8 fF |
| CLK_DIV | retime to pfd and the logic's clock root | 30 um | 6 fF |
| UP, UPB, DN, DNB | pfd to cp | 20 um | 4 fF each |
| VCP | cp to lf | 40 um | 8 fF |
| VCTRL | lf to v2i | 40 um | 8 fF |
| ITUNE | v2i to ring | 20 um | 4 fF |
| IB_V2I, IB_UGB, IB_RING, IREF_CP, VL, VM, VH | bias to the blocks | 60 um | 12 fF each |

The MMD's nets and P sit in spice/mmd.sp, so every deck with the divider has them; the rest sit
in spice/poise_analog.sp. A deck that joins blocks without the analog top adds the same
capacitors itself (the divider and vco benches do). A drawn block loses its CW capacitors for its
extraction.

### pfd

Each side is a resettable rising-edge flop with D = 1, made of NAND latches:

| node | function | role |
|---|---|---|
| A | nand(CK, AB), AB = nand(A, RSTB) | armed while CK is low, cleared by reset |
| S | nand3(CK, A, RSTB) | low on the first CK rise after arming |
| Q | nand(S, QB), QB = nand(Q, RSTB) | high from that rise until reset |
| QR | nand(S, QB) | a copy of Q for the reset nand alone |

QR keeps the reset nand's Miller charge off Q, which otherwise slowed the later side's set by
up to 9 ps and bent the gain near zero offset. The reset is RST0 = nand(QRU, QRD), then an rppd
into a MOS gate capacitor, an inverter (RST, active high) and a second inverter (RSTB) for the
latches. The pulse gate N = nor(QB, RST) rises one gate after QB falls and falls one gate after
RST rises, so the UP/DN overlap that the pump sees is the RC and its sensing inverter, with the
set path's gates taken off the reset path's. A gate's delay spreads about 1.8:1 from ff_cold to
ss_hot and the RC far less (rppd +-10 %, gate oxide against the gates' speed), so the overlap
stays in 150..300 ps at every corner. The outputs are X = inv(N), UP = inv(X) and UPB = X
through an always-on transmission gate that matches the inverter's delay; a weak cross-coupled
pair pulls the two crossings together at mid-rail. Each output drives a pump switch pair
(about 10 fF) and 20 um of wire.

### Divider (tspc23, mmd_ext, mmd)

The MMD is three tspc23 cells in a Vaucher chain and mmd_ext (P load register and range
extension). Its modulus is max(4, P): 8 + 4 p2 + 2 p1 + p0 for P >= 8, and with cell 2 stopped
4 + 2 p1 + p0 for P = 4..7; P = 0..3 divides by 4. Nets: CK1 and CK2U are cell clocks, CK2 is
CK2U gated by mmd_ext, MOD0..MOD2 are the mod signals down the chain, MODIN1 is cell 1's mod
input (MOD2, or forced high for moduli 4..7); cell 2's CKOUT is unused.

A tspc23 cell holds three true-single-phase flops, all on the rising edge of CKIN:

| flop | next state | role |
|---|---|---|
| A | NOR(A, B) | output-cycle counter, high in the cycle's first period; CKOUT = A |
| B | A & MODIN & P | swallow: one extra CKIN period when MODIN and P are high |
| M | MODIN & (B \| A & !P) | high in the last CKIN period of the cycle in which MODIN is high; MODOUT = M |

The states (A, B) run 10, then 01 when swallowing, then 00, then 10, so the cell divides by 2,
or by 3 once in each MODIN window when P is high, and the windows nest down the chain. MODOUT is
the M flop's own node, unbuffered, because the MODIN loop of cell 0 (VCO edge, A, CKOUT, cell 1,
its MODOUT, cell 0's MODIN gates) must close in one VCO period. Every flop keeps the true
polarity on its dynamic output node, and A, B and M are never high on two consecutive edges, so
the TSPC output stage's glitch (a high output node sampled high again) never reaches CKOUT or
MODOUT. A weak keeper on each output node makes the cell static while CKIN rests low, because
mmd_ext stops cell 2's clock for moduli 4..7 and the cell must hold its state.

mmd_ext loads P into four static master-slave flops on the rising edge of MOD0 (cell 0's
MODOUT), which rises just after the VCO edge that starts each division cycle, so every cell reads
one P a cycle. With R the register and E = R3 | R2, the decode is PE2 = R2, PE1 = R1 & E,
PE0 = R0 & E (P = 0..3 loads as 4), MODIN1 = MOD2 | !R3 (cell 1 is the last cell for moduli
4..7) and CK2 = CK2U & R3. CK2's gate changes only while CK2U is low, since R3 moves one VCO
period before CK2U rises. OUT is MOD0 through two inverters, so that OUT changes at least
100 ps after the VCO edge at every corner and is sampled by the retime flop on the next one.

Timing of the divider (T the VCO period):

- Division cycle k starts at the VCO rising edge S_k on which MOD0 rises. The register loads on
  that edge and the cycle lasts max(4, P) periods: S_(k+1) = S_k + max(4, P) T.
- The retime flop (CK = VCO, D = OUT, Q = CLK_DIV) samples OUT on the next VCO rising edge, so
  CLK_DIV's rising edge k is S_k + T + t_cq, and CLK_DIV is high for one period.
- A P that changes after CLK_DIV edge k and is stable from T + 0.15 ns before edge k+1 is loaded
  at S_(k+1) and sets the interval from CLK_DIV edge k+1 to edge k+2. So the logic's P[n], made
  on CLK_DIV edge n, sets interval n+1 to n+2.
- P stable T + 0.15 ns ahead is 0.86 ns at 1.4 GHz and 1.15 ns at 1.0 GHz; the logic gives
  1.75 ns. At 700 MHz it is 1.6 ns, and the modulus-4 cycle is then 5.7 ns long, so a P valid
  2.25 ns after CLK_DIV (the logic's budget at 4 ns) still leaves 3.4 ns.

### retime

A TSPC flop on the VCO's rising edge with the true polarity on its dynamic output node. D is
high for one VCO period in each division cycle, so that node is never sampled high twice and the
TSPC output glitch (a false CLK_DIV edge) cannot occur. D changes at least 100 ps after a VCO
rising edge and is sampled on the next one: setup = T - t_OUT, hold = t_OUT. Q is buffered by
two inverters for a rail-to-rail, ~40 ps rising edge into the pfd and the logic's clock tree
(about 30 fF).

### outbuf

OUT = G AND EN, where G is IN delayed by two inverters and EN is OE sampled on IN's falling edge
by a negative-edge master-slave flop. EN therefore changes only just after G has gone low, half a
period away from G's next rise: OE rising starts the output with a whole high pulse, OE falling
ends it after the high pulse in progress (OUT is low again within one VCO period), and no OE
instant can cut or start a pulse part-way. As a backstop, OE held low for longer than
3.3..7.5 ns (ff_cold..ss_hot; RST = NOR(OEI, OED), OED a copy of OE slowed on its fall) resets
the flop asynchronously, so OUT is held low even if IN has stopped high. With IN running
(>= 400 MHz at ff_cold) the flop has cleared on an IN fall before then, so the reset never cuts
a pulse. Every stage in the clock path has its Wp/Wn set for equal rise and fall delays into its
own load, and the NAND's pull-up nulls the rest.

| node | meaning |
|---|---|
| A | IN inverted |
| G | gate clock, IN phase |
| CK, CKB | flop clocks, CK in IN phase |
| OEB, OEI | OE squared up |
| OED | OE delayed on its falling edge |
| RST, RSTB | backstop reset |
| M1, M2, S1, EN | master, slave, flop output |
| X1..X3 | output chain |

### Loop filter (lf)

VCP (the pump's output) feeds R1 in series with C1 (the zero) in parallel with C2 (the first
pole), then R3 into VCTRL with C3 (the third pole). The values follow the architecture's loop
plan (fc 1.9 MHz, zero at fc/5, C1/C2 about 40):

| part | value | sets |
|---|---|---|
| R1, C1 | 11.0 k, 40 pF | zero at 362 kHz, about fc/5 |
| C2 | 1.0 pF | pole at about 14.8 MHz |
| R3, C3 | 50 k, 75 fF | pole at 42 MHz |

C3 = C2/13 keeps the pump's load near C1 + C2. The plan's 8 fc pole left 53 deg of margin at
ss_hot once the pump's 0.2 pF at VCP and the v2i's lag were counted (blocks bench). The kit's
devices measured at tt by a DC and AC probe: rppd 264 ohm a square with heads, cap_cmim
1.52 fF/um^2; the corners move R by +12 / -10 % and C by +10 / -10 % (ss_hot / ff_cold). R1's
rppd is 1 um wide, the unit of the bias block's R_ref, so that Icp R1 tracks over corners. The
wire loads on VCP and VCTRL (8 fF each at the top) add about 10 % to C3.

### Analog top (poise_analog)

REF, pfd, cp, lf (VCTRL), v2i, ring (VCO), then outbuf (CLK_OUT), and VCO through the MMD (P)
and retime to CLK_DIV back into the pfd. The logic (modulator, sequencer, registers) sits outside
and drives BAND, ICP, FORCE, FSEL, OE and P; it reads CLK_DIV, VHI and VLO. VCTRL is a port for
observation only, a test pad's worth of load at most.

## Drawn ring

The ring is drawn by layout/ring.py (`make layout` writes build/ring.gds) in twelve rows of
SG13_dev PCells, NMOS in the lower half and PMOS in the upper half under one NWell. A device of
m = k is one PCell of k fingers of the schematic's finger width. Odd diffusion columns are the
drain and even ones the source; a poly bar beyond the active joins the fingers' gates and takes
one contact. Each column leaves as a Metal1 stub to its net's Metal2 track in the channel above or
below its row, one track for each net, and Metal3 trunks join a net's tracks across channels.
Taps (ptap1, and ntap1 1 um wide) sit at each row's ends and at most 30 um apart.

| rows, bottom to top | devices |
|---|---|
| nbias | XCDN, XMND, XMNP, XMNF, XMNF2, the band inverters' NMOS |
| nswitch | the NMOS quarter and fine switches |
| nleg3, nleg2, nleg1 | each stage's twelve NMOS legs |
| ncore | switching NMOS, first and output buffers, XIENN, XPK1N, XPK3N |
| (over ncore, Metal5 to TopMetal1) | the stage-node capacitors XCN1, XCN2, XCN3 |
| (middle channel) | N1, N2, N3, B1..B4, VCO, EN, ENB |
| pcore | switching PMOS, first and output buffers, XIENP, XPK2P |
| pleg1, pleg2, pleg3 | each stage's twelve PMOS legs |
| pswitch | the PMOS quarter and fine switches |
| pbias | XCDP, XMPD, XMPF2, XMPF, XPKFP, XPKBP, the band inverters' PMOS |

The three stages are identical by construction. Each leg row is made by one function, and a leg's
gate goes by a via stack straight to the Metal3 trunk of its gate node (VBP, VPQ1, ... on the PMOS
side, ITUNE, VNQ1, ... on the NMOS side), which passes the three stage rows at the same x. The
switching devices and first buffers of all three stages sit in the two core rows, PMOS over NMOS in
the same columns, so each stage node's drains and the next stage's gates meet on one Metal2
track in the middle channel with no Metal3 at all. The three stage-node tracks run the whole core,
so they are equal in length, and they keep 0.6 um more space to their neighbours: with the
standard pitch N2, between N1 and N3, took 25.1 fF against 21.6 fF on N3.

Each stage node has its own MIM capacitor to VSS (XCN1..3, cap_cmim of 7.95 x 7.95 um, 96.1 fF with
its edge), which takes the place of the wire load that the schematic carried before the ring was
drawn. A MIM is linear over the rail-to-rail swing, as the wire was, where a MOS capacitor would
not be. The MIM lies between Metal5 and TopMetal1, so the three sit over the NMOS core row just
below the middle channel, side by side and 9.6 um apart, and leave the wiring below them as it was.
Each is joined to its own node's track by a stack from Via2 to TopVia1 in line with the MIM's
centre and a TopMetal1 strap 1.64 um wide into its top plate. Every MIM sits at the same offset
below its own node's track, so the three nodes carry the same metal. The Metal5 bottom plates are
VSS, reached by Via4 from a Metal4 strap on the core's two VSS trunks, and they shield the top
plates from the wiring below. The schematic names the top plate first (XCN1 N1 VSS), as LVS needs.

The capacitors fit inside the outline, so the cell is still 137.32 x 141.45 um (19424 um2,
ring.area_um2). It carries 1248 fF of wiring in all (ring.wiring_fF), the MIMs themselves not
counted. By node, as every wiring capacitor on the net in build/extracted/ring.spice
(`signoff extract signoff/ring.toml ring` on commit 85735d7, capacitance only):

| node | stage 1 | stage 2 | stage 3 |
|---|---|---|---|
| output N1, N2, N3 (beside XCN's 96.1 fF) | 23.78 fF | 23.88 fF | 22.62 fF |
| PMOS source SP1, SP2, SP3 | 46.0 fF | 52.4 fF | 48.0 fF |
| NMOS source SN1, SN2, SN3 | 38.0 fF | 37.4 fF | 38.3 fF |

The stack and strap add 2.7..3.2 fF to each stage node (20.85, 20.71 and 19.91 fF without them),
so the three nodes' totals stay within 1.1 %. SP2 carries the park device XPK2P, which the other
two stages do not have. ITUNE and VBP carry 150 and 167 fF beside their 2.4 pF decaps.

`signoff run signoff/ring.toml` (`make ring`) on commit 85735d7 passes DRC (the kit's KLayout
decks with the MIM rules, no density rules), LVS (163 devices and 10 ports), extraction and the
row ring_f_1000 at all three corners (990.3 / 836.4 / 1180.3 MHz at tt / ss_hot / ff_cold), and catches the planted fault ring_layout_slip (a missing
Via1 in one PMOS BAND0 leg's gate stack) by LVS; it ends SIGNOFF PASS. The layout plot
doc/plots/ring_layout.png is drawn by `make ring-plot` (layout/plot_ring.py) from that layout.

### The drawn ring's frequency

The ring alone (benches/ring_alone.sp, band 8, VCO into 28 fF) runs on ideal currents: ITUNE
431 uA and IB_RING 10.0 uA. These were read at tt from the bias block, the v2i and the
wire-loaded ring in band 8 at VCTRL 0.61 V (999.7 MHz), in a deck run by hand. The same currents
are held at every corner.

| corner | wire-loaded schematic (CWIRE 64 fF) | extracted with XCN1..3 | extracted / wire-loaded | schematic with XCN1..3 | extracted without them | bare schematic |
|---|---|---|---|---|---|---|
| tt | 998.6 MHz | 987.0 MHz | 0.988 | 874.5 MHz | 2211.3 MHz | 1671.4 MHz |
| ss_hot | 895.8 MHz | 837.2 MHz | 0.935 | 757.5 MHz | 1791.3 MHz | 1429.5 MHz |
| ff_cold | 1103.4 MHz | 1176.8 MHz | 1.067 | 1005.6 MHz | 3029.1 MHz | 2028 MHz |

The wire-loaded column is `signoff sim signoff/ring.toml ring_alone --corner C --schematic` with
spice/ring.sp of commit 254cfd2 in place, and the bare column the same on commit 1c61b4d. The
extracted columns are `signoff run signoff/ring.toml` on commits 4be97a6 (with XCN1..3) and
1c61b4d (without), and the column of the schematic with XCN1..3 is `signoff sim ... --schematic`
on commit 4be97a6. The row ring_f_1000 asks for 828..1191 MHz, which is 0.75..1.33 of the
wire-loaded schematic at all three corners (the architecture's window for a drawn ring that still
covers 700..1000 MHz). It is met at every corner.

XCN1..3 were sized on the extraction, with their own plates, stack and strap in it. The drawn
ring spreads more over the corners than the wire-loaded schematic, because the MIM follows the
kit's capacitor corners (0.9 of typical at bcs, 1.1 at wcs) where CWIRE was an ideal capacitor.
With 7.5 um sides the ring alone ran 996.4 / 845.0 / 1189.1 MHz at tt / ss_hot / ff_cold
(`signoff sim signoff/ring.toml ring_alone` on the tree before commit 4be97a6), so ff_cold sat
0.2 % under the row's top. At 7.57 um the ring gave up 1.2 % at tt and kept 1.1 % of margin at
both ends of the row. Since commit 85735d7 the reference diode has 44 units and XCN1..3 are
7.95 um (the drawn ring at the crossings, below), and the ring alone runs 990.3 / 836.4 /
1180.3 MHz at tt / ss_hot / ff_cold (`make ring`), 0.9..1.0 % inside the row at both ends. The
table above is the ring of commit 4be97a6.

Note that the schematic with XCN1..3 runs 0.85..0.91 of the wire-loaded one, since it has neither
the drawn wiring nor the shared diffusions and takes the pre-layout model. The loop's benches
therefore simulate the extraction, never that schematic.

### The drawn ring in the loop

signoff/poise.toml gives the ring cell its layout and an extracted netlist, so every bench that
lists ring (vco, blocks, loop, loop_tr, power, cp_step, outbuf, ring_duty, v2i_ac, the drift grid)
simulates the drawn ring. Magic writes each finger as a transistor of its own, 1508 of them
against the schematic's 160 instances, and the first vco run at tt on that netlist had not
finished its band table after 16 minutes (the schematic's took about 6 in CI). tools/ring_merge.py
merges the fingers of one device between the same nets into one instance with m = k, each taking
the mean of the fingers' diffusion areas and perimeters, so the totals are Magic's, and passes
every capacitor through (`make extract`: `signoff extract signoff/ring.toml ring`, then the
merge, into build/ring_merged.spice). The ring alone on the two netlists, by hand at tt with the
ring_alone deck, ran 986.96 MHz on both, in 165 s and 16 s of CPU. signoff takes the merged
netlist as the project's own extraction (cell.extracted), which must match the schematic and hold
Magic's capacitance.

On the drawn ring the vco bench at tt (`signoff sim signoff/poise.toml vco --corner tt`, tree of
commit 9ce93e8, 267 s on 4 workers) printed cover 436.2..1902 MHz, least overlap 26.29 %, band step
1.058, rail margin 1.309 and drift 2.77 %, against 444.6..1910 MHz, 25.8 %, 1.058, 1.310 and 2.77 %
on the wire-loaded schematic (the clean-clone CI of commit 7b6a1bb). The review's cover rule R4
asked the schematic for 525..1333 MHz so that a drawn ring at 0.75..1.33 of it still covers
700..1000 MHz; the drawn ring itself covers 436.2..1902 MHz at tt, so the rule is met with the
ring as drawn. The planted fault ring_band_stuck now patches the layout script's device table as
well as the schematic, since the benches simulate the layout.

The first clean-clone CI on the drawn ring (commit 9ce93e8) printed the vco rows met at every
corner: cover 436.2..1902 / 318.9..1332 / 622.8..2716 MHz, least overlap 26.29 / 23.38 / 27.23 %,
band step 1.058 / 1.057 / 1.059, rail margin 1.309 / 1.327 / 1.276 and drift 2.77 / 3.18 / 2.61 %
at tt / ss_hot / ff_cold. It failed on three faults of the benches, not of the circuit:

- The settling run, loop_tr and power stopped at once at every corner: "Unable to open input
  file" for the d_cosim build. Cause: ngspice lowercases a model's strings, and the build was
  named by its absolute path, which in that clone held capitals (/tmp/ci1.lgGO/...); the earlier
  clones' paths had none. Shown by hand with the modulator's deck in /tmp/CapTest/Run: the
  absolute name fails with the same message, the bare file name runs. Fix: the build is named
  from the run folder, where it lies (benches/loop.py, loop_tr.py; benches/cosim.py did so
  already).
- outbuf at ss_hot stopped with "the ring reaches 646 MHz at best, against 700 MHz". Cause: the
  search's law for the band (f ~ ((3 + band) ITUNE)^0.7) stepped 3, 7, 9, 7, 9, 7 and never
  measured band 8, where 700 MHz lies on the drawn ring at ss_hot. Fix: a step back to a band
  already measured takes the untried band between the two, or else keeps the band and moves
  VCTRL alone (benches/ring_duty.py, between). `signoff sim signoff/poise.toml outbuf --corner
  ss_hot` then found 696.2 MHz in band 8, 1009 MHz in band 13 and 1332.7 MHz in band 15 at VH
  (the drawn ring's top at ss_hot, inside the search's 5 % of 1400 MHz), with ring duty error
  0.75 % and outbuf 0.42 %.
- blocks at tt stopped with "the ring's stage or shared devices were not found in the noise
  plot". Cause: benches/noise.py told stage 1's devices from the shared ones by their schematic
  names, and the extraction numbers its devices. Fix: a device is stage 1's when its drain or
  source is on SP1, SN1 or B1, read from the netlist in force (noise.stage_devices). On the
  schematic the nets also give XP1Q1..3 and XN1Q1..3, the quarter legs added with the quarter
  bands, which the name pattern had missed and counted as shared: their flicker was summed over
  the three stages as if coherent. `signoff sim signoff/poise.toml blocks --corner tt` on the
  drawn ring with the fix (tree of commit 321f7bf plus it): jitter_frac 20.24 ps (ring 8.74,
  v2i 6.29, pump 6.06, R 3.13, MASH 15.72 ps), jitter_int 12.73 ps, least PM 58.7 deg,
  frac_spur -38.73 dBc, ref_spur -41.46 dBc.

#### The drawn ring at the crossings

On the drawn ring as first signed off (tree of commit 4a7cd59), `signoff sim signoff/poise.toml
vco --corner ff_cold --at temp=125 --at vdd=1.14` met cover 631.2..2277 MHz, overlap 7.43 %, rail
margin 1.217 and drift 2.68 %, but band step read 0.941 (band 0 to 1 at VL) against 1.05. Band
0's run at VL decays after 17 to 19 cycles and the ring comes to rest with N1..N3 at 0.6047 V, so
the table's 670.7 MHz at VL is the decaying start. At ss, -40 C (`--corner ss_hot --at
temp=-40`, tree of commit ad6ae99) every vco row was met. In the same deck, by hand in that
round, the schematic ring kept running (427 MHz, N1 0.14..1.04 V), and so did the extraction
with pre_layout = 1 on every device (429 MHz).

The cause was found by hand in that run's band-0 deck (from build/bands/, VCTRL at VL, 90 ns).
At the point where the ring comes to rest, ITUNE is 0.4058 V, the reference diode carries
349 uA and each stage 193 uA. At 1.14 V both legs are in triode there (SN1 at 0.145 V, SP1 at
1.025 V, and the NMOS base leg's gds is 0.54 mS against the switching NMOS's gm of 2.04 mS), so
each stage's source node, with its 38..52 fF of wiring and the legs' drains, makes a lead network
with the legs. We broke the loop at stage 1's gates (their node N3X joined to N3 through 1 GH and
driven through 1 F, and copies of the two devices, whose drains and sources follow N1, SN1 and
SP1, loading N3). The phase of
T = v(N3) / v(N3X) passes 0 deg at 89 MHz with |T| = 104 and comes back through 0 deg at 498 MHz
with |T| = 1.6, so that rest point is stable and the ring runs only on a large-signal cycle.
The second crossing reads 1.3 with pre_layout = 1 and 0.97 on the schematic, which therefore
starts by itself. On the drawn ring in band 0 at VL it reads 1.08 at tt, 1.47 at ff_cold and
0.67 at ss_hot, so away from ss the drawn ring needs the kicked start that the benches give it
and that leaving the park state gives the product.

The figures below point to a fast mode of the low bands at this crossing, in which each
switching edge shares charge between the stage node and its source node (SN1 swings 0..0.38 V):
band 1 at VL runs 631 MHz, and 443 MHz with pre_layout = 1 on the six switching devices alone,
with waveforms of the same shape. We read the stop in band 0 at VL as the legs failing to
restore the source nodes within that mode's half-period, so that the swing shrinks from cycle
to cycle until the ring comes to rest. Band 0 at VL on variants of the extracted netlist (by
hand, 90 ns):

| variant | band 0 at VL |
|---|---|
| as extracted | stops after 17..19 cycles |
| wiring capacitors on SP1..3 and SN1..3 removed | runs, 420 MHz |
| pre_layout = 1 on the six switching devices | runs, 399 MHz |
| pre_layout = 1 on the legs, coupling between N1..N3 removed, or XCN1..3 at 6.5 um | stops |
| switching devices at m = 10 (m = 6) | runs, 470 MHz (744 MHz) |
| floor 30 uA (XMPF2 m = 12) | runs, N1 0.24..0.95 V |
| floor 40 uA (XMNF2 m = 2) | runs, 624.6 MHz, band 1 658.6 MHz (a step of 1.054) |
| floor 40 uA, XCN1..3 at 7.8 um | runs, 576.2 MHz, band 1 621.2 MHz (a step of 1.078) |

More stage current keeps the cycle going, and more capacitance on the stage nodes slows the band
toward the current-limited mode, where the steps come back.

Fix (commit 85735d7). The reference diode XMND has 44 units in place of 48, so every stage
carries 48/44 of its former current for the same ITUNE. The leg counts, the band ratios and the
floor's share of ITUNE are unchanged, and XMNP and XMPD keep 48 units, so a PMOS leg unit also
carries I_ref / 44. XCN1..3 grow from 7.57 to 7.95 um (96.1 fF) to take the extra speed back.
The ring alone then runs 990.3 / 836.4 / 1180.3 MHz at tt / ss_hot / ff_cold, 0.9..1.0 %
inside ring_f_1000 at its two ends. Band 0 at VL at the crossing runs 547.1 MHz and band 1
593.7 MHz (by hand, the deck above on the new extraction). Band 0 keeps running with VCTRL
0.1 and 0.2 (VH - VL) below VL (528.2 and 512.5 MHz) and stops at 0.3 (VH - VL) below VL, where
the old ring stopped at VL itself.

A doubled keep-alive floor was tried first (commit 8fdc3fa: XMNF2 m = 2, 40 uA, with 7.8 um
MIMs). It met every vco row at ff, 125 C, 1.14 V (band step 1.058), but drift at ss, -40 C read
5.22 % against 5 % (`signoff sim signoff/poise.toml vco --corner ss_hot --at temp=-40`). The floor is copied from IB_RING and doubles between -40 and 125 C at ss
(14.9 to 29.1 uA at 20 uA), so each added floor current adds drift. The bench's drift deck at ss
and 1.14 V, by hand, gives 3.28 % with the 20 uA floor, 5.37 % with 40 uA and 1.98 % with the
44-unit diode. The doubled floor was not kept.

Figures on commit 85735d7, each from one run of `signoff sim signoff/poise.toml BENCH --corner C
[--at ...] -j 3` with POISE_JOBS=3, and `make ring`:

| run | figures | rows |
|---|---|---|
| `make ring` (signoff/ring.toml) | DRC no violation, LVS 163 devices and 10 ports, ring_f_1000 990.3 / 836.4 / 1180.3 MHz, ring_layout_slip caught | SIGNOFF PASS |
| vco, ff_cold at 125 C, 1.14 V | cover 546.8..2263 MHz, overlap 20.26 %, band step 1.058 (0 to 1: 1.085 / 1.090 / 1.089), rail margin 1.221, drift 3.31 % | every vco row met |
| vco, ss_hot at -40 C | cover 291.3..1386 MHz, overlap 33.17 %, band step 1.061, rail margin 1.320, drift 1.97 % | every vco row met |
| vco, tt | cover 432.3..1898 MHz, overlap 26.32 %, band step 1.058, rail margin 1.312, drift 2.23 % | every vco row met |
| vco, ss_hot | cover 316.9..1323 MHz, overlap 23.28 %, band step 1.058, rail margin 1.332, drift 1.94 % | every vco row met |
| vco, ff_cold | cover 605.8..2719 MHz, overlap 27.48 %, band step 1.059, rail margin 1.279, drift 3.20 % | every vco row met |
| blocks, tt | jitter_frac 20.17 ps (ring 8.14, v2i 6.31, pump 6.09, R 3.16, MASH 15.92 ps), jitter_int 12.37 ps, least PM 58.6 deg, bandwidth 1.68..2.00 MHz, frac_spur -38.73 dBc, ref_spur -41.51 dBc | as before: jitter_int and frac_spur_stretch miss (pending) |

At tt the figures before the fix were cover 436.2..1902 MHz, band step 1.058, rail margin 1.309,
drift 2.77 % and jitter_frac 20.24 ps; at ff_cold the cover started at 622.8 MHz. The
architecture's half-window ratio reads 1.104 at ff, 125 C, 1.14 V (1.13 asked, 1.108 on the
schematic) and the band ratio 1.535 at ss, -40 C (1.50 asked, 1.530 on the schematic), as
listed under crossings in signoff/pending. At the rest point of band 0 at VL at ff, 125 C,
1.14 V the loop gain's second crossing now reads 1.25 at 605 MHz, so the ring still needs its
kicked start there. The blocks bench ran at tt only, and the loop benches (loop, loop_tr,
power, outbuf) were not rerun on the new ring by this round; the clean-clone CI of commit 26d3fbe ran them
(README: every row met but those in signoff/pending; lock 1.20 / 1.00 / 1.20 ppm, power 3.60 mW).

On the new ring outbuf at ss_hot stopped with "the ring reaches 1324 MHz at best, against
1400 MHz" (`signoff sim signoff/poise.toml outbuf --corner ss_hot`, the tree of the merge of
commit d38271a). Cause: band 15 at VH tops at 1324 MHz there, 0.4 % under the search's 5 %
acceptance, and the search kept VCTRL inside VL..VH in every band. Fix (commit ad5bc9b): band 15
may take VCTRL past VH toward the rail, as the loop's VCTRL can before the VHI watch acts, so the
1400 MHz point is measured at 1400 MHz wherever the ring can run there. The same run then found
1376.7 MHz at 0.984 V (within the search's 2 %), with ring duty error 0.93 %, outbuf 0.53 % and
no runt. power at tt read 3.60 mW and v2i_ac at ss_hot a lag of 24.34 deg with 0 dB of peaking
(`signoff sim`, the same tree).

- Without capacitors of its own, the drawn ring ran 2.0..2.75 times the wire-loaded schematic
  and 1.25..1.49 times the bare one, where the review (R4) expected 0.45..0.8 of bare. Three causes add up. The drawn stage
  nodes carry 20 fF of wiring each, against the 64 fF that CWIRE assumed.
  The drawn fingers share their diffusions, while the schematic's m = 8 units each carry two
  unshared ends; the bare schematic with ng in place of m runs 2014 MHz at tt (by hand). And the
  extracted devices take the kit's post-layout model (pre_layout = 0), which shortens the gate
  overlap by about 9 nm and leaves the rest to the extraction; the same extracted netlist with
  pre_layout = 1 runs 1542.5 MHz at tt (by hand). At about twice the frequency for the same
  current, the schematic's cover (443.6..1911 MHz at tt) would move above 700 MHz and past the
  divider's top. An ideal 90 fF from each stage node to VSS added to the extracted netlist (by
  hand, the ring alone) gave 988.6 / 879.2 / 1109.9 MHz at tt / ss_hot / ff_cold, and 40 and
  80 fF gave 1423.4 and 1052.1 MHz at tt. Fix: each stage node gets a MIM of its own in the
  schematic, which the layout draws (XCN1..3, above), so the band plan, the v2i and the rest of
  the loop keep the figures they were designed on.
- The first build placed the two core rows 0.11 um apart, because each row was centred on its
  own width, so the stubs of the PMOS and NMOS rows met the middle channel's tracks with
  overlapping vias (36 of the kit's V1.a). Fix: both core rows take one shift.

## Flow

The logic is placed and routed by the kit's stock OpenROAD-flow-scripts from outside the tree's
sources: flow/run.sh runs `make` in $FLOW_HOME with flow/config.mk and flow/poise_logic.sdc into
build/flow, on POISE_FLOW_CORES cores (two by default; `make flow` also redraws
doc/plots/logic_layout.png from the routed GDS with flow/layout_png.py in KLayout's batch mode).
The signoff bench `flow` (benches/flow.py) runs the same script in its run folder on three cores,
then runs the kit's DRC deck on the GDS while it times the routed layout one corner at a time and
simulates the routed netlist. Its entry takes 90 minutes, so it is kept out of signoff/poise.toml
until it fits CI's hour (signoff/pending, flow), and is added there to run it:

```toml
[[bench]]
name = "flow"
command = "POISE_FLOW_CORES=3 .venv/bin/python benches/flow.py"
no_corners = "the flow times the logic at the kit's slow and fast Liberty corners itself"
minutes = 120
```

| setting | value | why |
|---|---|---|
| front end | slang, SYNTH_HIERARCHICAL = 1 | flattened before abc, mash111 and ramp map as ripple chains and CLK_DIV misses by 2.7 ns (tools/logic_sta.sh, FLAT=1) |
| synthesis Liberty | the slow corner | setup is set there |
| ABC_AREA, SYNTH_OPERATIONS_ARGS | 1, Sklansky carry trees | 14 % less cell area than the speed script with Kogge-Stone trees (248 k against 287 k um2); CLK_DIV's critical sums are prefix levels in the RTL |
| CORNERS | slow fast, HOLD_SLACK_MARGIN 0.1 ns, SETUP_SLACK_MARGIN 0.1 ns | the flow then repairs hold at the fast corner, and setup with 0.1 ns to spare |
| CORE_UTILIZATION, PLACE_DENSITY | 60 %, 0.70 | 20.6 k cells, 0.246 mm2 of them, in a 639 um square core |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the tree too |
| MAKE_TRACKS (flow/tracks.tcl) | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the cells' own grid |
| FASTROUTE_TCL (flow/fastroute.tcl) | layer adjustment 0.3 | |
| FILL_CELLS | fill_1, fill_2 | decap cells break M1.b |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again once the tree is built, so port delays count from the clocks' mean arrival (`at_mean_arrival`), then repair and legalisation |

The SDC has CLK_REF at 10 ns and CLK_DIV at 4.0 ns, a 5 % derate on cells and nets, sg13g2_buf_4
driving every input and 10 fF on every output. The register port takes 2.5 ns of input delay and
PRDATA and PSLVERR leave 2.5 ns, the analog controls 2.0 ns, and P must be stable 1.75 ns before
the next CLK_DIV edge (section "Divider"). Every path between the two clocks is bounded to one
CLK_DIV cycle with no hold check, since each ends in two flops, reads data the handshake holds, or
is the monitor's alarm straight to OE, FORCE and FSEL; RST_N, VHI and VLO are bounded to 5 ns.

The bench times each corner alone in OpenROAD: parasitics extracted afresh with the platform's
rules and scaled by 1.11 (slow) or 0.89 (fast), the SDC read with the tree built, then worst slack
and Liberty's slew, capacitance and fanout limits. The DRC is the kit's run_drc.py with its main
and extra rules, without the density rules (a block's density is the tile's), on two workers. The
gate-level check runs the rtl bench's entry start_tt (a cold start from all-X to lock, no X or Z
on an output after the release) on 6_final.v with the kit's cell models, and fails the bench if it
fails; it also prints gate_failures. The timing and the gate-level run go one after the other
beside the DRC.

Figures of `signoff sim signoff/poise.toml flow --out build/sim-flow` on commit 0d9bbaa (flow
files and RTL of that commit, three cores for the flow; doc/plots/logic_layout.png is its routed
GDS, drawn by flow/run.sh as `make flow` does):

| figure | value | row |
|---|---|---|
| setup_slack_ns, slow, RC +11 % | +0.262 (PADDR[5] to PRDATA[5]); CLK_DIV +0.365 (u_ramp/acc_lo[15]), mash111 above +0.453 | flow_setup met |
| hold_slack_ns, fast, RC -11 % | +0.106 (u_lockdet/div_gray_sync[2]) | flow_hold met |
| electrical_violations (slow and fast) | 4: fanout 12 and 9 against Liberty's 8 on u_lockdet/lock and u_lockdet/fault_div, at each corner | flow_violations missed |
| drc_errors, main and extra rules | 0 | flow_drc met |
| gate level, start_tt | passed (809 us simulated in 83 s) | |
| flow time, three cores | 3749 s: synthesis to global routing 300 s, detailed routing 2111 s, three rounds of antenna repair with their routing 1240 s | |
| DRC time, two workers | 1679 s (the extra rules on about one core, the 37 main tables beside them) | |
| bench time | 5428 s (90 minutes) | over CI's 25 minutes |

### Setup of CLK_DIV in mash111

The flow of the earlier round missed CLK_DIV by 0.177 ns at two endpoints in mash111,
u_mash/acc1[7] to acc1[19] and acc1[17]. The first accumulator's 21-bit sum was written as a
Kogge-Stone function, but abc restructured it into 13 levels of wide gates (or4, nand4, nor4,
a221oi). mash111 synthesised alone with the flow's abc script and timed with 4 fF on every net in
place of wires read -0.214 ns, close to the routed figure.

Each prefix level is now a module of its own (mash_sum and mash_prefix in rtl/mash111.sv, commit
1e5049b). The flow keeps every module through abc, so each level maps as one gate a bit and the
levels stay as written. The same estimate reads +0.720 ns for mash111, and tools/logic_sta.sh
(no wires) +0.905 ns for its worst endpoint. The function is unchanged: tests/test_mash.py, the
pytest selection `-k "mash or rtl or logic or cocotb"` (48 passed) and the cocotb runner (58
tests, 0 failures) pass, and both mash faults still fail tests/test_mash.py with their patches
moved to the new lines. The modules share mash111.sv because benches/cosim.py, benches/loop.py
and benches/cosim_demo.sp read that file alone, so Verilator's DECLFILENAME is waived around them.
mash111 and its adders now take 23.4 k um2 of cells against 12.7 k.

### Time

The bench's time by part, from its logs (the flow's on three threads):

| part | seconds | note |
|---|---|---|
| synthesis (yosys, abc) | 23 | 70 with the speed script |
| floorplan, placement, clock tree | 100 | |
| global routing with its repair | 172 | |
| detailed routing, with its pin access | 2111 | passes of 636, 604 and 622 s, then 228 and 19 s; 8,550, 4,248, 4,072, 212 and 0 violations |
| antenna repair after routing | 1240 | 6, then 1 and 1 violations; each round runs pin access again (160 s) and a routing pass |
| fill, GDS, report | 57 | |
| DRC | 1679 (the extra rules on about one core, the 37 main tables beside them) | |
| timing and gate level, beside the DRC | 153 | |

Detailed routing did not get shorter with a third thread, 14 % less cell area and 60 % in place
of 50 % utilisation: the earlier round's 1829 s on two threads became 2111 s on three. Its first
three passes each rework nearly the whole die, 30 CPU-minutes each.

Failures met:
- The flow's repair after the floorplan saw reset recovery slack of -27.8 ns. Cause: the reset
  synchronisers' outputs reach about 1200 and 280 flops unbuffered until placement's repair.
  Nothing to fix: placement buffers them, and the routed recovery slack is +1.39 ns.
- ABC_CLOCK_PERIOD_IN_PS at 3000 against 4000 gave the same 21,930 cells. Cause: the flow's abc
  speed script maps without a delay target, and -D reaches only its buffering and sizing, which
  stay at 3000.
- CLK_DIV missed by 0.177 ns in mash111 (section above). Cause: abc folded the Kogge-Stone sum
  into 13 levels. Fix: each prefix level a module (commit 1e5049b).
- With the area script and no setup margin, the repair after global routing ended at +0.002 ns
  (u_ramp/acc_lo[15], then u_trim and u_seq), too thin for the extraction's +11 % (a run of the
  flow files stopped in detailed routing to free its cores). Fix: SETUP_SLACK_MARGIN = 0.1 ns, so
  the repair ends at +0.089 ns and the routed slack at +0.262 ns.
- The routed timing found four fanout violations (flow_violations): u_lockdet/lock drives 12 pins
  and u_lockdet/fault_div 9, against Liberty's 8, at both corners. Cause: the antenna repair after
  detailed routing put four sg13g2_antennanp diodes on lock's net (its flop at x = 61 um, lock_meta
  at x = 544 um) and one on fault_div's, both already at eight loads, and the timer counts a
  diode's pin as a load. Not fixed in this round (a flow run takes over an hour): the nets need a
  fanout margin before routing, or a repair of fanout after the antenna repair.
- Detailed routing is the flow's time and did not move with the design's size, the utilisation or
  a third thread (table above). Cause: its first pass leaves about 8,500 violations, most of them
  Metal2 shorts (3,772) and spacing (2,334) near pins, and each of the next two passes reworks
  nearly the whole die (10 minutes and 30 CPU-minutes each). Global routing puts 49 % of Metal2's
  and 43 % of Metal3's capacity to use against 7 % and 3 % of Metal4 and Metal5. Not fixed: the
  first pass's Metal2 conflicts (layer adjustment per layer, pin access) are the lever.
- The antenna repair after detailed routing (6 antenna violations, then 1) runs pin access again
  (2 minutes 40 s) and a routing pass for each round. Not fixed.
- OpenROAD ran at up to 2.6 cores with -threads 2. Cause: its OpenMP parts ignore -threads. Fix:
  flow/run.sh sets OMP_NUM_THREADS too.
- The kit's extra DRC rules took 1873 s of the DRC's 1876 s, mostly on one core, and run_drc.py
  passes its density thread count (all 8 cores by default) to them. Fix: the bench passes
  --density_thr=2. The time is not fixed: on the GDS of commit 0d9bbaa the extra rules took 1675 s
  in deep mode on two threads in the bench, and 1289 s with 0 markers in flat mode on one thread
  beside it (the kit's deck through run_drc.py's own switches, run_mode flat, by hand), so
  --run_mode=flat is the next step to try for the whole deck.
- run_drc.py exits 1 when it finds a violation, as for its own errors. Fix: the bench takes exit 1
  only with markers in the merged report, which must name its rules.
- `make lvs` checks nothing here (signoff/pending, flow_lvs): the platform leaves KLAYOUT_LVS_FILE
  unset and the target writes "LVS not supported on this platform" and exits 0, and with the
  platform's own deck KLayout stops at once ("'source': No layout loaded"). The gate-level run of
  the routed netlist stands in.

## Failures

- Loop deck, first run: VCTRL started at 0 V although `.ic` set VCP and VCTRL. Cause: each
  cap_cmim is a subcircuit whose charge sits on an inner node behind its 55 mOhm series resistor,
  so `.ic` on the outer nodes under `uic` leaves the capacitors empty. Fix: the deck sets the inner
  nodes too (benches/loop.py, LF_INNER).
- Loop deck, first run: the ideal divider never toggled. Cause: the d_cosim wrapper declared a
  30-bit input for 28 bridged nodes, so every bit landed two places off (d_cosim maps the node list
  MSB first onto the vector). Fix: the vector is 28 bits, listed MSB first.
- Loop deck: with a relative run folder the d_cosim build was named by a relative path, ngspice
  (running in that folder) could not open it, printed only a warning ("mismatched XSPICE/
  co-simulator input counts: 28/0") and ran on with every logic output at 0: the VCO ran to the rail.
  Cause: a silent failure path. Fix: the run folder is made absolute, and the runner
  (benches/spicelib.py) treats "unable to open" and "mismatched XSPICE" as errors that void a run.
- Loop deck with the transistor detector: ngspice printed 433 "Error: time reversal (..) in Icarus
  Shim VPI!" lines, up to 8.9 ps. Cause: when ngspice rejects a time step after the co-simulation has
  advanced, the Icarus shim cannot step back; it applies the new inputs that much late (its source
  calls this legitimate while under one SPICE step) but prints it as an error. Fix: the runner allows
  these lines only up to 20 ps (far inside P's 1.75 ns set-up window, small against a 1 ns VCO
  period) and the loop bench prints their count and the largest (cosim_reversals,
  cosim_reversal_max_ps); any larger one, or any other error, still voids the run.

## Failures in the blocks (first cuts)

Each written from the run that showed it; the block's bench names the deck.

### bias
- OTA offset: the first cut forced VL (0.3 V) across R_ref with a PMOS-input OTA; IREF_CP came out 6.8 % high from a 20 mV systematic offset. Cause: the OTA output sat within 50 mV of the input pair's tail, so the output-side input device was in triode. Fix: force VM (0.6 V) across 6 R_u with an NMOS input pair and a PMOS load diode sized like one mirror unit; offset now <= 1.5 mV, Icp R1/vdd holds within 0.3 % over corners (benches/bias.sp).
- EN-low current 62 uA. Cause: the switch pulling G to VDD fed the OTA through its reverse-conducting PMOS input device into the NMOS load diode. Fix: the NMOS-pair OTA takes its tail from the beta multiplier's NMOS gate, off with EN; EN-low current now 26 nA at tt, 343 nA at ss_hot (leakage).
- Start-up sizing: a sense device too strong (W/L 8) released start-up at VBN ~0.1 V and left start-up to the beta loop's slow regrowth; too weak (W/L 2 against 1 uA) kept injecting while running. Fix: 0.3-0.8 uA pull-up (w=0.3u l=20u) and a W/L 4 sense; start-up node idles below 35 mV, start-up 0.35-0.49 us.
- Beta current 8.4 uA a branch instead of 5. Cause: moderate inversion and M2's body effect. Fix: M1 at W/L 8, M2 four times that, Rs 12.2 k.
- Bench: the compliance operating point at ff_cold hit a singular matrix in the R_ref chain; fix: a .nodeset at the tt point. R1 read at t = 0 of the uic transient gave 2.5 k (its capacitance still charging); fix: read as an average at the end of the run.
- Miss: output compliance at 0.9 V at ss_hot (IREF_CP -1.4 %, IB_* -2.4 % against 1 %); only 0.24 V is left for two stacked PMOS at 1.14 V. The receivers sit at 0.40-0.43 V, where every output is within 0.5 %.

### pfd
- First cut: reset delay 588 ps at tt. Cause: UP was taken after the whole reset loop (NAND, inverter, RC, inverter, set gate, latch, output), five gate delays on the RC, and gate delays spread 1.8:1 over corners. Fix: pulse gate N = nor(QB, RST), so the set path's gates cancel the reset path's; now 185 / 212 / 235 ps (ff_cold / tt / ss_hot), benches/pfd.sp.
- The MIM capacitor of the reset RC moved with the gates over corners (caps wcs at ss_hot), so the RC stage spread 1.55:1. Fix: an NMOS gate capacitor, whose oxide corner runs against the gates' speed; 1.15:1.
- Gain bent near zero offset (+-50 ps gave 57 / -55 ps at tt). Cause: Miller charge from the 3 um reset NAND on Q slowed the side that set second. Fix: a copy QR drives the reset NAND; error under 2 %.
- Gain error 11 % at ss_hot and UP/UPB skew 21.5 ps. Cause: slow output edges not settled when the reset came; the transmission gate faster than the inverter beside it. Fix: output stage 3x, gate 1.1/2.2 um, keeper 0.6/0.3 um; gain error <= 5.3 %, skew < 2 ps.
- Bench voided with the fault planted (a failed meas prints an error). Fix: the bench takes the pulse's maximum first and times only pulses that reach mid-rail; a runt counts as width 0.

### outbuf
- Runt from an immediate clear: clearing the flop the moment OE falls cut the high pulse in progress (3 runts at tt, narrowest 0.23 of a period). Cause: a clear that does not wait for the clock lands mid-pulse. Fix: OE is sampled on IN's falling edge in both directions; the asynchronous reset is a delayed backstop for a stopped clock (OUT low 3.2-7.4 ns after OE falls with IN stopped). Runt-free while IN runs at about 400 MHz or faster.
- Backstop fired too early: with 1.4 ns, 2 runts at 700 MHz (narrowest 0.29 of a period), when OE fell right at an IN falling edge and the flop cleared one period later. Fix: the backstop is longer than one period of the slowest IN (PMOS l = 2 um, 1.8 x 1 um MOS capacitor).
- Duty +2.2 % (52.2 % at 1 GHz tt, 54.7 % at 1.4 GHz ss_hot). Cause: the NAND's 0.55 um pull-up made its rising edge 10 ps later than its falling one. Fix: 0.9 um; skew now 2.3 / 5.0 / 1.0 ps (tt / ss_hot / ff_cold).
- Thin timing margin at 1.4 GHz ss_hot (45 ps) from two minimum inverters after the flop. Fix: the flop drives the NAND directly, wider slave gate and master NAND; margin >= 147 ps.
- Bench: an edge still in progress at the end of the run counted as a runt at ss_hot; OE now falls at the end of the schedule.

### divider
- Mod windows did not nest: the first cell logic set M on the first period after the MODIN window (M+ = MODIN !A !B); a behavioural model with changing P got 141 of 411 cycles right, since the cells read P in different division cycles. Fix: M+ = MODIN (B + A !P), so M is high in the last period inside the window and every P read falls at the end of the cycle.
- Range extension lost alignment: with the usual OR on cell 1's MODIN, cell 2 kept dividing at moduli 4..7, and the first 8..15 cycle after a switch had the wrong length (cell 2's phase arbitrary). Fix: cell 2's clock gated by the registered P3, changing only while cell 1's output is low, and keepers hold the stopped cell's end-of-cycle state.
- Divider stopped at ss_hot, 1.4 GHz, after the first change from P = 15 to 4: the loop from the VCO edge through cell 0's CKOUT (a shared, loaded inverter, 190 ps), cell 1's M flop, its MODOUT buffer and cell 0's gate did not close in one VCO period. Fix: CKOUT has its own two-inverter driver from A, MODOUT is the M flop's node unbuffered; slack 360 ps at ss_hot.
- Retime hold fell to 99 ps at ff_cold once MODOUT lost its buffer. Fix: four long-L inverters on OUT; hold 222 ps at ff_cold, setup 267 ps at ss_hot, at 1.4 GHz.
- Miss: the divider bench takes about 11 minutes a corner (16 ms a step on ~310 transistors, ~1470 VCO cycles for every transition), not the 5 planned; larger steps moved the timing figures by 30-50 ps.
- Wire loads (T5) and the ring's output stage as the VCO driver (T14) took the divider's top down
  by 10 to 13 %: on the vco bench's chirp, by hand, from 1704 to about 1500 MHz at ss_hot and from
  2428 to 2181 MHz at ff, 125 C, 1.14 V. Cause: OUT's four long-L inverters put OUT 515 ps after
  the VCO edge at ss_hot, so the retime flop lost its setup from 1.52 GHz. Fix: two inverters, the
  first at l = 0.2 um; OUT moves 114 ps after the edge at ff_cold and 242 ps at ss_hot.
- Then cell 0's loop stopped the MMD at 1.70 GHz at ss_hot: CK1 263 ps and MOD1 388 ps after the
  VCO edge, and cell 0's B and M stages need MODIN about 180 ps before the next one. Fix: YA and
  YM discharge stacks 1.6 um, A's pull-up 2.6 um, MODOUT's 2.0 um, the CKOUT driver 1.0/2.0 and
  2.4/4.8 um, SN's NAND 0.9/0.8 um (every cell, since the three share tspc23). The chirp's top
  (by hand, P = 15): 2634 MHz at tt, 1880 at ss_hot, above 3518 at ff_cold, 1934 at ss, -40 C
  and 3014 at ff, 125 C, 1.14 V.
- The chirp's operating point failed at ss_hot after that resize (NaN on every node), and it
  passed or failed with single unrelated size changes. Cause: the TSPC cells' dynamic nodes float
  at DC. Fix: the chirp and the divider bench start with uic, every node at 0 V; the chirp judges
  from the fifth CLK_DIV edge (the P register's start state can run the first cycles at modulus
  7), and the divider bench takes its figures after the warm-up's last CLK_DIV edge (a start-up
  OUT edge 0.4 ns into the run read as a 97.6 ps hold at tt).

### oscillator (v2i, ring)

The ring is three current-starved inverters. Each stage's current is set by starving legs on
the NMOS and the PMOS side, counted in units of the reference diode's 44 (one unit is one
device, NMOS 0.5u/0.26u or PMOS 1u/0.26u), so

    I_stage = (ITUNE + I_floor) L(BAND) / 44 ,

where L is the number of leg units the band turns on. The reference diode had 48 units until
the drawn ring stopped at the crossing ff, 125 C, 1.14 V (the drawn ring at the crossings,
above). BAND3..2 choose a quarter and BAND1..0 step inside it:

| quarter (BAND3..2) | bands | L for BAND1..0 = 0, 1, 2, 3 | legs on |
|---|---|---|---|
| 0 | 0..3 | 35, 39, 43, 47 | base 35, BAND0 4, BAND1 8 |
| 1 | 4..7 | 52, 57, 62, 67 | and quarter leg 17, BAND0 +1, BAND1 +2 |
| 2 | 8..11 | 78, 88, 98, 108 | and quarter leg 26, BAND0 +5, BAND1 +10 |
| 3 | 12..15 | 120, 136, 152, 168 | and quarter leg 42, BAND0 +6, BAND1 +12 |

Each step is 1.08..1.16 in current, so f(b+1)/f(b) stays above 1.05 under f ~ I^0.6..0.8. The
step from band 7 to 8 is the largest (1.164), because the v2i's BAND3 switch gives the upper
bands 0.952 of the lower bands' ITUNE at VL.

The v2i sources ITUNE into the ring's NMOS reference diode (6 units), which sits at one NMOS Vgs
(about 0.45..0.5 V). I_floor is a keep-alive current taken from IB_RING (a quarter of it, copied
eight times), so the ring runs slowly before the v2i has settled. Bands are switched at the leg
gates (gate to the bias node or to the rail), so the stack stays four devices deep. Each
quarter's legs take their gates from the quarter's own gate node (VNQ1..3, VPQ1..3), so the AND
of a fine bit and a quarter needs only a pass device and no logic gate. The frequency goes as
I_stage^0.6..0.8, because the switching devices' crowbar current grows with the edge time, so
the 35..168 units span about 4.3x. A unit leg has twice the minimum length (against flicker
and for matching) and is narrow, so the legs' drain
capacitance on the stage's internal nodes stays small; the switching devices keep minimum length
for the top band's speed. Every stage output carries one identical first buffer, so the three
stages see the same load; the output (VCO) follows N3 through three inverters. With EN low N1 is
held low, stages 2 and 3 become plain inverters, and every node downstream sits at a rail. The
wire loads CWIRE1..3 stood in for the drawn ring's routing at 0.6 of bare until it was drawn;
in their place each stage node now has a MIM capacitor of its own, XCN1..3, sized so that the
drawn ring runs as the wire-loaded one did (below, drawn ring).

Since T4 every device of the stages, the reference diodes, the decaps, the pass switches and the
floor mirror is eight times the first ring's (as m), and ITUNE is eight times as large, so the
ring's frequencies are those of the first ring (band 8 at VM, tt: 1049 against 1066 MHz) and its
noise falls as 1/sqrt(8). The input pole (reference diode against the legs' gates) does not move.

The v2i makes ITUNE = 8 (VCTRL + 0.469 VDD) / R1 with BAND3 low and 8 (VCTRL + 0.352 VDD) /
0.879 R1 with BAND3 high (R1 = rppd 1u x 75u). Servo 1 holds Y = VCTRL across R1 / 2 with MO1,
and MO1C (four times MO1, behind the cascode MK1C that holds its drain at Y) copies the VCTRL
term into ITUNE. Servo 2 holds Z = VDD / 4 across R2 with MO2, and MO2C (eight times MO2) copies
the offset term. Both master devices and their copies are degenerated in the same ratio. The
offset term carries no tuning signal, so MO2C's gate is fed through a low-pass filter (XRF, XCF,
0.8 us): servo 2, the divider K, R2 and MO2 reach ITUNE only below about 200 kHz, where the loop
removes them.

The bias block has three parts, all off while EN is low. A beta multiplier (M1, M2 = 4 M1, Rs an
rppd of w = 1u) with a start-up leg gives constant-gm currents (gm(M1) about 1/Rs over corners);
IB_V2I, IB_UGB and IB_RING are copies of its 5 uA branch (x4, x2, x2) through a low-voltage
cascode mirror. IREF_CP = (VM / R_ref) x 10/9 = vdd / (10.8 R_u): an OTA forces the ladder tap VM
= vdd / 2 across R_ref = 6 R_u, where R_u is the loop filter's R1 unit, so IREF_CP R1 / vdd =
1 / 10.8 whatever the sheet resistance and temperature do. A ladder of 12 R_u units (9.1 uA at
tt) gives VL, VM and VH at 3/12, 6/12 and 9/12 of vdd. Every PMOS mirror finger is 2u/2u at about
1 uA with a 2u/0.5u cascode finger, and master and copies sit at the same Vsd (set by VPC), so a
copy is exact whether or not its top device is saturated. VPC = VDD - Vsg(cascode) - I_b R_b,
with I_b R_b = (R_b / Rs) n VT ln 4, PTAT like the weak-inversion saturation voltage it must
exceed. The block draws 83 uA at tt (outputs 50, beta multiplier 10, ladder 9, R_ref 9, OTA 2,
VPC 2 and start-up 0.5 uA).

- Ring did not oscillate at low current: with 3u/6u switching devices, wide legs and 12 fF wire caps, oscillation died below ~40 uA or ran at reduced swing. Cause: stage load too large for the switching devices, wide legs loading the internal nodes. Fix: narrow legs (0.5u/1u), 2u/4u switching devices, wire caps sized by measurement to 0.6 of bare (8 fF).
- Decoupling MOS capacitors on the bias nodes were wired as diodes (drain on gate) and stole reference current. Fix: drain, source and body on the rail, gate on the node.
- The keep-alive floor pulled current out of the reference node (an NMOS mirror). Fix: a PMOS mirror sources the 2.5 uA.
- v2i ran out of headroom near VH: an NMOS follower had no room at 0.9 V, and an 8u PMOS output went into triode at Vsd = 0.3 V, doubling the ITUNE slope. Fix: PMOS output devices driving R from above, 32u wide, with a matched copy.
- Ring frequency is not linear in current (f ~ I^0.6..0.7, crowbar current in slow edges). Fix: the v2i current ratio is 1.70, 1.83 for the upper eight bands through BAND3 (R8).
- vco bench too slow: seventeen rppd segments doubled each step's cost, and KLU failed with a singular matrix. Fix: single rppd instances, time steps seeded from the previous band's frequencies, the default solver. `alter` in .control does not evaluate {vdd}; each point has its own measurement names since a failed measure keeps its old value.
- Misses against the architecture's internal targets (not rows): local slope 11.1 % at tt and 15.3 % at ss_hot against +-10 % (band 15 flattens at the top); band ratio 1.545 in band 0 at ff_cold against 1.50; half-window ratio 1.129 at ss_hot against 1.13. The vco bench feeds the oscillator from ideal 20/10 uA sources and ideal taps, not from the bias block.

- The v2i's servos peaked 12.7 dB (ITUNE/VCTRL, L5), and 19..30 dB in the first new versions.
  Cause: a Miller capacitor on Y sets a zero at 1/(2 pi R1 C_Y), about 15 MHz; MO1 supplies that
  capacitor's current and the copy passes it into ITUNE. Fix: both servos take their dominant pole
  at the output node (a capacitor to VDD) and the master runs at twice the current with R1 halved:
  peaking 0.00 / 0.00 / 0.59 dB at tt / ss_hot / ff_cold (signoff sim v2i_ac).
- Bounding ITUNE up to VCTRL = vdd (L1) costs lag: the degeneration (0.14 R1, bypassed above
  40 MHz) that caps Y near 0.85 VDD leaves MO1 about 0.17 V from triode at VH at ss_hot, so the
  loop gain falls 3..4x there and the lag at 2.5 MHz is 5.4 / 9.7 / 3.4 deg against the 2 deg
  target. Less degeneration loosens the bound (Rs/R1 = 0.09 gave ITUNE(vdd)/ITUNE(VH) = 1.22
  against 1.13). Open (signoff/pending, v2i_lag).
- With 0.5 um mirrors the copy's cascode amplifier had an 18 mV systematic offset at ss_hot, which
  halved ITUNE's slope at VH. Fix: 2 um mirrors (offset under 3 mV). A 20 um cascode rang at
  ss_hot (3.5 dB); 12..16 um are clean.
- EN low first drew 78 uA backwards through MQ2: with the divider's switch at its top, K sat at 0 V
  while O2 was pulled to VDD. Fix: the switch at the divider's bottom, so K rises to VDD. The v2i
  now draws 0.016 uA with EN low, but the analog top draws 122 uA at tt: with ITUNE off the ring's
  stage nodes float at 0.58 V and its buffers, the MMD and retime conduct (ring 25.8, MMD 79.9,
  retime 17.8 uA). Open (signoff/pending, en_low_current).
- L4: R1 and R2 are switched at BAND3 so that ITUNE at VM is equal across it, and band 8 no longer
  sits on band 7 (step 7 -> 8 at VM 1.070..1.079). The row's 1.05 is still missed at the top bands
  (1.034..1.05, the ring's linear legs under f ~ I^0.7) and at 7 -> 8 at VL (1.045..1.050).
- The vco bench's divider step first failed under signoff with "unknown subckt tspc23": the bench
  listed only bias, v2i and ring. Fix: the divider's cells are in its cell list.
- v2i lag, attempt 2. Opened at the gates of the Y-side pair (benches/v2i_loop.py), servo 1
  crosses at 14..36 MHz at ss_hot, 27..57 MHz at tt and 42..85 MHz at ff_cold with 77..92 deg of
  margin, so the lag is about atan(2.5 MHz / fc); at ss_hot VH the loop gain at 2.5 MHz is 14.8 dB
  where 2 deg needs 29 dB. The crossover spreads 6x because the pairs' tails do not follow
  IB_V2I and sit near triode at VM, and because MO1 is at the edge of triode at VH. A servo fast
  enough at ss_hot VH would cross near 400 MHz at ff_cold VM, and faster versions peaked: ITUNE
  copies MO1's whole current, Y's capacitive current included, and at VH the copy's cascode loop
  rang (6.7 dB at node A). Feeding 0.6 of the first stage's error current forward into ITUNE
  (branch v2i-lag-ff, not in the product) gave 1.21 / 3.90 / 1.41 deg but peaking 1.49 / 1.15 /
  2.53 dB and ITUNE(vdd)/ITUNE(VH) 1.16..1.17, since the feedforward's gain follows gm1 R1
  (0.68..1.34). It would need a first stage whose gm follows 1/R1 at every point, switched with
  BAND3, and cut off when the servo saturates at the rail. Open (signoff/pending, v2i_lag).
- Band steps, attempt 2 (branch ring-bands, not in the product). Linear legs end each range at
  (N + 1) / N in current, and f ~ I^0.58..0.70 at the top, so no linear DAC reaches 1.05 there.
  BAND1..0 now switch 2- and 4-unit legs beside a 12-unit base (12, 14, 16, 18 units) and BAND3..2
  choose the reference diode (6, 12, 23 or 41 units) for each quarter, so each lower quarter runs
  the same legs at about half the density. signoff sim vco: band_step_min 1.081 / 1.073 / 1.083,
  overlap 25.7 / 22.8 / 25.9 %, every other vco row met, en_low and the duty rows met. It is kept
  out of this round for two reasons. The ring's jitter share at 705 MHz rose from 20.4 to 23.6 ps
  (benches/noise.py --corner tt), since that channel now runs on 57 uA a stage in a half-density
  band with Kvco 507 MHz/V against 356, and jitter already misses. And the settling run's ring
  input (loop.ring_input) keeps only the devices on the ring's bias nodes, so it drops the switched
  diode segments and sits 50..160 mV off the ring's ITUNE node in quarters 0..2; it must take the
  band first. The band plan and the ring's noise are one redesign for the next round.
- Band steps, attempt 3 (in the product). Attempt 2's switched reference diode ran the lower
  quarters' legs at half density and moved ITUNE's DC level with the band. Now the diode stays
  at 48 units and each quarter adds legs of its own at full density (the table above), so a
  band's stage current is the leg count over 48 in every band, and ITUNE's level does not
  depend on the band. The base leg (35 units) hangs on ITUNE and VBP directly, so about two
  thirds of the current in the jitter channel's band passes no switch. The quarter switches are
  wide (m = 12, 32 and 16 for 19, 97 and 56 leg units behind them), since a pass device's
  channel noise reaches all three stages at once. Figures (`signoff sim signoff/poise.toml vco
  --corner C`, and the band table alone at tt by hand, `vco.band_table` with POISE_CORNER=tt):

  | figure | tt (band table) | ss_hot | ff_cold | before (tt / ss_hot / ff_cold) |
  |---|---|---|---|---|
  | band_step_min | 1.058 | 1.054 | 1.061 | 1.038 / 1.035 / 1.041 |
  | cover, MHz | 443.6..1911 | 386.3..1490 | 508.8..2439 | 288..1713 / 260..1353 / 316..2164 |
  | overlap_min_pct | 26.2 | 22.5 | 29.1 | 15.7 / 12.4 / 18.7 |
  | band ratio | 1.360..1.431 | 1.301..1.379 | 1.390..1.474 | up to 1.501 / - / 1.572 |
  | half_ratio_min | 1.133 | 1.111 | 1.144 | - / 1.125 / - |
  | slope_dev_max_pct | 17.9 | 21.5 | 16.0 | 16.2 / 19.0 / 14.7 |
  | div_top_margin | not rerun | 1.228 | 1.425 | 1.46 / 1.32 / 1.56 |
  | ring / v2i power at 1000 MHz, mW | not rerun | 1.43 / 0.57 | 2.01 / 0.84 | 1.69 / 0.73 at tt |

  The smallest steps are now the top of each quarter's fine range (6 -> 7 and 14 -> 15 at VH).
  `signoff sim blocks --corner tt`: jitter_frac 20.59 ps (ring 9.06, v2i 6.59, pump 6.15, R 3.20,
  MASH 15.82 ps) against 21.2 (ring 9.8), jitter_int 12.42 ps, PM 58.2 deg, fc 1.70..2.02 MHz,
  ICP codes 17..30 over bands 1..11. The quarters run on the v2i's 8x ITUNE as it is, so the v2i
  needs no change. The half-window ratio at ss_hot (1.111) and the
  local slope stay under the architecture's targets (signoff/pending, vco_targets).
- ring_input (benches/corner.py) now takes the band: it keeps the band switches and every leg
  whose gate the band puts on ITUNE or VBP, with the three stages' legs of a group merged and
  their drains on their own source rail (the whole channel's capacitance, as in the half cycle
  when the switching device is off). Without a band it keeps only the always-on legs. The
  blocks probe (v2i_transfers, loaded_filter) passes the band. The settling run (and so
  cp_step), ref_spur and the noise decks pass it too.
  ITUNE's level against the running ring at tt, bands 0, 7, 8 and 15 at VL, VM and VH
  (tools/ring_input_check.py, by hand, about ten minutes of CPU, so not in CI): within 0.01 mV at every
  point (0.5008..0.5600 V), since the legs draw no DC current and the diode no longer switches.
- The planted fault ring_band_stuck was regenerated for the quarters: the quarter-2 switches are
  tied off, so the quarter-3 legs and the upper quarters' fine legs, whose gates come from the
  quarter-2 node, stay off too, and bands 8..15 repeat bands 4..7. With full-density quarters no
  single stuck leg leaves a gap in the cover, so it fails vco_band_step (band 8 below band 7),
  not vco_band_overlap.
- The v2i oscillated inside its working range (T1): at ss_hot a 5 mV VCTRL step at band 7,
  0.784 V set ITUNE ringing at 71 MHz, growing to 14 times the step after 400 ns, while the old
  bench's six points read 0 dB. Cause: the copy's cascode loop (A through MA1, the GA and GN
  mirrors, node G and MK1C back to A) had its pole at G on MK1C's gate alone, and the two mirror
  diodes (L 2 um) sat near its crossover. Opened at MA1's gate (`benches/v2i_loop.py --loop copy`)
  it crossed at 72..79 MHz with -16..-2 deg of margin from 0.78 V to VH at ss_hot, so the v2i
  was unstable there. Fix: a dominant pole at G (XCG, 0.6 pF to VDD) with a 10 k zero resistor
  (XRZ) for the nearer mirror poles at ff_cold. The loop now crosses at 11..25 MHz with 74..101
  deg of margin. The v2i_ac bench now sweeps VCTRL in 10 mV steps from VL - 0.1 to VH + 0.1 for
  bands 0, 7, 8 and 15 and steps VCTRL by 5 mV at the worst point (signoff sim v2i_ac): peaking
  0.004 / 0.14 / 0.56 dB at tt / ss_hot / ff_cold, step overshoot 1.3 / 3.1 / 6.2 %, no ringing
  after 400 ns. The cap alone (no zero) left 2.2 dB at 38 MHz at ff_cold above VH, and 1.3 pF
  moved a 1.7 dB peak to 4 MHz at ss_hot, where the copy lags servo 1.
- The grid also shows the lag's true extent: within VL..VH it is worst at VL (4.4 / 6.2 deg at
  tt / ss_hot, band 8), and above VH, where MO1 leaves saturation and servo 1's gain collapses,
  it reaches 19.7 / 31.8 / 11.7 deg at VH + 0.09 V. The v2i_lag row reads the whole grid.
- jitter_frac missed (31.1 ps at tt: ring 21.9, v2i 12.2 ps) because the oscillator was starved
  (T4). Fix, in two parts. The ring and ITUNE are scaled eight times together (every stage, bias
  and decap device as m = 8, the wire loads and first buffers with them; MO1C, MK1C, MO2C and
  their degeneration in the v2i), so the frequencies and the input pole stay where they were and
  the ring's noise falls as 1/sqrt(8). The v2i's offset path, which carries no tuning signal,
  made about 70 % of its white noise: by .noise at the jitter channel (band 4, 0.524 V, tt),
  MO2 and MO2C gave 40 % of ITUNE's noise at 1..10 MHz, and once they were degenerated servo 2's
  pair and mirror, the K divider, R2 and XRS2 gave half of the rest. MO2 and MO2C are now
  degenerated (about 0.2 V), and MO2C's gate is fed through a 140 k / 6 pF low-pass (0.8 us, well
  inside seq's start-up waits), so the whole offset path reaches ITUNE only below about 200 kHz.
  MO1C's gates now give O1 most of its dominant-pole capacitance, so XCO1 shrinks from 0.7 to
  0.1 pF and servo 1 keeps its speed (VM lag at ss_hot 4.6 against 4.3 deg before). signoff sim
  blocks --corner tt (with the v2i's wire loads below): jitter_frac 21.0 ps (ring 9.8, v2i 7.3,
  MASH 15.2, pump 7.0, R 3.5 ps), jitter_int 14.5 ps, PM 59.4 deg, fc 1.67..1.99 MHz, ref_spur
  -41.5 dBc. signoff sim vco
  --corner tt: cover 288.5..1714 MHz, overlap 15.8 %, rail margin 1.331, band step 1.038 (as
  before), ring 1.69 mW and v2i 0.73 mW at 1001 MHz. The ring's power stays below the 4.5 mW
  budget, so a further scale is available if the ring's share must fall again.
- A parked ring is no load for a step test with the v2i running: with EN low at the ring only,
  XPKBP (minimum) cannot hold VBP against MNP at 8x ITUNE, stage 1 fights the N1 park device and
  ITUNE wobbles by 1 uA. The v2i_ac step now keeps the ring running and averages ITUNE over each
  ring period.
- Drift at fixed VCTRL (L7) was not built in that round (it was built later with rsil in R1 and R2, below). From the kit's models, rppd's sheet
  coefficient is +170 ppm/K, rsil's +3100 ppm/K and rhigh's -2300 ppm/K. The oscillator runs
  about +700..1000 ppm/K faster at fixed VCTRL (first oscillator +10.3 % at 125 C and -5.7 % at
  -40 C, tt), and f goes as ITUNE^0.65, so R1 and R2 need about 1500 ppm/K more than rppd gives: roughly half of each
  in rsil, which at 7 ohm a square means about 1400 squares for R1's half. On the 8x oscillator
  the vco bench's grid (signoff sim vco --corner tt, band 8, VCTRL = 0.6 V) gives, against 27 C at
  the same supply, -5.9 / +7.8 % at 1.14 V, -5.1 / +6.4 % at 1.2 V and -4.3 / +5.1 % at 1.26 V for
  -40 / 125 C, so every supply still misses 5 %; its drift_pct_max (supply and temperature mixed)
  reads 11.1 % against 16.1 % before.
- The outbuf bench stopped at ff_cold on the 8x oscillator with "singular matrix: check node
  xbias.nl4" in its first search deck: benches/ring_duty.py gives the bias block no nodeset, and
  the ladder is singular at the zero-current start, so the first Newton step now fails before gmin
  stepping recovers. With the bias nodeset of benches/loop.py added to a copy of the bench (by
  hand, ff_cold): ring_duty 0.13 %, outbuf_duty 0.45 %, no runts. The bench needs the nodeset.
- The v2i's internal nets now carry wire loads (CW_*, 2..10 fF for 20..100 um at 0.1 fF/um) as
  the ring's CWIRE lines, until the v2i is drawn. With them on the 8x oscillator, signoff sim
  v2i_ac at tt / ss_hot / ff_cold: peaking 0.00 / 0.00 / 0.19 dB, lag 30.4 / 41.1 / 22.3 deg over
  the grid and 5.2 / 7.9 / 3.7 deg inside VL..VH, step overshoot 0.03 % at each corner and 0.06 %
  peak to peak after 400 ns. The copy's cascode loop crosses at 3..16 MHz with 83 deg or more
  (MK1C's eight gates add to XCG), and servo 1 at ss_hot at 12..34 MHz with 82 deg or more and
  12.4 dB at 2.5 MHz (benches/v2i_loop.py).
- The planted fault ring_band_stuck (tests/faults/ring_band_stuck.patch, BAND2's legs never
  switched in) was regenerated against the 8x ring. With it, signoff sim vco gives overlap
  -9.8 / -10.6 / -9.9 % and cover tops of 762 / 633 / 919 MHz at tt / ss_hot / ff_cold, so
  vco_band_overlap fails at every corner.
- v2i lag, attempt 3. Scaling servo 1's whole first stage (tails, pairs and loads, m = 3) gave
  the 29 dB of loop gain at 2.5 MHz from VL to VM at ss_hot and 1.8 deg inside VL..VH there, but
  the servo then crossed at 42..144 MHz over the corners with 40..58 deg of margin, and ITUNE
  peaked 5.9 dB at 112 MHz at ss_hot (5.2 dB at 142 MHz at ff_cold with m = 2). Opened as in
  benches/v2i_loop.py, the loop's phase is already -125..-135 deg at 100 MHz, from Y's pole (R1 / 2
  against MO1's drain and the pairs' gates), the fold nodes and the XRS1 / XCB1 doublet. Without
  XCB1 it fell to -156 deg, so the bypass stays as a lead. The crossover spreads 3.4x because above
  XCB1's corner the loop follows MO1's undegenerated gm (1/T in weak inversion, 1.7x from ss_hot to
  ff_cold), because both pairs conduct near VM, and because MO1 nears triode at the top.
- The degeneration has a narrow window. Y must follow VCTRL up to VH + 0.1 V (0.84 VDD at
  ss_hot), and ITUNE(vdd)/ITUNE(VH) must stay near 1.18 or below at ss_hot, where the divider's
  margin was the tightest (1.177 at a ratio of 1.139, f ~ ITUNE^0.65). XRS1 at 4.2 um gave 1.19
  and 4.7 um gives 1.15, which still leaves MO1 only about 0.08 V of Vsd at VH + 0.1 V at ss_hot.
  There its gain falls, and the copy's cascode loop (crossing at 3..16 MHz) cannot hold A at Y at
  2.5 MHz, so MO1C's current no longer follows MO1's in phase.
- Kept in the product: the tails doubled (NMOS 6 uA, PMOS 20 uA, pairs and loads unchanged),
  XRS1 4.7 um (XRS1C 9.4 um) and XCO1 0.45 pF against the peaking. signoff sim v2i_ac at tt /
  ss_hot / ff_cold: lag over the grid 22.5 / 29.7 / 12.8 deg (30.4 / 41.1 / 22.3 before), inside
  VL..VH 4.1 / 7.1 / 3.0 deg, at VM 2.6 / 3.9 / 1.9 deg, peaking 0.00 / 0.00 / 0.81 dB (0.19 at
  ff_cold before, band 0 at 0.965 V), step overshoot 0.0 / 0.0 / 4.7 %, 0.05..0.07 % peak to peak
  after 400 ns, ITUNE(vdd)/ITUNE(VH) 1.150 / 1.149 / 1.145. Servo 1's loop gain at 2.5 MHz at VL,
  VM and VH is 13.7 dB or more at ss_hot and 23.0 dB or more at ff_cold (benches/v2i_loop.py).
  ITUNE at VL, VM and VH in band 8 at tt moves by +0.44, +0.12 and -0.09 %. signoff sim vco
  --corner ss_hot: vco_rail_margin 1.316, cover 261..1351 MHz, overlap 11.8 %.
  The blocks bench at tt stopped under signoff on this tree (a reached-channel word of
  10.000000000000023 from np.arange in benches/blocks.py), so it was run by hand from a copy
  that drops words above the window's end: jitter_frac 21.12 ps (21.20 before, v2i 6.69
  against 6.99 ps), pm_min 58.8 deg (58.5), ref_spur -40.6 dBc (-41.7).
  signoff sim vco --corner tt: cover 289.2..1712 MHz, overlap 15.3 %, band step 1.038 and
  rail margin 1.451, so the band plan holds; the v2i draws 0.76 mW at 1001 MHz against 0.73,
  ITUNE included.
- With the ITUNE transfer written as wc (1 + s tau) / (s^2 tau + s + wc), where tau is Y's time
  constant, the lag at 2.5 MHz is about (f / fc)(1 - wc tau), and peaking under 1 dB needs
  wc tau below about 0.65 at the fastest point. With the 3.4x spread, 2 deg inside VL..VH needs
  Y's pole near 400 MHz, and VH + 0.1 V at ss_hot needs MO1 saturated there, which the bound on
  ITUNE (L1) does not allow with a resistive degeneration. The lag stays open after three
  attempts (signoff/pending, v2i_lag). A constant-gm first stage switched with BAND3, a smaller
  MO1 with a lighter Y, and an ITUNE bound that does not take MO1's headroom are what is left.

### modulator
- MASH 1-1 figure hid the spikes: taking the smallest peak over DC words gave 0.6 dB, because on most words the chirp F C(n,2) sweeps the band. Fix: the sweep includes words of few significant bits (half, quarter and eighth fractions, real channels), and the figure is the largest peak over words, as the row's "largest bin" reads; those words show 15-28 dB, the others 0.6-2.8 dB (benches/mash.py prints each word).
- Residue flatness was tight on binary-fraction words: 2.2 dB of the 3 dB limit at the 2^20 window, because the dither's second sum sweeps the band once every 2^21 edges (1.1 dB at 2^21). The window stays the limit's 2^20.
- Demo deck could not find the project root under tools/ngrun (ngspice lowercases `set ROOT`, and sourcepath's last entry becomes a kit folder once .lib lines are read). Fix: the deck searches sourcepath with fopen for rtl/mash111.sv. A failed meas past the end of the run also voided it; the run ends at 290 ns.
- cocotb all-X start test passed only when run first (the tests share one simulation); it is first.
- The three accumulators are pipelined (each adds the previous stage's registered residue) so the longest path is one 20-bit add within CLK_DIV's 4.0 ns; the combination carries the matching delays, y = z^-2 c1 + z^-1 (1-z^-1) c2 + (1-z^-1)^2 c3, latency L = 2, Nint delayed by 2 (R2).

### model
- icp_for_fc first gave fc = 0.41 MHz for a 1.9 MHz target. Cause: an extra 2 pi (Kvco is in Hz/V: Icp = 2 pi N fc / (Kvco |Z|)). Fix: the formula; a test checks that fc comes back exactly.
- The first closed-loop step responses were slow and inaccurate. Cause: lsim wants even time steps, and with two Pade delays the companion-form matrix exponential was off by 2.4e-4 (NaN at order 6). Fix: residues of the closed-loop poles, converging with the Pade order (4e-7 at order 4).
- A false 45 % disagreement on the word step. Cause: a pattern of fifteen 8s and one 9 leads the ideal ramp by 7.5 cycles, and a whole-integer step is large-signal. Fix: small-signal agreement checked with a reference-frequency step (0.3 %), the word step by its final value.
- Sampling delay: the exactly sampled edge model matches the linear loop with no sampling delay (0.09 %) rather than with Tref/2 (8.5 %). The phase margin keeps the architecture's definition (Tref/2 included), which reads about 3.4 deg low.
- Design check (python -m model.linear, model figures, no corner): Kvco 300 MHz/V, N 8, Td 6.5 ns: Icp 29.8 uA for fc 1.9 MHz, pm 59.5 deg; RC x1.21 re-trimmed 58.2 deg; worst of RC +-21 % with fc +-12 %: 56.5 deg (the plan's 57.6 deg is short by 1.1 deg, still 1.5 deg above the 55 deg row).

- Loop gain after trim: the pump's charge a cycle settles over about ten cycles after its phase
  error changes. Read on errors that change sign every cycle it is about 0.82 of the DC current,
  and a trim on that reading ran the loop about 1.2x faster than the model and the datasheet said.
  Fix: the blocks bench reads the gain with each error held 16 cycles about the lock point (0.97..0.99
  of the DC current), and the trim (1.02 uA a code, numerator 27892 in rtl/trim.sv and
  model/control.py), the model and the packaged model take that reading. The settling run at tt
  agrees with the edge model on an ideal pump at the settled gain within 6.1 % on the phase step
  and 4.5 % on the frequency step, against 14.0 % and 9.8 % at the alternating gain (by hand, on
  the loop bench's run). The measured charge curve of the loop bench and the spur sweep already
  rises at about the settled gain near the lock point, since its modulator sequence moves slowly.
- Phase margin with the filter's neighbours (L2): read with the pump and v2i attached, the filter
  carries 180..232 fF at VCP (the pump's new low-pass rppd adds about 90 fF) and 10..16 fF at VCTRL;
  with the v2i's lag the worst margin fell 5.7 deg below the bare filter's, to 53.2 deg at ss_hot,
  and the higher trim would take it to 50 deg. Fix: R3 and C3 at 0.6 of their size (50 k, 75 fF),
  the third pole at 42 MHz; the reference spur's rejection is less, and the ref_spur bench shows
  what is left.
- The loaded filter's operating point at ff_cold, VM, failed gmin and source stepping with three
  copies of the bias block in the deck (a singular matrix at the pump's buffer). Fix: every bias
  block gets the loop bench's starting point.

### cp
The pump steers ICP[5:0] units of 1 uA up to code 32; above 32 it adds almost no current. The PMOS source units mirror IREF_CP (10 uA, sourced into
the port) down to 1 uA through a self-cascoded NMOS mirror and a PMOS diode on PB. The NMOS sink
units take their gate NBR from a replica loop: a 2-unit copy of the pump whose middle node REP the
amplifier RA holds at the low-passed VCP (VCPF, 1 Mohm and 0.5 pF, about 500 ns), so that the sink
equals the source at the mean VCP. The lv NMOS has strong DIBL (+25 % over 0.2..1.0 V even at
L = 4u) while the PMOS is flat within a few %, so the PMOS sets Icp and the NMOS follows it. A bleed
of 0.25 Icp is drawn from VCP at all times through its own diode NBL.

Every unit's gate stays on its bias line (PB, NBR or NBL), and its drain is steered per bit: the
units of an on bit go to PS, NS or (bleed) VCP, those of an off bit to the dummy node DUM. UP/UPB
and DN/DNB then steer PS and NS between VCP and DUM. DUM is held at VCP by a two-stage rail-to-rail
unity-gain buffer (UGB), so a unit's drain moves by no more than a switch's drop, at a pulse or at
a code change, and its gate never moves.

RA is a rail-to-rail transconductor into NBR with zero output at balance. Its NMOS pair (4 uA
tail, copies 1:3) works above about 0.45 V and can move NBR's current by up to +-12 uA, its PMOS
pair (2 uA tail) below about 0.6 V by up to +-2 uA, against the diode's fixed 4 uA base current.

With FORCE high every bit is off and the forcing buffer FB ties VCP to VL, VM or VH (FSEL 0, 1 or
3, 2). With FORCE low FB's stages are off and its output switch open, with the output parked at
DUM, so the open switch has almost no voltage across it and VCP sees junction leakage only. VHI and
VLO are continuous-time window comparators against VH and VL with about 10 mV of hysteresis.

Headroom sets the topology. At ss_hot (1.14 V) VCP spans 0.185..0.955 V, which leaves 185 mV for a
unit and its switches, so the pump has no cascodes, the long-L units run in weak or moderate
inversion, and every switch is a transmission gate (the NMOS half conducts at low VCP, the PMOS
half at high VCP). The estimated wire loads (CW*, 0.2 fF/um) stay on the schematic until the pump
is drawn.

- Replica loop stuck at the rail, dummy buffer unbiased. Cause: the IB_UGB bias diode sat on an internal net name, not on the port. Fix: the diode is on the IB_UGB port node.
- -25 mV dummy-node offset. Cause: an internal buffer node named UPB was shorted to the UPB port. Fix: internal nodes renamed; no port name is reused inside a cell.
- Replica node 40-75 mV from VCP, up to 3.5 % mismatch at tt. Cause: the replica amplifier's output current was one-sided, so balance needed a standing input error. Fix: a balanced transconductor with zero output at balance, plus a fixed 4-unit base current.
- Dummy buffer ringing (8-12 dB peaking). Cause: the dummy node carries every unit's drain (about 0.5 pF), not 50 fF. Fix: ng = 2 units, 110 fF Miller capacitor with a 7 k rppd nulling resistor, moderate-inversion load, capacitor-boosted load gate.
- Forcing error -28 mV at VH, +21 mV at VL. Cause: a single-stage buffer with too little gain against the lv NMOS's DIBL. Fix: a two-stage Miller buffer; error -2..-6 mV.
- Forcing buffer leaked 37-64 nA at 27 C with FORCE low (an lv NMOS at Vgs = 0 passes about 1 nA a square). Fix: an output switch, the output parked at the dummy node.
- A 20 mV step on VCP at FORCE release: the 2 pF Miller capacitor tied to VCP was pulled when the first stage parked at VSS. Fix: the capacitor reaches VCP through its own switch and is parked at the dummy node (0.04 mV).
- Step follow slowed from 2.4 to 3.1 ns by that 2 pF parked through a 10 k switch. Fix: long-L park switches (about 0.2 M).
- Bench: tt figures ran on the ss_hot header when corners ran in parallel threads sharing POISE_CORNER. Fix: each deck gets its corner's header explicitly. "timestep too small" at the end of some transients (end time and max step pairs). Fix: 10 ps max step and an end 0.37 ns after the last whole cycle.
- Misses against the architecture (benches/cp_meas.py, tt / ss_hot / ff_cold): charge per ps of phase error 27-29 uA against Icp 31-35 uA, static phase offset 19 / 12 / 34 ps (the dummy node droops ~45 mV in a one-sided 200 ps window); UP/DN mismatch 3.73 % at ss_hot near VH + 0.1 (3 %); dummy-node offset 11.2 mV at ss_hot, 10.1 at ff_cold (10); 90 mV step follow 4.86 ns at ss_hot (2); leakage 1.25 nA at 125 C (1); Icp 3-4 % above ICP x IREF_CP / 10 uA from the reference mirror.

### vco bench and the stuck band switch
- CI's first run: the planted stuck band switch (tests/faults/ring_band_stuck.patch) crashed the vco
  bench at ff_cold instead of failing its overlap: band 4, which with BAND2 stuck is band 0, ran far
  slower than the hint taken from band 3, so after three shortened retries its measurement fell out
  of the run ("meas ... out of interval") and the bench exited 2. A crash is no catch. Cause: the
  bench trusted its neighbour's hint for the run length. Fix: a band whose hinted measurement fails
  is measured again from a coarse run of its own (benches/vco.py, measure_band).

### vco bench: the bias block, drift and Kvdd (T14, L7)
The vco bench now takes IB_V2I and IB_RING from the bias block, and VCTRL follows its taps
(VL + (VH - VL)(2x - 0.5) for a point at x of vdd, so VM at 0.5 and the rail at 1), so cover and
overlap include the bias block's spread. The divider chirp drives the MMD through a copy of the
ring's output stage and P through kit buffers, as the divider bench does. Figures
(`signoff sim signoff/poise.toml vco --corner C`):

| figure | tt | ss_hot | ff_cold | ideal sources before (tt / ss_hot / ff_cold) |
|---|---|---|---|---|
| cover, MHz | 298..1730 | 268.5..1366 | 338.6..2216 | 298..1731 / 267..1364 / 340..2220 |
| least overlap, % | 14.46 | 11.26 | 15.75 | 14.5 / 11.7 / 15.6 |
| divider top, MHz | 2687 | 1903 | above 3680 | |
| f at VCTRL = vdd, band 15, MHz | 1836.5 | 1439.1 | 2357.5 | |
| div_top_margin | 1.463 | 1.323 | 1.561 | 1.332 / 1.174 / 1.450 |
| ngspice CPU, s | 700 | 738 | 598 | 12..15 minutes a corner (CI, before the pools) |

The drift and Kvdd rows of that run (rppd alone in R1 and R2, the oscillator before its 8x scale)
read 11.64 / 14.48 / 18.62 % and 1046 / 992 / 1201 MHz/V. They are replaced by the table below.

Drift is band 8 at VCTRL = VM of each supply (1.14, 1.2 and 1.26 V, never outside), at -40 C,
the corner's temperature and 125 C, against the corner's temperature at the same supply. Since
the temperature-compensated R1 and R2 (next section) it is a project row, vco_drift (at most 5 %).
Kvdd is a 50 mV supply step at fixed VCTRL (VM of the corner's vdd), up from the corner's vdd or
down from 1.26 V, so both supplies lie inside 1.14..1.26 V; the bench prints them as kvdd_from_v
and kvdd_to_v. A first tt run stopped on a singular matrix at the bias block's ladder, so the
bench carries the nodeset of benches/pfd.sp.

| figure (`signoff sim signoff/poise.toml vco --corner C`) | tt | ss_hot | ff_cold |
|---|---|---|---|
| drift at 1.14 / 1.2 / 1.26 V, % | 3.09 / 1.47 / 0.09 | 1.70 / 2.07 / 1.94 | 1.63 / 0.75 / 2.82 |
| drift_pct_max, % (rppd alone, same bench) | 3.09 (9.01) | 2.07 (12.81) | 2.82 (12.70) |
| Kvdd, MHz/V | 871 | 798 | 943 |
| Kvdd's supplies, V | 1.2 to 1.25 | 1.14 to 1.19 | 1.26 to 1.21 |
| held channel, VCTRL at the corner's vdd, V | 0.561..0.639 | 0.540..0.600 | 0.584..0.676 |
| held channel, least distance to VL or VH, mV | 208 | 255 | 262 |

With rppd alone the same decks gave Kvdd 867 / 873 / 849 MHz/V (the drift grid alone at each
corner, by hand). Kvdd follows the frequency, which the new resistors move by -6 % at ss_hot and
+6 % at ff_cold (next section). At tt the oscillator still
runs fastest hot at 1.14 V (+3.09 % at 125 C, -1.86 % at -40 C), and at 1.26 V it is flat.

#### A held channel over temperature (P4)
A channel locked at some VCTRL keeps its frequency while the die heats or cools, so the loop
moves VCTRL by the oscillator's drift over the band's slope. model/held.py takes the drift grid
and band 8's slope at VM and finds the VCTRL that a channel locked at VM at -40 C, or at 125 C,
needs at each temperature and supply. The bench prints held_vctrl_min and held_vctrl_max at the
corner's vdd and the least distance to VL and to VH at any supply. Over -40..125 C the worst is
208 mV inside the window at tt (1.14 V, locked at 125 C and cooled to -40 C), so a channel
held at VM never reaches VHI or VLO. The grid has three temperatures, and between them the
drift is taken to be monotonic.

A channel near a band edge has far less room. Calibration accepts a band only while the
channel lies 3 % inside f(VL) and f(VH) of the calibrated table (R3's guard), and the window
comparators trip within 12..18 mV of the live taps (row cp_window, at most 30 mV). At band 8
near VL (844 MHz at VL, 949 MHz at 0.375 vdd, tt) 15 mV is about 1.2 % of frequency, so a
channel at the guard's edge reaches VLO or VHI after about 2 % of drift against its calibration
temperature. The compensated oscillator drifts up to 4.95 % from -40 to 125 C (tt, 1.14 V),
so such a channel calibrated cold can be relocked near the hot end. The live watch then does
what it was built for: OE goes low, seq acquires the adjacent band (about 5 us of forcing and
the lock), and OE returns high (doc/logic.md, HOLD). A channel 2 % or more inside the guard is
never relocked over the range.


### v2i: temperature-compensated R1 and R2 (L7)
At fixed ITUNE the ring runs faster hot, and with R1 and R2 in rppd alone (+170 ppm/K) band 8 at
VM ran from -6.7 to +9.0 % against 27 C at 1.14 V (tt), and 12.8 % from end to end at ss_hot.
We now make R1 and R2 rise with temperature, so that ITUNE falls as the ring speeds up. Each
resistor, and each of its BAND3 segments, is an rppd part in series with an rsil part (+3100
ppm/K) that carries 0.4 of its resistance at 27 C:

| part | rppd (w 1u) | rsil (w 0.5u) | at 27 C, tt |
|---|---|---|---|
| R1 / 2, upper bands | XR1, l 22.39u | XR1S, six legs of 47.23u | 9704 ohm |
| R1's second segment | XR1D, l 2.98u | XR1DS, l 40.06u | 1393 ohm |
| R2, lower bands | XR2, l 27.19u | XR2S, seven legs of 49.10u | 11760 ohm |
| R2's second segment | XR2D, l 4.57u | XR2DS, two legs of 29.78u | 2074 ohm |

Every value at 27 C tt is the old one within 0.3 ohm, so the band plan, Kvco and the ICP codes
hold at tt. R1 in the lower bands now goes from 10128 ohm at -40 C to 12579 ohm at 125 C
(about +1470 ppm/K). Since every part has the same share, R2 / R1 and the BAND3 ratios hold
within 0.1 % over -40..125 C and over the res_bcs and res_wcs corners, as before (R2 / R1 in the
lower bands 1.058..1.061). The share was chosen from the drift grid alone (a share of 0.4 gave
3.09 / 2.07 / 2.82 % at tt / ss_hot / ff_cold). A larger share helps tt at 1.14 V, where the
oscillator is still faster hot, and hurts ff_cold at 1.26 V, where it is already slower hot.

Two side effects must be kept in mind. The rsil sheet spreads by 14 % at the kit's corners
against 10 % for rppd, so R1 moves 1.5 % against R_ref of the pump's bias. And R1 now follows
temperature, so at the corners' own temperatures R1 is 13 % higher at ss_hot and 10 % lower at
ff_cold than before, and band 8 at VM runs 6 % slower at ss_hot and 6 % faster at ff_cold. The
vco rows still hold (`signoff sim signoff/poise.toml vco --corner C`):

| figure | tt | ss_hot | ff_cold | before (CI vco, tt / ss_hot / ff_cold) |
|---|---|---|---|---|
| cover, MHz | 288.4..1713 | 239.6..1285 | 342.8..2278 | 288..1713 / 260..1353 / 316..2164 |
| least overlap, % | 15.72 | 12.50 | 18.53 | 15.7 / 12.4 / 18.7 |
| band_step_min | 1.038 | 1.036 | 1.040 | 1.038 / 1.035 / 1.041 |
| div_top_margin | 1.461 | 1.358 | 1.517 | 1.463 / 1.323 / 1.561 (table above) |

The cover's top at ss_hot (1285 MHz) is now under the 1333 MHz that the drawn ring at 0.75 of
the schematic needs, where it was 1353 before. Before, the same top was missed only at the
ss, -40 C crossing (1272 MHz, L16), and the compensation makes ss_hot look like that crossing.

The rsil strips carry about 0.095 fF a micrometre (the kit's area and fringe terms, half at each
end): 27 fF along XR1S and 33 fF along XR2S. They sit below the rppd parts, so Y sees 5.3 fF from
its string at 10..100 MHz against 2.7 fF before (AC of the strings alone), and Z 4.9 against
3.3 fF. Beside Y's 6 fF wire load and the pairs' gates this moves little (`signoff sim
signoff/poise.toml v2i_ac --corner tt`, before on the previous commit and after):

| figure | before | after |
|---|---|---|
| peaking, dB | 0 | 0 |
| lag at 2.5 MHz over the grid, deg | 30.44 | 30.43 |
| lag inside VL..VH, deg | 5.40 | 5.38 |
| ITUNE/VCTRL at 100 MHz, dB | -3.19 | -3.13 |
| step overshoot / ringing after 400 ns, % | 0.031 / 0.065 | 0.031 / 0.067 |
| ITUNE(vdd) / ITUNE(VH) | 1.134 | 1.134 |

- The first v2i_ac run on the new strings stopped on "singular matrix: check node
  n.xv.xr1s.nr1#i1" in bands 7 and 15. Every operating point of that bench falls back to gmin
  stepping, and its first Newton steps now and then left a link between two resistors (R1P,
  R1Q, R2P, R2Q) without any conductance, which the bench counts as a failure. Straight strips in
  place of the bent ones only moved it to other points. Fix: an antenna diode (dantenna, reverse
  biased) on each link gives it a junction and so a gmin path; it leaks picoamperes against the
  string's 50 uA. No warning since at any band.

#### Drift, attempt 2: a larger rsil share (L7)
On the quarter bands (twice the ring's legs) the share of 0.4 left vco_drift at 5.71 % at
ss_hot (signoff run --only spec by hand on commit 08d98b8 stopped the vco bench at its time-out,
so the grid below comes from the bench's own drift() on band 8 alone, tools/drift_grid.py at each
corner by hand; the 0.45 and 0.5 rows from the same code on copies of the tree):
the quarter bands' ring runs faster hot at low supply at every corner, by more than before.

| share of rsil | tt | ss_hot | ff_cold | worst point |
|---|---|---|---|---|
| 0.40 (commit 08d98b8) | 3.70 | 5.71 | 2.34 | ss_hot, -40 C, 1.14 V: -5.71 % against 125 C |
| 0.45 | 3.03 | 4.40 | 3.49 | ss_hot, -40 C, 1.14 V |
| 0.47 (now) | 2.77 | 3.88 | 4.00 | ff_cold, 125 C, 1.26 V: -4.00 % against -40 C |
| 0.50 | 2.39 | 3.09 | 4.75 | ff_cold, 125 C, 1.26 V |

The supplies pull apart: at 1.14 V the ring runs faster hot, at 1.26 V slower, by 4.5..5 %
between them at every corner, so one share only trades ss_hot's low supply against ff_cold's high
one, and 0.47 sits near the balance (4 % each way). Every part keeps its resistance at 27 C, tt
within 2 ohm (lengths on a 10 nm grid: R1 / 2 9702.8 ohm against 9704.4), so the band plan at tt
holds; R1 / 2 now runs 8717..11199 ohm over -40..125 C (+1550 ppm/K, +1345 before), so the
corners' own temperatures move the bands a further 1..2 % (slower at ss_hot, faster at
ff_cold). The drift row was the third of the oscillator's misses; it is met here by the grid
alone, and the vco bench in CI gives the row.

### cp: charge with memory (L3)
- With the real filter each pulse steps VCP by about 90 mV on C2, which then relaxes through R1,
  and over a block of equal cycles VCP's mean moves by about 110 mV. The replica amplifier read
  raw VCP and its 4 uA tails could move the sink bias by up to 8 uA, so the six -3 ns cycles after
  a +3 ns block gave -10.9 up to -107 fC at tt. Fix: the amplifier reads VCP through a 1 Mohm
  rppd and 0.5 pF (500 ns), and its 1 uA tails limit the correction to +-25 %. The charge bench
  (benches/cp_charge.py) gives a memory of 4.75 / 3.69 / 4.97 % at tt / ss_hot / ff_cold against
  55 % before at ss_hot. With R3 and C3 resized afterwards (50 k, 75 fF), the one change to the
  bench's deck since, CI read 4.89 / 3.75 / 5.16 %: ff_cold misses the 5 % row (signoff/pending).
- The pump's own junctions and gates at VCP (163..172 fF) discharge while VCP relaxes, which on its
  own reads as 10 % memory over a block of equal cycles. The bench fits that capacitance and counts
  it with the filter (L2's point), prints the figure at the pump's output beside it (13..15 %), and
  fails on a fitted value outside 0..1 pF.
- The repair costs match: with the 1 uA correction the UP/DN mismatch at VH + 0.1 V is 3.54 % at
  ss_hot and 3.05 % at ff_cold (3.10 / 1.16 % before); 2 uA tails give 3.02 / 1.71 % but 5.6..6.3 %
  memory at tt. Ten fixed-seed mismatch samples at tt give 1.71..4.50 %, five over 3 %: the
  replica's units set every sink unit, so their random mismatch reaches UP/DN directly. A larger
  replica or a trim is the lever for both.
- UP/DN match, attempt 2. The larger part of the error was systematic: the replica amplifier
  held REP at the low-passed VCP only to within its input error, 40 mV low at tt and 37 mV at
  ss_hot near VH + 0.1 V, where the units' currents slope steeply (sources near triode, sinks with
  DIBL); at ss_hot its NMOS pair was also in triode under 2u PMOS load diodes. Fix, by widths and
  m alone (the pump keeps its 214 devices): NMOS tail 4 uA with a 4u pair, 8u load diodes copied
  1:3 into NBR on both sides so the output stays zero at balance, PMOS tail 2 uA with an 8u pair,
  and 2.4 pF at REP to hold the faster loop's peaking at 3.8 dB or less. REP is now within 12 mV
  of VCP; signoff sim cp 0.44 / 1.34 / 0.37 % at tt / ss_hot / ff_cold, ten samples at tt
  0.39..2.55 % (1.49..3.25 % before, on the bleed's circuit). The rest is the 2-unit replica's
  random mismatch (sigma about 1.2 %). Costs: 16 uW of idle power at tt, and memory at ff_cold
  4.40 % (3.51 % before; cause not examined).

### cp: code steps in lock (T3)
- A one-code ICP step in lock starved the pump. Each bit switched its units' gates between a rail
  and the bias lines, so turning bit 5 on hung 256 um2 of gate on PB, NBR and NBL, which are fed
  by 4..5 uA. With VCP held at VM, UP 2.6 ns and DN 0.2 ns a cycle, the bias block live and the
  code changed 5 ns before an UP pulse (at ss_hot, a scratch deck with the stimulus of the
  step-charge deck as of commit a156e65, `--charge 31 32`, and the pump of commit 00f60e7), the step
  31 -> 32 put -71 fC into VCP in its first 10 ns and +329 fC after 1 us (positive raises VCP;
  the review quotes the opposite sign), with PB 192 mV off for about 0.3 us; 23 -> 24 gave -18 fC
  and +70 fC. The starved bleed outweighs the starved UP units. Fix: every unit's gate is tied to
  its bias line for good, and each bit steers its units' drains with two transmission gates, to
  PS, NS or VCP while on and to DUM while off. The same steps now give +2.9 fC in 10 ns and
  +2.6 fC after 1 us (31 -> 32) and +0.7 / +0.4 fC (23 -> 24), with PB, NBR and NBL within 1.6 mV.
- The bit switches are sized per unit (0.3 um NMOS and 0.6 um PMOS a unit, 0.13 um long), so each
  bit drops the same few mV and an off unit's drain sits within a switch drop of where it sits on.
  The bleed's switches carry a quarter of a unit's current and are an eighth of the width.
- Costs. The pump has 263 MOS devices against 227, plus 17 wire-load capacitors. Every unit now
  draws its current, the off ones into DUM: idle power at code 32 is 312 / 296 / 349 uW at tt /
  ss_hot / ff_cold (benches/cp.sp), 31 uW more than before at ss_hot. DUM now also sinks the off
  bits' bleed (up to 16 uA with every bit off), so the buffer's offset over VL-0.1..VH+0.1 grew from
  12.8 to 15.2 mV at ss_hot (the architecture's 10 mV was already missed). EN low draws 0.234 uA
  at tt (0.215 before) and 1.40 uA at ss_hot (1.21 before, printed only): the added switches'
  junctions. The leakage into VCP with every bit off and FORCE low fell from 67.2 to 1.78 nA at
  ss_hot (`tools/ngrun tests/cases/cp_leak.sp --corner ss_hot`, the old figure on commit
  00f60e7's pump): the off bits' bleed devices no longer sit on VCP.
- Tried and not kept: the off bits' bleed into VDD through one PMOS each, which takes the bleed's
  standing current off DUM and saves six devices. The bleed drains then swing between VDD and
  VCP at every change, and 31 -> 32 put +81 fC into VCP within 10 ns at ss_hot (`--charge 31 32`),
  against +2.9 fC with the drains on DUM.
- With DUM carrying the off bits' bleed, the operating point of the cp_step deck at ss_hot hit a
  singular matrix in the bias block before gmin stepping solved it (ngspice prints it, and
  spicelib fails the run). A nodeset on xcp.dum at the filter's start voltage avoids it, but at tt
  with code 31, and at ff_cold, the same nodeset gave an operating point that moved VCTRL by
  -101 and +78 mV before the first REF edge (the bleed alone moves it about 20 mV), and the loop's
  start then read as 448 ps at the step. The bench now tries without the nodeset first, starts
  the detector reset (a nodeset on UP and DN), and prints VCTRL's move before the first REF edge
  beside the figures. The old pump did not need the nodeset.
- The loop bench for it is cp_step (benches/cp_step.py): the settling run's deck and set-up
  (band, fit, divider latency) at the integer word 8, with a d_fdiv divider in place of the
  modulator, REF at the bleed's lock point from the first cycle, and the filter at the fitted
  VCTRL corrected once by the start's measured frequency. Two runs a corner, side by side:
  23 -> 24 -> 23 and 31 -> 32 -> 31, each code held 1 us after 0.5 us of lock, the bits through
  kit clock drivers 0.2 ns after REF's rising edge (the sequencer's flop). Each step's phase move
  is taken against the ten cycles before it, and its 100 ns and 1 us mean frequency against the
  target, so whatever is left of the start counts against the step. It took 15..18 minutes a
  corner with one worker here (two runs of about 7 minutes and the set-up); two workers should
  bring it near 11.
- signoff sim cp_step (200 ps, 0.1 %): 35.8 ps and 0.028 % at tt, 95.8 ps and 0.083 % at ss_hot,
  61.0 ps and 0.027 % at ff_cold. The worst is 31 -> 32 at ss_hot (+95.8 ps, +0.083 %); the other
  steps there move 7..20 ps, and at tt 5..36 ps. At ff_cold the operating point leaves VCTRL
  58 mV off before the first REF edge with or without the nodeset, the phase still drifted 52 ps
  in the ten cycles before the 31 -> 32 step, and that drift is most of its figure. The ss_hot and
  ff_cold figures are from the bench with the nodeset always on (commit 6601187); at ss_hot the
  bench now takes the same nodeset once its first try fails. The bench as committed gives 60.3 ps
  and 0.030 % at ff_cold.
- What is left is the swap itself. A change lands in the UP pulse, and each bit's enable gates
  (a 0.6 um NAND and a 0.3/0.6 um inverter) drive its switches' gates, which grow with the bit
  (about 120 um of gate for bit 5): bit 5 comes on more slowly than bits 0..4 go off, and the
  pulse loses charge. With the code changed 0.2 ns into UP through kit drivers, 31 -> 32 puts
  -27.4 fC into VCP at ss_hot (`benches/cp_step.py --charge 31 32 --corner ss_hot`), against
  +2.9 fC 5 ns before UP. Enable gates scaled with each bit (m = 2^k) are the lever: -12.5 fC on
  the same deck, run by hand because its operating point went through a singular matrix (node uz
  of the buffer) before gmin stepping solved it. Not in the product, since every bench would have
  needed the same check.
- The settling run at tt on this pump (signoff sim loop) locked at 0.196 ppm over its window
  (read from the partial raw) but stopped at 4.032 us, 0.47 us after the word step, with
  "timestep too small" in the middle of a cycle and no edge near. Cause not found (signoff/pending,
  cp_loop_stop).
- The rows the pump held are kept (signoff sim at tt / ss_hot / ff_cold): cp_updn_match 0.55 /
  1.16 / 0.49 %, ten samples at tt 0.76..1.92 %; cp_memory 2.19 / 2.55 / 3.02 % (3.35 / 1.40 /
  4.40 before; the sink bias line now carries all 63 units' gates at every code); cp_window
  12.1 / 15.6, 12.3 / 17.8, 11.5 / 13.4 mV (VHI / VLO); en_low_current 0.234 uA at tt.

### cp: pump noise (issue 14)
The blocks bench's pump share comes from benches/noise.py (pump_noise). With VCP held at the noise
channel's VCTRL (0.536 V and code 22 at tt) and the bias block live, `.noise` of the current into
VCP runs three times: idle (the bleed and the replica only), with UP on and with DN on. The model
takes the idle state at full duty and each of the other two as its excess over idle, white noise
weighted by the on-time d and flicker by d^2. At tt d_up is 0.260 (the bleed's lock point of
2.39 ns plus the 0.21 ns reset overlap) and d_dn is 0.021. tools/pump_noise_split.py runs the same
deck, or reads its raw files, sums the devices by group and passes each group through the model's
loop shape; `--share` scales the parts to the figure the bench printed. The split of the 6.09 ps
at tt on commit 254cfd2 (`.venv/bin/python tools/pump_noise_split.py --raw
build/sim-blocks-tt/spec/blocks/tt/noise/pump --code 22 --icp 18.405e-6 --d-up 0.260209 --d-dn
0.0210308 --kvco 570e6 --filter 11.0147e3,40.0156e-12,1.25e-12,50.41e3,0.0777e-12 --latency
1.387e-9 --share 6.08867` on the bench's own run, with the integer channel's Kvco, since the bench
prints none for the noise channel) is:

| group | idle, ps | UP, ps | DN, ps | white, ps | flicker, ps | total, ps | of the square |
|---|---|---|---|---|---|---|---|
| reference path (IREF_CP, NMOS mirror, PB diode) | 1.69 | 3.44 | 1.61 | 4.08 | 0.79 | 4.16 | 47 % |
| replica loop on NBR (RA, replica units, NBR diode) | 0.14 | 0.06 | 3.75 | 3.75 | 0.12 | 3.75 | 38 % |
| bleed (its 5 source units, NBL diode, bleed units) | 1.74 | 0.06 | 0 | 1.70 | 0.38 | 1.74 | 8 % |
| source units | 0.06 | 1.59 | 0.08 | 1.58 | 0.20 | 1.60 | 7 % |
| sink units | 0 | 0 | 0.33 | 0.33 | 0.01 | 0.33 | 0.3 % |
| total | 2.43 | 3.79 | 4.10 | 6.02 | 0.90 | 6.09 | |

White noise sets the share, and little of it is the units' own. The reference path (IREF_CP from
the bias block, the 10:4 NMOS mirror and the PMOS diode) is common to every unit and reaches VCP
in all three states, and PB's pole (about 3 MHz) passes it across the loop's bandwidth. The
replica loop's noise reaches only the sink units, but the NBR diode copies it 5.5:1 at code 22:
below the replica loop's bandwidth it is the 2-unit replica's own noise, above it RA's output
current noise (about 7 uA each way through NBR at balance), which peaks at 1..10 MHz (19 pA/rtHz
at 1 MHz with DN on against 8 with UP on). So DN's state weighs 45 % of the square with an on-time of 2 %.
The bleed is 1.74 ps of the 6.09, and flicker 0.90 ps.

Note that the estimate is conservative for the reference path. Its noise is slow against a 10 ns
cycle and common to UP (sourced) and the bleed (drawn), whose charges cancel in lock (Icp d_up is
about I_bleed), but the model sums the states as independent and weights their white noise by d
as if it changed from cycle to cycle. The bench was left as it is.

Three attempts were made, each a low-pass between a shared bias line and the units' gates, since
a unit's gate draws no current and the line's DC is kept. Each was measured at tt with
`POISE_JOBS=3 signoff sim signoff/poise.toml blocks --corner tt --out build/sim-blocks-tt`, and
commit 254cfd2 on the same machine for the first row:

| | change | pump, ps | jitter_frac, ps | fc, MHz | PM, deg | frac_spur, dBc | ref_spur, dBc | jitter_int, ps |
|---|---|---|---|---|---|---|---|---|
| before | commit 254cfd2 | 6.09 | 20.54 | 1.70..2.03 | 58.5 | -38.7 | -41.08 | 12.25 |
| 1 | XRPF 100 k between the PB diode and every PB load, XRNF 100 k between NBR and the sink units' gates (commit 4b0e0da) | 4.42 | 19.53 | 1.63..1.94 | 58.7 | -37.4 | -41.08 | 11.93 |
| 2 | XRPF at 50 k, XRNF 100 k (commit 949f256) | 4.62 | 19.60 | 1.63..1.94 | 58.7 | -37.3 | -41.08 | 11.99 |
| 3 | XRNF 100 k alone (commit 99443aa) | 5.16 | 19.81 | 1.62..1.93 | 59.0 | -36.6 | -41.07 | 12.18 |

- Attempt 1. The sink units' gates (NBRF) sit behind 100 k, about 500 kHz with their 3 pF, and
  the replica sink stays on NBR, so the replica loop is unchanged. Every PB load (source, bleed,
  replica and I0 units) sits behind 100 k from the diode's node PBD, about 330 kHz with 5 pF. At
  power-up PB then settles with 0.5 us, and the blocks bench's pump probe (a transient from 0 V
  with 3 us to settle) read PB 0.6 mV off and a UP/DN mismatch of -0.59 % (0.21 % after 10 us,
  0.27 % before), which the model folds into the fractional spur.
- Attempt 2. XRPF at 50 k (about 650 kHz) settles within the probe (0.28 %). The replica loop's
  part falls from 3.75 to 1.00 ps and the reference path's from 4.16 to 2.61 ps, but the 50 k
  resistor's own noise (kT/C on 5 pF) becomes the largest part, 2.37 ps of the 4.62. It missed the
  stretch row frac_spur_stretch at ss_hot (-39.36 dBc against -40.04 before, same machine), which
  was met, so it was not kept.
- Attempt 3. The NBRF filter alone, to see which filter moved the spur: 5.16 ps, and frac_spur at
  tt -36.6 dBc. The spur follows the sink units' filter, and the PB filter alone would leave the
  replica loop's 3.75 ps. Not kept.
- Tried on the pump deck alone beside attempt 1's NBRF filter, and not counted as an attempt: the
  reference mirror at 10:10 (XMMT, XMMB and XMPB at m = 10) lowers the diode's and the mirror's
  part, but PB's faster pole lets more of IREF_CP's noise through (5.33 to 5.27 ps on the tool's
  unscaled shape).

The spur moves with the charge that the sink units give in the charge deck (cp_charge's deck, which
both the pump's gain and the curve for the fractional spur come from). The deck starts at VDD/2
and VCP drifts 80 mV in its 100 ns; the replica loop slews REP's 2.4 pF along with VCPF and so
lifts NBR by 9 mV, about 10 % more sink current by the last cycle. Without the filter the sink
units follow that at once, and behind NBRF with 0.3 us. So the DN side's charge fell (-77.8 to
-75.4 fC at -1 ns, code 23), and with it the gain per code, from 0.837 to 0.800 uA at tt
(-4.4 %, and fc with it). Whether the spur's
change is the pump's in lock or the deck's start was not settled: a charge deck started with the
replica loop settled at the deck's mean VCP would tell.

Attempt 2's rows at the three corners follow, from the cp, cp_window, cp_charge, cp_step, en_low
and blocks benches (`signoff sim signoff/poise.toml BENCH --corner C`), with the figures before in
brackets (commit 254cfd2 on this machine where run, else the clean-clone CI of commit 7b6a1bb):

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| cp_updn_match, % | 0.57 (0.55) | 1.17 (1.16) | 0.55 (0.49) |
| cp_updn_match_samples, % | 0.70..2.55 (0.76..1.92) | 1.35..2.90 (1.22..2.31) | 0.57..2.81 (0.62..2.20) |
| cp_memory, % | 2.19 (2.40) | 2.03 (2.50) | 1.96 (3.11) |
| cp_window_high / low, mV | 12.06 / 15.62 (the same) | 12.30 / 17.75 (the same) | 11.47 / 13.39 (the same) |
| cp_step_phase, ps / cp_step_freq, % | 64.4 / 0.059 (65.5 / 0.061) | 95.5 / 0.096 (97.1 / 0.093) | 94.5 / 0.033 (58.5 / 0.034) |
| en_low_current, uA | 0.265 (0.261) | | |
| loop_bw_low..high, MHz / PM, deg | 1.63..1.94 / 58.7 (1.70..2.03 / 58.5) | 1.69..2.03 / 56.3 (1.74..2.09 / 55.9) | 1.56..1.82 / 59.6 (1.66..1.93 / 59.7) |
| frac_spur, dBc / ref_spur, dBc | -37.3 / -41.08 (-38.7 / -41.08) | -39.36 / -48.16 (-40.04 / -48.16) | -40.60 / -37.03 (-38.6 / -37.0) |

At ff_cold 89.5 ps of the step's 94.5 is the phase's drift in the ten cycles before the 31 -> 32
step (VCTRL moved 76 mV before the first REF edge), as before (see cp: code steps in lock above).
The charge deck's lower gain takes loop_bw_low at ff_cold to 1.56 MHz against 1.5, and there the
fractional spur moved the other way (-38.6 to -40.60 dBc). The bias bench's deck holds the bias
block and the filter only, so it was not run again. Attempt 1 read the same as attempt 2 on cp,
cp_window and cp_charge (memory 2.17 / 2.00 / 1.94 %), and en_low 0.270 uA. Attempt 3 read the same on cp and cp_window, memory 2.20 / 2.08 / 2.57 %, and
missed cp_updn_match_samples at every corner (4.22 / 4.19 / 4.58 %).

The sample rows move because a device added inside the subcircuit shifts the fixed-seed mismatch
draw of every device after it. With the added resistors moved to the end of the subcircuit, by
hand, so that every other device keeps its draw, attempt 2's samples read 0.74..1.90 % at tt and
1.23..2.31 % at ss_hot, and attempt 3's 0.75..1.90 / 1.23..2.31 / 0.58..2.16 %, which is the
pump of commit 254cfd2 within 0.04 %. So neither filter changes the pump's sensitivity to
mismatch; the ten samples' worst case, though, moves by up to 2.4 % with the draw alone, and the
row's margin rests on the draw (the replica's two units set every sink unit, see cp: charge with
memory above).

The pump in spice/cp.sp stays that of commit 254cfd2, and signoff/pending's pump_noise key holds
the best figure. The next levers are a larger capacitance on PB to VDD (for a smaller resistor at
the same corner: the 50 k's kT/C part falls with it), the sink units' filter once a settled charge
deck shows whether the spur's move is real, and a replica of more units (its noise and its
mismatch both fall).

### ring: output duty (L10)
- The VCO port ran at 44.2 % duty at tt and 43.0 % at ss_hot (band 8, VM), and the outbuf's output
  with the ring driving it at 39.1 / 37.9 %. Cause: the output inverter's 1.5 um NMOS against a
  1 um PMOS gave 131 ps rises against 52 ps falls into the ~28 fF of MMD, retime and outbuf. Fix:
  three inverters with PMOS twice the NMOS (0.5/1, 1/2, 3/6 um): 49.4..51.5 % over corners and
  bands, edges of 32..60 ps, band 8 moved +0.025 %.
- With three inverters after N3 the VCO sat high at the operating point while N1 is held low, and
  the loaded operating point at ff_cold failed after 11 minutes of gmin and source stepping (the
  TSPC cells' dynamic nodes float with their clock held high). Fix: the chain starts from N2, so
  the VCO follows N3 and is low at the operating point, as the loop benches expect.
- The outbuf's bench now takes its input from the transistor ring (benches/ring_duty.py). The
  stopped-clock run was shorter than the ss_hot backstop (OUT clears 7.4 ns after OE) and now runs
  16 ns; in the block deck an OUT edge in progress at 8 ns read a fall time of -901 ps, so every
  edge is timed from its own start.

### logic
- The first ramp (24-bit add, compare, mux in one cycle) needed 7.9 ns on CLK_DIV at the slow
  corner against 4.0 ns, and trim's 40-bit numerator and compare 17.8 ns on CLK_REF. Cause: long
  carry chains in series. Fix: the ramp keeps word and distance as 8 high and 16 low bits with a
  registered carry; trim registers its inputs, forms the numerator in two cycles and divides one
  bit a cycle; calibration stores counts a cycle later and the band scan takes three cycles a
  band. A first timing check outside the flow (yosys onto the kit's slow library, OpenSTA, no
  placement or buffering) still shows CLK_REF -0.64 ns and CLK_DIV -2.8 ns of slack and reset
  recovery of -4.6 / -30 ns, every worst path an unbuffered fanout, which the OpenROAD flow's
  buffering is to close (the flow is not built yet).
- With RST_N set to 0 at declaration the asynchronous-reset flops could miss the edge in Icarus and
  P read X with CLK_DIV dead. Fix: the reset test drives RST_N from X to 0 at 1 ns.
- Two interleaved register arrays overlap in SystemRDL. Fix: one regfile array, CAL[16] at 0x80
  with a stride of 8.
- The reference monitor first took a count other than one REF falling edge in a division cycle
  for a missing or extra edge. A lasting frequency error slips the phase by half a period (about
  170 cycles at 0.3 %) long before lockdet's running difference reaches 4 (about 1300 cycles), so
  the monitor fired first and STATUS read REF_FAULT; lasting_error_0p3_pct_loses_lock and
  lasting_error_1_pct_loses_lock failed. Cause: one count can't tell the two apart, but the cycles
  after it can, since a lasting error steps the count again the same way one period of phase
  later, and an odd edge never does. Fix (doc/logic.md, lockdet): the alarm clears OE at once;
  two steps within 4 cycles are a reference fault with FORCE at once; a net step of 2 within a
  512-cycle watch is a slip, which seq takes as a loss of lock; anything else is a reference fault
  at the watch's end (5.14 us). This covers errors of 0.2..25 % (0.2..16.7 % slow). In the rtl
  bench the worst-phase extra edge moved CLK_DIV by 0.6 ns at 820 MHz; all 43 cases pass.
- The cocotb plant (tests/cocotb/plant.py) moves event by event: the band table at five VCTRL
  points, a tri-state detector with the pfd bench's reset delay, the pump at the code times the
  blocks bench's unit, the third-order filter solved in its modes, FORCE through a 1 kohm buffer,
  the divider loading P at each cycle's first VCO edge with the loop bench's latency, VHI and VLO
  against the taps. A cold start first cost 43 s with REF and every event awaited from Python;
  with REF from a clock in the testbench top and only pin changes awaited, 24..28 s.
- The bench dropped the pin changes that a divider-load event returned, so VHI's fall after a
  recount forced at VH never reached the logic, and a relock climbed to the adjacent band. Fix:
  every event's pins are written.
- The reference monitor fired in lock once the plant had the pump's bleed (T8). With 0.25 Icp
  drawn all through the cycle the loop locks with REF 2.5 ns ahead of CLK_DIV, and the modulator's
  swing carries CLK_DIV across REF's fall, where the monitor counted. Run: the rtl bench's new
  cases on a copy with the last round's rtl/ (commit 00f60e7) and this round's plant, `POISE_JOBS=1
  .venv/bin/python tests/cocotb/run.py BUILD --only logic --filter "holds_7p01|holds_7p1|ramps_10"`:
  holds_7p01_for_100_us failed (LOCK fell holding 7.01), holds_7p1_for_100_us failed (OE fell
  2.4 us into the hold), ramps_10_pct_from_7_up_and_back failed (OE fell). Cause: in lock
  CLK_DIV rises from 2.6 ns before REF's rise to 7.8 ns after it through ramps (Q3), more than a
  period, and no faster clock than REF and CLK_DIV reaches the logic. Fix (doc/logic.md, lockdet):
  both REF edges are counted, the level of half periods less two a cycle is centred on the lock
  point over the first 8 cycles after arming, and the window of three half periods (15 ns) holds
  the whole 10.4 ns range with 2.2 ns to spare. The same cases pass with it: CLK_DIV at -0.18 /
  2.50 / 5.29 ns after REF's rise (least, mean, most) over 100 us at 7.01, -0.16 / 2.50 / 5.21 at
  7.1, and 0.13 / 2.86 / 6.24 and -1.33 / 2.14 / 4.31 ns over the ramps to 7.7 and back. In the
  lockdet bench with CLK_DIV swung by the modulator at 7.01 on a mean of 0.2 and 5.0 ns, an extra
  edge, a runt and a missing pulse raise the alarm 41..51 ns after the edge and REF stopped 54..58
  ns after its last edge; a sweep of the mean over 0.2..5.0 ns for 2000 cycles stays quiet.
- The same three cases on the ss_hot and ff_cold plant sets (run by hand through
  tests/cocotb/run.py's run_one with PLANT_CASE set): the holds at 7.01 and 7.1 pass at both, with
  CLK_DIV -0.16 / 2.51 / 5.28 ns (ss_hot) and -0.19 / 2.50 / 5.31 ns (ff_cold) at 7.01; the ramps
  pass at ff_cold. At ss_hot the change 7.0 -> 7.7 relocks (DRAIN, RECOUNT, VM, CLOSE): 7.0 is
  chosen in band 4 (VM 680 MHz, nearer than band 5's 750), whose 0.97 f(VH) is 758 MHz, so 770 MHz
  does not fit with the guard and seq takes OE low by design. That is the band plan's reach from a
  word 3 % above VM (R3, vco_targets), not the monitor; the ramp back 7.7 -> 7.0 in band 5 keeps
  OE high.
- The new monitor's first cut spoke after 6 cycles with clean clocks. Cause: `4'(a - b)` on 3-bit
  Gray counts widens the subtraction to 4 bits, so a wrap read 15. Fix: the differences in 3-bit
  nets, then added.
- The lockdet bench's REF glitches came 8 cycles after LOCK, inside the monitor's first centring
  window of 16 cycles, which took them in as the centre. Fix: 8 cycles of centring (documented as
  the monitor's only blind time, with the stopped and burst rules still on), and the bench waits
  12 division cycles after LOCK.
- lasting_error_below_the_slip_rate_is_a_fault (0.17 %) ended as a slip in the whole module's run
  and as a fault alone. Cause: the alarm can come on a smaller excursion of the modulator's swing
  than the one that reaches the third step, so the slip verdict's lower edge spreads over 0.16..0.2
  %. Fix: the case runs at 0.12 % (830 cycles a slip), and doc/logic.md gives the spread.
- ref_extra_edge_worst_phase waited for a CLK_DIV edge leading REF by 1.5 ns, which the bleed's
  lock point never gives. Fix: its pulse follows the REF fall after a CLK_DIV edge, so UP runs
  about three quarters of a period, the largest kick one edge gives at this lock point.
- STATUS.OE, TUNE.FORCE and TUNE.FSEL read CLK_DIV flops (T10). The netlist walk in
  tests/test_rtl_lint.py failed on the last round's regs: `alarm_div -> PRDATA`, `fault_div ->
  PRDATA`. Fix: the monitor's alarm, fault and slip go through two CLK_REF flops, and STATUS and
  TUNE read those; the pins still take the CLK_DIV flops.
- yosys's own parser stopped on regs.sv (the package import in the module header), seq.sv and
  cal.sv (return of a conditional) (T11); an import at file scope made Verilator warn IMPORTSTAR.
  Fix: regs names the package's items in full, the functions assign their own names.
- Along a ramp across the band's VM seq drove the trim's code at once: 22 -> 24 on 7.9019 ->
  8.4751 in band 4 at tt (ramp_across_vm_steps_icp_one_code on the last round's seq.sv), since the
  count difference changes with the segment (Q5). Fix: with OE high ICP walks to the trim's code
  one code at a time, at least 32 cycles apart, and SETTLE ends when it is there; model/control.py
  (ramp_codes) does the same.
- Calibration's stop at a VL count of 956 never fires at the real corners (Q4). Calibration now
  refuses a band whose 1.15 x 1.12 x f(VH) exceeds DIVTOP (2430 MHz at reset, the divider bench's
  worst top), as 483 cH > 256 DIVTOP; with the plant's ff_cold table it stops at band 11, and with
  DIVTOP at 1500 MHz at tt at band 7 (cal_refuses_bands_near_the_divider_top). The VL rule stays
  beside it, since tests/test_model.py checks it.
- The new monitor's first cut needed 5.31 ns on CLK_DIV against 4.0 (-1.54 ns; yosys onto the
  kit's slow library with abc -D 4000, OpenSTA, lockdet alone, no wires); the last round's
  lockdet had +1.34 ns. Cause: the level's add, its saturation (a compare driving 18 loads) and the
  centring's 12-bit sum and subtraction in series. Fix: the half periods registered, no
  saturation (the level stops at the first verdict and moves by at most 12 a cycle), the centring
  summed from the registered level and taken off a cycle later: +0.35 ns.
- The rtl bench (57 cases) took 162..175 s with one job over three runs (`POISE_JOBS=1 signoff sim
  signoff/poise.toml rtl --out build/so-rtl -j 1`, 0 failures); the 43 cases before took 141 s the
  same way (tests/cocotb/run.py). tests/cocotb/run.py takes POISE_JOBS (at most 2) for its simulations.
- CLK_DIV missed 4.0 ns at the slow corner with the 5 % derate (T9). The review measured -1.55 ns
  on acc2 + acc3 -> c3 -> y -> P, -1.27 ns on the dither add chained into the first accumulator
  and -1.29 ns on the ramp's compare driving about 60 flops. Cause: two carry chains in series
  in the modulator (frac + d - d[n-1], then the first accumulator), the 5-bit y sum behind c3,
  and in the ramp a 16-bit compare and an up/down adder feeding the step's muxes in the same
  cycle. Fix, with L = 2 and the bit-exact model kept: the dither enters the first adder through
  a carry-save row (acc1 + frac + (2^21 - 1) + d + ~d[n-1], so the row is XNOR and OR, ~d[n-1]
  fills the carry row's free LSB and d is the carry-in); every accumulator is a Kogge-Stone
  adder; P takes c3 by carry-select between base and base + 1, where base is formed from Nint
  and the delayed carries beside it. The ramp holds its step operand (rate or ~rate) in a
  register from MEASURE, so each low-half add is one prefix adder on registers, and whether the
  next cycle takes a whole step is registered a cycle ahead: the distance against twice the
  rate while stepping, the first distance against the rate in MEASURE. That flop alone enables
  the step, so each adder's result passes one mux to its flop.
- The ramp's word sequence is the same cycle for cycle: the old and new ramp side by side in
  Icarus, fed 6000 random requests (jumps, rate 0..3, rate at the distance and at half of it,
  distances across the 16-bit boundary, resets; seed 20261222), gave 0 differences in nint,
  frac, frac_en and ack_toggle over 853 027 CLK_DIV cycles. The same bench finds a look-ahead
  against the rate instead of twice the rate (420 differences in 600 requests). The rtl bench
  passes (`signoff sim signoff/poise.toml rtl --out build/so-rtl`: 43 tests, 0 failures), and
  tests/test_mash.py, the cocotb mash111 cases and both planted mash faults behave as before.
- The by-hand timing run is tools/logic_sta.sh: slang with the hierarchy kept, yosys's synth with
  the flow's Kogge-Stone carry look-ahead, abc with the flow's speed script on each module
  (buffering and sizing included), the slow Liberty (1.08 V, 125 C), then OpenSTA with CLK_REF at
  10 ns, CLK_DIV at 4.0 ns, the clocks asynchronous, a 5 % derate, 2.5 ns input and output
  delay on the register port, P due 1.75 ns before the next CLK_DIV edge and 10 fF on every
  output. It has no placement, wires, clock or reset trees, and no buffering of flop outputs.
  Worst setup slack in ns (`tools/logic_sta.sh build/sta-after`, and the same script on the
  tree before the change):

  | path | before | after |
  |---|---|---|
  | CLK_DIV, worst | -0.174 (ramp: up -> acc_lo) | +0.500 (acc2 -> c3 -> P) |
  | acc2, acc3 -> c3 -> P | +0.328 | +0.500 |
  | dither and frac -> acc1, c1 | +0.478 | +0.929 |
  | acc1 -> acc2, c2 | +0.515 | +0.679 |
  | acc2 -> acc3 | +0.695 | +0.927 |
  | ramp, every flop | -0.174 | +0.690 |
  | CLK_REF, worst | -3.158 (cal: phase[6], 601 loads) | -3.037 (the same net) |

  The cells take 255 215 um2 before and 257 060 um2 after; the worst hold slack is +0.31 ns.
- The same netlist flattened before abc, as the flow does by default, fails CLK_DIV by 3.37 ns
  before and 2.75 ns after (`FLAT=1 tools/logic_sta.sh build/sta-after-flat`): abc sees one
  network, relaxes every path to the depth of the CLK_REF logic and maps CLK_DIV's adders
  as ripple chains. The first check of this section (-2.8 ns) was flat in the same way. Fix:
  the flow must keep mash111 and ramp as their own modules through abc (SYNTH_HIERARCHICAL with
  them kept), which tools/logic_sta.sh does for every module.

### noise (model/noise.py, benches/noise.py)
- The first `.noise` deck stopped with "Too many iterations without convergence" (KLU). Fix:
  `.option sparse` in every noise deck.
- ngspice writes each device's noise only when `noise` gets its points-per-summary argument, some
  generator names hold spaces (the raw reader splits on tabs), and `setplot noise1` fails once
  operating points ran first (`setplot previous` after each noise run).
- The first kick plan assumed the ring at its target frequency; it ran 11 % slow and one kick's
  window reached into the next. Fix: each window is bounded by its neighbouring kicks.
- The estimate misses the jitter row: 29.8 ps at tt against 25 (ring 22.3, v2i 11.9, MASH 14.9,
  pump 4.1, R 3.3, folding 0.2), where the budget gives ring and v2i 8 together. The ring's shared
  tuning path dominates: the mirror diodes (MPD, MNP, MND) and the band pass switches (XSP, XSN)
  reach all three stages, so their noise adds coherently (16.9 ps of the ring's 22.3); the free
  ring is -83.3 dBc/Hz at 1 MHz at 708 MHz. The v2i's output noise is 6.8 pA/sqrt(Hz) white at
  about 60 uA against a dF/dITUNE of about 7.6 MHz/uA. Levers: decaps on the leg gate nodes
  (VN0..VN3, VP0..VP3) to filter the pass devices' noise, degeneration or lower gm/I in the ring's
  mirror and the v2i's output copies, larger-area legs for flicker.
- Limits of the estimate: the starved nodes settle to DC at each frozen bias point, each device's
  flicker is taken as coherent over the cycle, the pump's on-time noise is taken with both units
  on, and folding ignores the static offset that the mismatch causes.
- The jitter row was read at word 7.05 alone, and other fractional channels pass more of the
  modulator's noise at their higher fc. Fix: the blocks bench sweeps every fractional channel of
  its bandwidth sweep (190 at tt) and reports the worst, word 7.25 in band 4 at code 21 (20.80 ps
  against 19.86 ps at 7.05, by hand at tt).
- The modulator's share is linear, with the ideal MASH spectrum and a linear pump. By hand, the
  edge-by-edge model (model/edge.py) with the pump's measured charge curve and the bit-exact
  modulator reads it at 20.43 ps at word 7.25 + 3 LSB at tt (18.53 ps at 7.25), against 17.40 ps
  linear, so about 23.4 ps in all with the other sources (11.4 ps). The edge model has no v2i
  transfer, which takes 4 % off the linear figure.

### power-down (L6)
- With EN low the analog top drew 122 uA at tt and 196 uA at ff_cold. The v2i held ITUNE at VSS,
  so every starving leg was off and the ring's stage nodes floated near 0.58 V, and the ring's
  buffers, the MMD (79.9 uA) and retime (17.8 uA) conducted. Fix: an EN port on the ring. EN low
  holds N1 low through a minimum NMOS and ties SP2 to VDD and SN3 to VSS, so stages 2 and 3 act as
  plain inverters (N2 high, N3 and VCO low), and ties VBP and VPF to VDD. The top now draws
  0.201 uA at tt (1.21 uA at ss_hot, 0.130 uA at ff_cold).
- The first park put one minimum device on each stage node, and the ring ran 0.66 % slow with EN
  high, since every drain on a stage node adds to what the starved stage charges. Two of the three
  moved onto SP2 and SN3, where 18 leg drains already sit: -0.15 % at tt, -0.17 % at ss_hot.
- With the VCO parked low, retime's output node Z had both stage-3 paths off and no keeper. It
  leaked to 263 mV in 1.5 us and 281 mV after 2 ms at tt. A weak keeper like the MMD cells' own
  (0.15 / 0.6 um from ZN) holds it (benches/park_check.py checks every gate node at a rail).

### spurs (model/spur.py, benches/ref_spur.py)
- Near-integer words reach -24..-33 dBc at the word's own offset in the model with the pump's
  measured curve. Cause: the curve's offset at zero (-0.3..-0.7 fC) and its two gains within
  +-0.5 ns (about 20 against 19 uA at code 24, tt), so every cycle crosses between the UP and DN
  units and folds the modulator's noise down to the offset. A constant bleed of 0.20 Icp from VCP
  keeps the phase error on the UP side and brings the worst word to -45.0 / -40.9 / -39.3 dBc in
  the model (tt / ss_hot / ff_cold); larger bleeds do worse because the pump's gain rises above
  +3 ns. The bleed of attempt 3 below is in the product: it moves the lock point to REF about
  2.6 ns ahead, which the pump's charge curve, the settling run's model and the jitter estimate
  cover.
- The quarter fraction (7.25) carries a tone at fref/8 from the modulator itself (its dither's
  second sum drifts slowly): -39 dBc in a 1.25 kHz bin and -43 dBc in a 312 Hz bin with an ideal
  pump, so the resolution is part of the figure.
- The first interim charge curve read +130 fC at -3 ns: 5 ns source pulses overlapped when a +3 ns
  cycle followed a -3 ns one. Fix: 3 ns pulses, and overlapping edges are refused.
- Attempt 2 on the fractional spur: a bleed of 0.3 Icp built in the pump, each ICP bit's 2^k
  devices (0.8u / 10u, which spread 0.198..0.204 of a sink unit over the corners where 0.4u / 4u
  spread 0.20..0.24) from VCP through switches gated like that bit's sinks, mirrored from a diode of
  their own. Its first cut took the gates from each bit's sink gate, which carries the replica's
  correction, so the bleed followed the low-passed VCP and VCP saw 472 fF at 2 MHz against 184 fF
  without it; the own diode gives 240 fF. At 0.2 Icp the 700 MHz words still put 1 % of cycles on
  the DN side (the modulator swings the phase by +-2.8 ns there, -34.4 dBc at tt), so 0.3 Icp.
  Figures in signoff sim blocks on that circuit: frac_spur -39.8 / -42.7 / -39.6 dBc, met, but
  ref_spur -34.7 dBc at ff_cold from the bleed's ripple and the least PM 53.1 deg at ss_hot.
- Attempt 3: 0.25 Icp (five source units into the bleed's diode). The PM miss of attempt 2 came
  mostly from the blocks bench: it held the loaded filter's VCP through 1 Mohm, so with the bleed
  drawing 7..10 uA VCP sat near ground and C2 and C3 were read with the pump in triode (model
  error 228..438 %). An inductor now holds VCP at its set point and the bench fails beyond 5 mV
  (a second operating point raised by the idle current hit a singular matrix at tt). On that
  circuit: frac_spur -39.7 / -41.7 / -37.9 dBc, ref_spur -39.5 / -46.8 / -35.8 dBc, least PM
  60.1 / 57.2 / 60.3 deg, with the trim's constant unchanged; 0.03..0.09 % of the 700 MHz cycles
  reach the DN side, by at most 0.32 ns. At ff_cold the loaded filter's first operating point
  then met a singular matrix in the pump's buffer and came through gmin stepping, which the
  bench refuses; 1 Tohm on every node of that deck moves its responses by under 0.05 % and
  removes it.
- In the product with the pump's match repair: frac_spur -39.7 / -41.9 / -35.8 dBc, ref_spur
  -39.5 / -46.8 / -35.8 dBc, least PM 59.7 / 56.7 / 60.3 deg (signoff sim blocks). The match
  repair took the worst word at ff_cold (7.01, 1 MHz offset) from -37.9 to -35.8 dBc, with the
  pump's memory there from 3.51 to 4.40 %; the margin is 0.8 dB. The pump's on-time noise now
  counts for a quarter of every cycle, 7.1 ps of the jitter estimate at tt (4.1 before).

### crossings
Each block's shortest bench ran once on the bleed's tree at ss, -40 C (1.14 V) and at ff, 125 C,
1.14 V (`signoff sim BENCH --corner ss_hot --at temp=-40`, `--corner ff_cold --at temp=125
--at vdd=1.14`):

| bench | ss, -40 C | ff, 125 C, 1.14 V | row |
|---|---|---|---|
| bias | start-up 0.64 us, Icp R1 0.999 | 0.35 us, 1.005 | met |
| pfd | reset delay 250 ps | 183 ps | met |
| cp_window | 10.7 / 13.9 mV | 13.6 / 17.6 mV | met |
| cp_charge | memory 2.67 % | 3.23 % | met |
| cp | UP/DN 3.16 % | 3.55 % | misses 3 % |
| v2i_ac | lag 6.53 deg, peaking 0.00 dB | 8.38 deg, 0.00 dB | lag misses, as at the corners |
| en_low | 0.077 uA | 10.0 uA | the row is stated at tt; junction leakage at 125 C |
| vco | cover 212.6..1281 MHz (the last round's tree) | cover 357.7..2101 MHz, overlap 9.9 %, rail margin 1.097 | ss: cover under 1333 (L16); ff: rail margin under 1.15 |
| vco, wire loads and bias block (branch h-wires) | cover 208.7..1272 MHz, overlap 17.64 %, rail margin 1.433 | cover 361.4..2105 MHz, overlap 9.22 %, rail margin 1.336 | rail margin met at both (Q4); ss: cover under 1333 (L16); ff: band step 1.035 |
| divider (branch h-wires) | 0 wrong of 186, setup 479.3 ps, hold 215.9 ps | 0 wrong of 186, setup 533.3 ps, hold 152.4 ps | met |
| outbuf (branch h-wires) | stopped on its operating point (NaN, xbias.enb); with the bias block's nodeset, by hand: the ring reaches 1273 MHz, under the bench's 1400 MHz point | stopped on a singular matrix at xbias.nr3; with the nodeset, by hand: ring duty 0.57 %, outbuf duty 0.26 %, no runts | not measured by signoff: benches/ring_duty.py needs the nodeset |

Passives against transistors ran once on the tree of commit 00f60e7 (the plain decks by hand,
`SIGNOFF_HEADER=HDR SIGNOFF_CORNER=C SIGNOFF_VDD=V python3 benches/spicelib.py benches/DECK.sp`,
with a header of the kit's corner libraries: ss transistors with bcs resistors and capacitors at
1.14 V, 125 C, and ff transistors with wcs passives at 1.26 V, -40 C):

| bench | ss with bcs passives | ff with wcs passives | row |
|---|---|---|---|
| bias | the deck's first operating point (EN low) stops on a singular matrix at an rppd's inner node | Icp R1 1.001 | ss: not run (listed) |
| pfd | reset delay 198 ps; 50 ps offset read as 55.7 ps (pfd_gain_ok 0, a printed figure) | 217 ps | met |
| cp_window | 11.9 / 17.9 mV | 11.7 / 14.4 mV | met |
| cp | UP/DN 1.59 % | 0.37 % | met |
| v2i_ac | peaking 8.36 dB, lag 8.94 deg | 1.57 dB, 3.91 deg | both miss (the v2i's local loops, T1) |

- The vco bench stopped at ff, 125 C, 1.14 V: its divider chirp started at the highest f(VH) and
  the divider divided no whole cycle from there. Fix: the chirp starts at half of it, over 28
  division cycles (about 4 % of f(VH) a cycle, as before); at tt the divider's top moved from
  2458 to 2447 MHz and the rail margin from 1.336 to 1.332.
- At that crossing the divider's top is 2430 MHz against band 15's 2214 MHz at VCTRL = vdd, a
  margin of 1.097. The pump's match misses at both crossings (the replica's error at the ends of
  the range grows with the temperature spread). Both are listed (signoff/pending, crossings);
  outbuf, divider and the passives against transistors were not run.
- On branch h-wires (wire loads, the faster cell 0, the bias block in the vco bench) the divider
  ran at both crossings and met every row, and the rail margin is met at both (1.433 and 1.336).
  The outbuf bench stopped on its operating point at both crossings, in its bias block (the
  ladder's nr3 singular, NaN from xbias.enb); its deck has no nodeset for the bias block. The same
  decks with the nodeset of benches/pfd.sp ran clean by hand (ring_duty.py copied with that one
  line, under signoff's header and netlist of each crossing). The vco bench had met the same
  stop at tt and carries that nodeset now. Drift at the crossings: 16.97 % (ss, -40 C) and
  15.67 % (ff, 125 C, 1.14 V); Kvdd 592 and 1095 MHz/V.

- On the quarter bands at ss, -40 C, 1.14 V (`signoff sim signoff/poise.toml vco --corner ss_hot
  --at temp=-40 --at vdd=1.14`): cover 296.2..1410 MHz, over the 1333 MHz that R4 asks (L16),
  overlap 34.7 %, band step 1.061, rail margin 1.283, band ratio 1.441..1.536. The ff, 125 C,
  1.14 V crossing was not rerun on them.
- On the product of commit 7b6a1bb (quarter bands, 0.47 rsil in R1 and R2, the bias block in the
  vco bench), `signoff sim signoff/poise.toml vco --corner ss_hot --at temp=-40` (1.14 V, the
  corner's) and `vco --corner ff_cold --at temp=125 --at vdd=1.14`:
  | figure | ss, -40 C, 1.14 V | ff, 125 C, 1.14 V | target |
  |---|---|---|---|
  | cover, MHz | 314.3..1467 | 493.7..2166 | <= 700, >= 1000; >= 1333 at ss, -40 C (R4, L16) |
  | least overlap, % | 33.53 | 21.05 | >= 3 |
  | least band step | 1.061 | 1.060 | >= 1.05 |
  | rail margin | 1.253 | 1.282 | >= 1.15 |
  | drift at fixed VCTRL, % | 4.03 | 4.16 | <= 5 |
  | band ratio | 1.419..1.530 | 1.283..1.404 | <= 1.50 (architecture's target) |
  | half-window ratio | 1.146 | 1.108 | >= 1.13 (architecture's target) |
  | local slope deviation, % | 21.6 | 18.6 | +-10 (architecture's target) |
  Every vco row is met at both crossings and the top reaches 1467 MHz at ss, -40 C (R4); the
  architecture's band ratio misses at ss, -40 C (1.530) and the half-window ratio at ff, 125 C,
  1.14 V (1.108), as the slope does everywhere (signoff/pending, vco_targets and crossings).
- v2i_ac at the same crossings: peaking 0.00 / 0.00 dB (T1), the 5 mV step at the worst point
  0.03 / 0.04 % overshoot; lag 15.2 / 44.9 deg at 2.5 MHz over the grid, worst in band 8 at
  VH + 0.09 V (0.944 / 0.945 V), 5.7 / 8.3 deg inside VL..VH and 3.5 / 2.8 deg at VM (row
  v2i_lag, open after three attempts).

### CI time
- The planted-fault stage took 2653 s: signoff reruns the bench that holds a fault's row at the
  three corners one after another with one job (`-j 1`), and the vco bench cost 12..15 minutes a
  corner. Fix: the vco, blocks and divider benches run their independent ngspice runs side by side
  on POISE_JOBS workers (default 4, each run in its own folder, results taken in a fixed order so
  no figure depends on the pool), so the stage took 1115 s with the new blocks fault beside it.
- The same pools do not shorten the rows stage. signoff starts the first eight benches at once
  (vco, blocks and two corners of the settling run), whose pools then share 8 cores among about 26
  threads, and the settling run's third corner waits for a slot: it started 15 minutes in and ran
  39 minutes. The rows stage is bound by the settling run's CPU (83.6 k points), not by the pools.
- A bench that finds a figure unmeasurable (no band reaching 1000 MHz, under the stuck band switch
  at ff_cold) stopped with exit 2, which voids every row of the bench and so hid the overlap row
  that the fault must fail. Fix: the vco bench prints its other figures and leaves out the power
  ones; a failed simulation still exits 2.
- signoff does not start the benches in the order of their [[bench]] entries: with the loop benches
  moved first, it still started vco, blocks and two corners of the settling run together, so the
  order in signoff/poise.toml is not a lever.
- The pools measure each band from a coarse run of its own (the sequential benches took the
  neighbour's frequency as the hint), which adds about a quarter to the band table's runs in the
  vco bench and 16 short runs to the settling run's set-up. Since the rows stage is bound by CPU,
  hints from band 0 with the coarse run as the fallback are the next saving. The blocks bench has
  its own process pool with stage priorities (benches/blocks.py, Runs) beside spicelib.pool_map;
  the two could become one.
- This round's CI (4429 s): the settling run took 48.3 / 46.8 / 36.0 minutes at tt / ss_hot /
  ff_cold with the 150 ps step, against 39..47 before it; the bleed's run has fewer points
  (69..76 k against 83.6 k) but the measured charge curve now runs beside it, and the host was
  loaded as before. tools/settle_cost.py repeats the settling run's set-up and still places REF
  without the bleed's lock point, so its pieces start about 2.6 ns off lock; it needs the bench's
  own set-up before it is used again.
- The settling run misses its 25-minute budget (39..47 minutes a corner in CI). Measured on
  250 ns pieces of its deck at tt and ff_cold: every Newton iteration evaluates all 446 devices
  (the pump alone 214) at about 5 ms, 88..89 % of the CPU, and the run takes 69..72 k iterations
  a us; d_osc and the co-simulation take 0.2 %. 43 % of the points come from the 100 ps maximum
  step and most of the rest from the detector's and pump's switching after each edge. A 150 ps
  maximum step with vntol 10 uV saves 10..11 % with CLK_DIV edges within 1 ps and VCTRL within
  11 uV, inside the run's own error (3..3.5 ps and about 40 uV against reltol 1e-3); no solver
  setting saves more within it (a 200 ps step with reltol 5e-3 saves a quarter but moves edges by
  twice that error, and lets a co-simulation reversal reach 82 ps at ff_cold). The budget needs a
  shorter simulated span or fewer pump devices in the deck. Not applied yet.
- signoff takes its runs in the order of the rows they feed, and the locked rows come first in the
  order vco, blocks, loop (tt, then ss_hot and ff_cold), loop_tr, power. With one worker a core
  the first eight runs were the vco and blocks benches at three corners and two corners of the
  settling run, so the third settling run waited about 15 minutes for a slot, and the rows stage
  ended with it. Each planted fault gets the workers divided by the number of faults (one each on
  8 cores), so the vco fault ran its three corners one after another. Fix: `make test` runs
  `signoff run -j 24`, so every run starts at once and each fault gets four workers; every ngspice
  run but the settling run's goes at nice 5 (benches/spicelib.py), so the three settling runs keep
  their cores while the rest share what is left. The benches' time-outs were raised to match.
- The settling run alone at tt took 11 minutes (this round, `signoff sim loop --corner tt`, load
  about 9 on 8 cores from other runs) against 48 minutes in the last CI, where it shared the
  machine with about 26 threads of the pools.
- The first clean-clone run with 24 workers (commit cfbe973): the rows' benches but one ended in
  44 minutes against 53 before. About 50 threads ran at nice 5 beside the three settling runs, so
  those got only 0.4 of a core each until the pools ended (nice 5 weighs a third of nice 0), and
  their set-up runs, also at nice 5, took 13..15 minutes; the settling runs still ended at
  32.7..35.3 minutes, and loop_tr, power and cp_step (at nice 5) ended last, at 41..44 minutes.
  loop_tr at ff_cold hung in ngspice's transient operating point (gmin and source stepping
  failed on the 8x ring with the repaired pump); the bias block's nodeset in its deck mends it.
- The landing CI of commit 4706602 passed in 3320 s, the first whole run inside the hour; its
  breakdown was not kept. loop_tr, the last bench of the rows stage, ran its early and late runs
  one after the other, while the end of that stage left cores idle, so it now runs them side by
  side (`--jobs 2` in its [[bench]] entry). cp_step now takes the settling run's set-up from
  loop.settle_setup (the same band, fit and divider delay: 49.2 ps and 0.046 % at tt before and
  after, signoff sim cp_step --corner tt).
- The landing CI of commit 08d98b8 failed after 4781 s. Its rows stage by hand (`signoff run -j
  24 --only spec`, this machine's 8 cores, 4500 s) ran about 50 ngspice runs at once on 8 cores
  and stopped vco, blocks, divider, cp_step and v2i_ac at their time-outs (60 and 45 minutes),
  en_low at 30 and loop at 75 with its settling run at 3.9 of 4.57 us: the quarter bands doubled
  the ring's devices, and with them the vco bench (11.2 minutes of wall and 38.5 of CPU at tt
  alone beside blocks, 20 of them for the 16 band decks at 46 s and 13 s for each band's coarse
  run) and every deck that holds the ring. The loop bench's set-up took 35 minutes at nice 5 and
  loop_tr's 54. Fix for the run to end: every time-out doubled (patience = 2 in
  signoff/poise.toml) and the two lock benches at normal priority for their whole run
  (POISE_NICE=0 in their commands, spicelib.nice()). The hour is not reached: the vco bench's
  cost (three corners, and three more under the stuck-band fault) and the settling run are the
  levers, in pending (ci_time).
- The clean-clone `.ci/run` of commit 231bd82 (time-outs doubled, the lock benches at normal
  priority) took about 7400 s: rows stage 5725 s, planted faults 1671 s, pytest beside them. The
  settling runs took 80..84 minutes a corner, loop_tr's 9 normal-priority runs now sharing the
  cores with them. It failed on three runs, each a fault of the benches under load, not of a row:
  (1) loop_tr's placement run at ff_cold stopped on its operating point (gmin and source
  stepping failed, the MMD's TSPC nodes at 2.6 V in the last Newton step) once R1 and R2 took
  0.47 of rsil; a 10 Gohm shunt on every node in place of 1 Tohm converges at all three corners
  (the placement decks of that run with a 0.05 ns span, by hand); (2) the outbuf bench gave its
  search run a 120 s limit of its own, a limit in seconds that load alone breaks: removed, the
  bench's signoff time-out bounds it (signoff sim outbuf --corner tt after: ring duty 0.62 %,
  outbuf duty 0.21 %, as before); (3) en_low stopped at its 60-minute time-out with 17.5 minutes
  of CPU; its time-out is now 120 (minutes = 60 with patience 2).

- The run's CPU by bench, measured at tt with every bench started at once on this machine
  (`signoff sim` of each under /usr/bin/time, commit cd77e54): loop 1305 s, cp_step 1308, vco
  1150, blocks 1056, loop_tr 880, power 659, v2i_ac 372, divider 363, outbuf 137, cp (ten
  samples) 97, cp_charge 84, pfd 45, cp_window 12, bias 2, and en_low over 13 minutes when it was
  stopped. Alone the vco bench took 650 s of the same work: the loaded figures are the ones the
  stage pays. Five benches (vco, loop, cp_step, loop_tr, power) each searched the same corner's
  bands, and en_low, a leakage reading, cost more than any bench but the lock's.
- Fixes (commit b7f7aab): (1) the corner's band table is measured once (benches/vco.py,
  shared_table: build/bands/KEY, the key a hash of the header, the bias, v2i and ring netlists
  and the deck's settings, under a file lock, at nice 0 since the loop benches wait for it) and
  read by vco, loop, cp_step, loop_tr, power and the plot; a fault's patched copy has its own
  key; (2) coarse runs for the bands 0, 5, 10 and 15 only, the bands between taking geometric
  hints 5 % high (vco figures at tt equal to the last CI's to the printed digit); (3) en_low's
  supplies ramp over 100 ns from 0 V nodes: the step to vdd at 0 s held the solver over 10
  minutes of CPU for its first 100 ns, the ramp runs the whole 1.5 us in 17 s (0.261 uA at tt);
  (4) the R1 slip fault is caught by the bias deck, which now reads Icp R1 on the filter cell's
  own R1 (its admittance at 5 MHz) in place of a copy of the resistor, in seconds, against
  three half-hour corners of the blocks bench; (5) the settling run's bench at nice 0, the benches
  of one or two long transistor runs (loop_tr, power, cp_step) at 4, the rest at 10.
- The clean-clone `.ci/run` of commit b7f7aab took 2924 s: rows stage 2523 s, planted faults
  378 s (the stuck-band fault's three vco corners side by side), pytest beside them (421 passed).
  The three band tables took 5.3 minutes at the start; the settling runs ended at 29.7..31.7
  minutes a corner; the last benches of the rows stage were blocks (42 minutes at nice 10),
  cp_step at ff_cold (started at 20 minutes, when a slot of the 24 freed) and v2i_ac. Every row
  but v2i_lag and the two stretch rows met, as before.
- loop_tr and power now take VCTRL and the gain from the chosen band's five points of the shared
  table (two placement runs at ff_cold against three, signoff sim loop_tr --corner ff_cold:
  0 / 26 / 0). The clean-clone `.ci/run` of commit 7b6a1bb took 2589 s: rows stage 2210 s
  (the band tables 5.8..6.3 minutes, the settling runs ended at 26.3..27.9 minutes, blocks last
  at 37.0), planted faults 356 s, pytest 421 passed; every figure as in the run of b7f7aab but
  loop_tr's C1 changes and power (3.455 mW). The rows stage is bound by CPU to the end (load
  over 8 until its last minutes); cp_step at ff_cold waited 19 minutes for one of the 24 slots.
- The clean-clone `.ci/run` of commit cebe81d (the same circuits and benches, with the register
  map's views, the packaged model and its pip-install test, and the integer start-up case) took
  2815 s: rows stage 2393 s, planted faults 394 s, pytest 427 passed; every figure as before.
- The blocks bench still walks its own bands (six points to VH + 0.1 V at 38 steps and 6 cycles a
  period, benches/blocks.py, oscillator_bands) instead of reading the shared table: its channels'
  fc and phase margin would move with the table's finer steps (least PM 55.9 deg at ss_hot against
  55), so the change waits for a run of its own. ref_spur's by-hand sixteen-band table is gone
  (commit 289560f): its channel is the shared table's.
- `make plots` on the tree of commit 7b6a1bb redrew the settling run and the tuning curves, and
  the blocks bench on that of 86ae8c6 (the same circuits and benches) the phase noise.
  benches/noise.py by hand at tt (tree of 7b6a1bb) gave 28.4 ps for word 7.05 (MASH 26.4 ps)
  against the blocks bench's 20.5 ps (MASH 15.9): its own channel set-up takes the pump's DC
  current per code (about 1.04 uA: 26.98 uA for band 3's code 26) where the blocks bench takes the
  measured gain with the bleed (0.84 uA a code at tt), so its loop is wider and passes more of the
  modulator's noise. The plot is now drawn by the blocks bench (`blocks.py --plot`), whose figures
  are the jitter rows'; noise.py's own channel set-up is left as it is (signoff/pending,
  noise_pump_op).
- The drawn ring (clean-clone CI of commit 17bd22f, clone in /tmp/ciF.3Gct): 3249 s, rows stage
  2743 s, faults 466 s, 434 tests, SIGNOFF OPEN, and signoff/ring.toml SIGNOFF PASS beside it. The
  band tables took about 7.5 minutes (5.8..6.3 before) and the settling runs 31.0..33.9 minutes a
  corner (ending at 26.3..27.9 before, commit 7b6a1bb); the cause of the extra time was not
  separated. On Magic's extraction with its fingers unmerged the ring alone ran 10x longer (D2 in
  the review). The flow of the logic (about 75 minutes on two cores) is kept
  out of this run until it fits.
