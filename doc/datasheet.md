# POISE-TILE datasheet

Fractional-N clock generator IP for the clock of one tile of a many-tile accelerator, on IHP
SG13G2 (sg13_lv devices, 1.2 V). Preliminary: the ring oscillator is drawn and every figure that
involves it is simulated on its extraction; the other blocks are simulated on their schematics
with estimated wire loads, and the loop's figures come from the loop model on blocks measured at
the corner. The logic is placed and routed by the kit's flow, whose bench is in the sign-off
configuration but does not yet fit CI's hour.

## Summary

| item | value |
|---|---|
| reference | 100 MHz (CLK_REF), square, from the tile's clock tree |
| output | 700 to 1000 MHz (CLK_OUT), 20-bit fractional word: 95.4 Hz steps |
| supply, temperature | 1.14 to 1.26 V, -40 to 125 C |
| modes | fractional (MASH 1-1-1 with first-differenced LSB dither), integer (modulator off) |
| oscillator | three-stage current-starved ring, 16 switched bands, resistor-degenerated V-to-I |
| loop | tri-state detector with a reset delay, current-steering pump (6-bit code, 1 uA a code up to 32 and almost no added current above 32, bleed of 0.25 Icp), third-order passive filter, multi-modulus divider 4..15 with retiming |
| calibration | band table counted at start-up, pump code trimmed for the word's gain (fc near 1.9 MHz), live VCTRL window watch |
| control | APB-like register port on CLK_REF (doc/registers.md) |

## Ports

Analog top (spice/poise_analog.sp) and logic (rtl/poise_logic.sv); between them the tile sees:

| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.2 V +-5 % |
| CLK_REF | in | 100 MHz reference, to the detector and the logic |
| RST_N | in | power-on reset of the logic, asynchronous, active low |
| PSEL, PENABLE, PWRITE, PADDR[7:0], PWDATA[31:0] | in | register port (doc/logic.md, Ports) |
| PRDATA[31:0], PREADY, PSLVERR | out | register port |
| CLK_OUT | out | the tile's clock, gated glitch-free by OE, into up to 200 fF |
| LOCK | out | the lock detector's state (also STATUS.LOCK) |

Between analog top and logic (inside the IP): EN, BAND[3:0], ICP[5:0], FORCE, FSEL[1:0], OE, P[3:0]
from the logic; CLK_DIV, VHI, VLO to it.

## Modes and sequences

Start-up, integer mode, frequency changes, faults and power-down, as register writes and waits:
doc/integration.md. Registers: doc/registers.md; C header rtl/poise_regs.h; IP-XACT
rtl/poise_regs.xml (all generated from rtl/poise_regs.rdl).

## Figures

"CI" is the clean-clone `.ci/run` of commit b5f04a8 (SIGNOFF OPEN: every row met but those listed
as missed; the drawn ring's own sign-off, signoff/ring.toml, SIGNOFF PASS); "sim" is `signoff sim
signoff/poise.toml BENCH --corner C [--at ...]`. Kind: E = transistor simulation with the drawn
ring's extraction and the other blocks' schematics with wire loads; S = schematics alone; M = the
loop model (model/) on blocks measured in transistors at the corner, the ring from its extraction;
R = the routed logic. A * marks a miss.

| figure | limit | tt | ss_hot | ff_cold | kind | run |
|---|---|---|---|---|---|---|
| oscillator cover, MHz | <= 700, >= 1000 | 432.3..1898 | 316.9..1323 | 605.8..2719 | E | CI vco |
| least band overlap, % | >= 3 | 26.3 | 23.3 | 27.5 | E | CI vco |
| least band step f(b+1)/f(b) | >= 1.05 | 1.058 | 1.058 | 1.059 | E | CI vco |
| divider's top over f(VCTRL = vdd) | >= 1.15 | 1.312 | 1.332 | 1.279 | E | CI vco |
| drift at fixed VCTRL, -40..125 C, each supply, % | <= 5 | 2.23 | 1.94 | 3.20 | E | CI vco |
| supply pushing at fixed VCTRL, MHz/V | printed | 877 | 701 | 1124 | E | CI vco (50 mV step inside 1.14..1.26 V) |
| loop bandwidth over the channels, MHz | 1.5..2.5 | 1.68..2.00 | 1.64..2.01 | 1.77..2.07 | M | CI blocks |
| least phase margin, deg | >= 55 | 58.7 | 56.8 | 59.6 | M | CI blocks |
| 10 % in-band change: settle of the frequency's centred 1 us mean, us / overshoot, % | <= 5 / <= 1 | 4.13 / 0.36 | 4.47 / 0.41 | 3.75 / 0.31 | M | CI blocks |
| jitter, worst fractional channel, ps rms | <= 25 | 20.8 (word 7.25) | | | M (.noise of the blocks) | CI blocks |
| jitter, integer channel, ps rms (stretch) | <= 8 | 11.9 * | | | M | CI blocks |
| fractional spur, worst of 24 words, dBc | <= -35 | -37.4 | -39.7 | -41.0 | M | CI blocks |
| fractional spur (stretch), dBc | <= -40 | -37.4 * | -39.7 * | -41.0 | M | CI blocks |
| reference spur, integer channel 10.0, dBc | <= -35 | -43.1 | -50.1 | -39.0 | M | CI blocks |
| pump's settled charge per phase error, uA a code (the model's and the trim's unit) | printed | 1.015 | 0.859 | 1.223 | E | CI blocks |
| trim's 1.02 uA a code against it, R1 as probed, % | -10..+10 | -0.4 | -5.4 | +7.2 | E | CI blocks |
| lock error over 2 us after 1.5 us, ppm | <= 50 | 1.20 | 1.00 | 1.20 | E (ring and divider fitted) | CI loop |
| model against the settling run: phase / frequency step, % | <= 20 | 13.8 / 4.5 | 15.6 / 5.4 | 12.3 / 5.3 | E, M | CI loop |
| ten cycles on transistors: wrong counts / cycles / sign errors | 0 / >= 20 / 0 | 0 / 26 / 0 | 0 / 26 / 0 | 0 / 26 / 0 | E | CI loop_tr |
| power at 1000 MHz, output into 200 fF, mW | <= 25 | 3.60 | | | E | CI power |
| supply current with EN low and CLK_REF held low, uA | <= 1 | 0.260 | | | E | CI en_low |
| one-code pump step in lock: phase, ps / frequency, % | <= 200 / <= 0.1 | 71.0 / 0.059 | 96.5 / 0.091 | 60.5 / 0.031 | E | CI cp_step |
| v2i peaking up to 200 MHz, dB | <= 1 | 0.00 | 0.00 | 0.16 | E | CI v2i_ac |
| v2i lag at 2.5 MHz over VL - 0.1..VH + 0.1, deg | <= 2 | 22.5 * | 24.3 * | 21.7 * | E | CI v2i_ac |
| duty error at the VCO port / CLK_OUT, % | <= 3 / <= 5 | 0.54 / 0.16 | 0.93 / 0.53 | 0.27 / 0.09 | E | CI outbuf |
| modulator residue over 2^20 cycles after the first 2^17 from reset: mean / variance, %; flatness, dB | <= 0.5 / 1; <= 3 | 0.12 / 0.15; 2.23 | | | bit-exact model | CI mash |
| MASH 1-1 spikes against 1-1-1, largest bin, dB | >= 10 | 28.3 | | | bit-exact model | CI mash |
| logic tests (cocotb, closed around the plant) | 0 failures | 0 | | | RTL | CI rtl |
| logic after place and route: setup / hold slack, ns | >= 0 | +0.262 / +0.106 | | | R | signoff sim flow on commit 0d9bbaa |
| logic after place and route: DRC markers / electrical violations | 0 / 0 | 0 / 4 * | | | R | the same |
| drawn ring alone at a 1000 MHz channel's currents, MHz | 828..1191 | 990.3 | 836.4 | 1180.3 | E | signoff/ring.toml (commit 85735d7) |

At the crossings (sim, on the wire-loaded schematic of commit 7b6a1bb): at ss, -40 C, 1.14 V the
cover is 314..1467 MHz and at ff, 125 C, 1.14 V 494..2166 MHz, every oscillator row met; the v2i's
lag reads 15.2 and 44.9 deg there (doc/design-notes.md, crossings).

## Temperature and supply

A channel locked near the middle of its band (VM) stays inside the window over the whole
temperature range: as the die heats or cools the loop moves VCTRL by the oscillator's drift over
the band's slope, and the vco bench finds such a channel at least 243 / 251 / 259 mV inside VL..VH
at tt / ss_hot / ff_cold (CI vco, model/held.py on the drift grid). A channel near a band edge has
less room. Calibration accepts a band only while the channel lies 3 % inside f(VL) and f(VH), and
the window comparators trip within 12..18 mV of the live taps (CI cp_window), which was about
1.2 % of frequency near VL at tt on the oscillator before its 8x scale (design notes, a held
channel over temperature; not recomputed on the drawn ring). Such a channel reaches VLO or VHI
after about 2 % of drift against its calibration temperature. The logic then clears OE, acquires the adjacent band (about 5 us of forcing and
lock) and sets OE again. A channel 2 % or more inside the guard is never relocked over the range.
The supply moves the oscillator by 0.7..1.15 GHz/V at fixed VCTRL, which the loop tracks inside
its bandwidth; a regulator for the ring is later work.

## Plots

doc/plots/vco_tuning_tt.png (tuning curves) and doc/plots/settle_tt.png (lock transient), each
from its run at tt on the wire-loaded schematic (`make plots`, trees of commits 7b6a1bb and
86ae8c6; not yet redrawn on the drawn ring, whose figures above differ from them by under 2 %);
doc/plots/phase_noise_tt.png (phase noise by source at the worst fractional channel, word 7.25),
from the blocks bench at tt on commit b5f04a8 with the drawn ring's extraction, as in CI;
doc/plots/ring_layout.png (the drawn ring, `make ring-plot`) and doc/plots/logic_layout.png (the
routed logic, `make flow`).

## Known limits

signoff/pending lists every figure not met and every part not built, each with its reason: the
v2i's lag, the routed logic's fanout limits and the flow's place in CI, the integer channel's
stretch jitter and the stretch spur, the architecture's targets for local slope and half-window
ratio, and the pump's share of the jitter against its budget. The jitter figure is a linear
estimate with the ideal MASH spectrum and a linear pump; the edge-by-edge model with the pump's
measured charge curve and the bit-exact modulator reads about 23.4 ps at word 7.25 + 3 LSB at tt
(by hand; doc/design-notes.md, noise).
