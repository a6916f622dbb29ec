* mmd: multi-modulus divider 4..15 (the level above its cells; .included, not a leaf).
*
* Three tspc23 cells in a Vaucher chain and one mmd_ext (P load register, range extension).
* Division N = max(4, P): 8 + 4 p2 + 2 p1 + p0 for P >= 8; cell 2 stopped and N = 4 + 2 p1 + p0
* for P = 4..7; P = 0..3 divides by 4.
*
* Timing contract (T = VCO period; figures from benches/divider.py at 1.4 GHz, ff_cold..ss_hot):
*   - Division cycle k starts at the VCO rising edge S_k on which cell 0's MODOUT (MOD0) rises.
*     The P load register loads on that edge (LD = MOD0: 0.13..0.25 ns after S_k) and the cycle
*     lasts max(4, P) VCO periods: S_(k+1) = S_k + max(4, P) T. OUT is MOD0 delayed
*     (0.2..0.45 ns after S_k).
*   - The retime flop (CK = VCO, D = OUT, Q = CLK_DIV) samples OUT on the next VCO rising edge:
*     CLK_DIV rising edge k = S_k + 1 T + t_cq, t_cq 0.15..0.25 ns. Latency from the cycle's
*     start to CLK_DIV's rising edge: 1 VCO cycle (plus t_cq). CLK_DIV is high for 1 T.
*   - A P that changes after CLK_DIV edge k (any time: the register loaded ~1 T before edge k)
*     and is stable from 1 T + 0.15 ns before CLK_DIV edge k+1 is loaded at S_(k+1), the VCO
*     edge one VCO period before CLK_DIV edge k+1, and sets the cycle that starts there: the
*     time from CLK_DIV edge k+1 to CLK_DIV edge k+2 is max(4, P) VCO periods.
*     So the logic's P[n], computed on CLK_DIV edge n, sets CLK_DIV interval n+1 -> n+2.
*   - P stable 1 T + 0.15 ns ahead is 0.86 ns at 1.4 GHz and 1.15 ns at 1.0 GHz; the logic
*     gives 1.75 ns. At 700 MHz it is 1.6 ns, and the modulus-4 cycle is then 5.7 ns long, so
*     a P valid 2.25 ns after CLK_DIV (the logic's budget at 4 ns) still leaves 3.4 ns.
* Nets: CK1, CK2U cell clocks, CK2 = CK2U gated by mmd_ext; MOD0..MOD2 mod signals down the
* chain; MODIN1 cell 1's mod input (MOD2 or forced high for moduli 4..7); CK3 unused.
.subckt mmd VDD VSS CKIN P3 P2 P1 P0 OUT
Xc0 VDD VSS CKIN CK1 MOD1 MOD0 PE0 tspc23
Xc1 VDD VSS CK1 CK2U MODIN1 MOD1 PE1 tspc23
Xc2 VDD VSS CK2 CK3 VDD MOD2 PE2 tspc23
Xext VDD VSS MOD0 MOD2 CK2U CK2 MODIN1 PE2 PE1 PE0 OUT P3 P2 P1 P0 mmd_ext
.ends
