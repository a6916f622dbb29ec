# POISE-TILE datasheet

Fractional-N clock generator IP for the clock of one tile of a many-tile accelerator, on IHP
SG13G2 (sg13_lv devices, 1.2 V). Preliminary: every figure below is from simulation of the
schematic with estimated wire loads or from the loop model on blocks measured at the corner;
nothing is extracted from layout yet (the drawn ring and the routed logic are not built).

## Summary

| item | value |
|---|---|
| reference | 100 MHz (CLK_REF), square, from the tile's clock tree |
| output | 700 to 1000 MHz (CLK_OUT), 20-bit fractional word: 95.4 Hz steps |
| supply, temperature | 1.14 to 1.26 V, -40 to 125 C |
| modes | fractional (MASH 1-1-1 with first-differenced LSB dither), integer (modulator off) |
| oscillator | three-stage current-starved ring, 16 switched bands, resistor-degenerated V-to-I |
| loop | tri-state detector with a reset delay, current-steering pump (6-bit code, bleed of 0.25 Icp), third-order passive filter, multi-modulus divider 4..15 with retiming |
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

"CI" is the clean-clone `.ci/run` of commit 7b6a1bb (2589 s, SIGNOFF OPEN: every row met but
those listed as missed); "sim" is `signoff sim signoff/poise.toml BENCH --corner C [--at ...]` on
the tree of that commit. Kind: S = transistor simulation of the schematic with wire loads, M = the
loop model (model/) on blocks measured in transistors at the corner; no figure is extracted (E)
yet. A * marks a miss.

| figure | limit | tt | ss_hot | ff_cold | kind | run |
|---|---|---|---|---|---|---|
| oscillator cover, MHz | <= 700, >= 1000 | 444.6..1910 | 358.1..1409 | 553.7..2578 | S | CI vco |
| least band overlap, % | >= 3 | 25.8 | 22.2 | 28.2 | S | CI vco |
| least band step f(b+1)/f(b) | >= 1.05 | 1.058 | 1.055 | 1.060 | S | CI vco |
| divider's top over f(VCTRL = vdd) | >= 1.15 | 1.310 | 1.235 | 1.340 | S | CI vco |
| drift at fixed VCTRL, -40..125 C, each supply, % | <= 5 | 2.77 | 3.87 | 4.00 | S | CI vco |
| loop bandwidth over the channels, MHz | 1.5..2.5 | 1.70..2.03 | 1.74..2.09 | 1.66..1.93 | M | CI blocks |
| least phase margin, deg | >= 55 | 58.5 | 55.9 | 59.7 | M | CI blocks |
| 10 % in-band change: settle, us / overshoot, % | <= 5 / <= 1 | 4.10 / 0.37 | 4.37 / 0.44 | 3.80 / 0.33 | M | CI blocks |
| jitter, worst fractional channel, ps rms | <= 25 | 20.5 | | | M (.noise of the blocks) | CI blocks |
| jitter, integer channel, ps rms (stretch) | <= 8 | 12.3 * | | | M | CI blocks |
| fractional spur, worst of 24 words, dBc | <= -35 | -38.7 | -40.0 | -38.6 | M | CI blocks |
| fractional spur (stretch), dBc | <= -40 | -38.7 * | -40.0 | -38.6 * | M | CI blocks |
| reference spur, integer channel 10.0, dBc | <= -35 | -41.1 | -48.2 | -37.0 | M | CI blocks |
| lock error over 2 us after 1.5 us, ppm | <= 50 | 0.70 | 1.01 | 1.70 | S (ring and divider fitted) | CI loop |
| model against the settling run: phase / frequency step, % | <= 20 | 14.3 / 4.7 | 15.8 / 5.2 | 12.5 / 5.5 | S, M | CI loop |
| ten cycles on transistors: wrong counts / cycles / sign errors | 0 / >= 20 / 0 | 0 / 26 / 0 | 0 / 26 / 0 | 0 / 26 / 0 | S | CI loop_tr |
| power at 1000 MHz, output into 200 fF, mW | <= 25 | 3.45 | | | S | CI power |
| supply current with EN low, uA | <= 1 | 0.261 | | | S | CI en_low |
| one-code pump step in lock: phase, ps / frequency, % | <= 200 / <= 0.1 | 65.5 / 0.061 | 97.1 / 0.093 | 58.5 / 0.034 | S | CI cp_step |
| v2i peaking up to 200 MHz, dB | <= 1 | 0.00 | 0.00 | 0.17 | S | CI v2i_ac |
| v2i lag at 2.5 MHz over VL - 0.1..VH + 0.1, deg | <= 2 | 22.5 * | 24.3 * | 21.7 * | S | CI v2i_ac |
| duty error at the VCO port / CLK_OUT, % | <= 3 / <= 5 | 0.62 / 0.21 | 0.97 / 0.51 | 0.23 / 0.08 | S | CI outbuf |
| modulator residue mean / variance, %; flatness, dB | <= 0.5 / 1; <= 3 | 0.12 / 0.15; 2.23 | | | bit-exact model | CI mash |
| MASH 1-1 spikes against 1-1-1, largest bin, dB | >= 10 | 28.3 | | | bit-exact model | CI mash |
| logic tests (cocotb, closed around the plant) | 0 failures | 0 | | | RTL | CI rtl |
| logic after place and route: setup, hold, DRC, electrical violations | slack >= 0, 0, 0 | not built | | | | |

At the crossings (sim, tree of commit 7b6a1bb): at ss, -40 C, 1.14 V the cover is 314..1467 MHz
and at ff, 125 C, 1.14 V 494..2166 MHz, every oscillator row met; the v2i's lag reads 15.2 and
44.9 deg there (doc/design-notes.md, crossings).

## Plots

doc/plots/vco_tuning_tt.png (tuning curves), doc/plots/settle_tt.png (lock transient),
doc/plots/phase_noise_tt.png (phase noise by source), each from its run at tt (`make plots`); a
layout plot comes with the drawn ring.

## Known limits

signoff/pending lists every figure not met and every part not built, each with its reason: the
v2i's lag, the integer channel's stretch jitter and spur, the architecture's targets for local
slope and half-window ratio, the OpenROAD flow of the logic, the drawn ring, and this datasheet's
extracted figures.
