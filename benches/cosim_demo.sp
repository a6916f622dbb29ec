cosim_demo: the MASH RTL in ngspice by d_cosim (Icarus), word 8.7 on a 125 MHz CLK_DIV
* Word N = 8.7: Nint = 8, F = round(0.7 * 2^20) = 734003, held by DC sources (0 / vdd).
* RST_DIV_N releases at 16 ns; the first enabled edge is at 20 ns (edge 0). P holds 15 for
* edges 0 and 1 (the Nint delay line fills), so the 30 printed cycles start at edge 2.
* P is read 4 ns after each rising edge, from PVAL = (8 P3 + 4 P2 + 2 P1 + P0) / vdd.
* model/mash.py gives the same 30 values (mean 8.66667; tests/test_mash.py checks them).
* Run: tools/ngrun benches/cosim_demo.sp --corner tt (ngspice runs in the run folder;
* $root below is the project root, found on sourcepath).
Vdd VDD 0 {vdd}
Vclk CLK_DIV 0 PULSE(0 {vdd} 4n 50p 50p 3.95n 8n)
Vrst RST_DIV_N 0 PWL(0 0 16n 0 16.05n {vdd})
Ven MASH_EN 0 {vdd}
VN3 NINT3 0 {vdd}
VN2 NINT2 0 0
VN1 NINT1 0 0
VN0 NINT0 0 0
VF19 FRAC19 0 {vdd}
VF18 FRAC18 0 0
VF17 FRAC17 0 {vdd}
VF16 FRAC16 0 {vdd}
VF15 FRAC15 0 0
VF14 FRAC14 0 0
VF13 FRAC13 0 {vdd}
VF12 FRAC12 0 {vdd}
VF11 FRAC11 0 0
VF10 FRAC10 0 0
VF9 FRAC9 0 {vdd}
VF8 FRAC8 0 {vdd}
VF7 FRAC7 0 0
VF6 FRAC6 0 0
VF5 FRAC5 0 {vdd}
VF4 FRAC4 0 {vdd}
VF3 FRAC3 0 0
VF2 FRAC2 0 0
VF1 FRAC1 0 {vdd}
VF0 FRAC0 0 {vdd}
* mash: rtl/mash111.sv by d_cosim (Icarus); in = frac nint en rst_n clk, out = P
Amash_in [FRAC19 FRAC18 FRAC17 FRAC16 FRAC15 FRAC14 FRAC13 FRAC12 FRAC11 FRAC10 FRAC9 FRAC8 FRAC7 FRAC6 FRAC5 FRAC4 FRAC3 FRAC2 FRAC1 FRAC0 NINT3 NINT2 NINT1 NINT0 MASH_EN RST_DIV_N CLK_DIV] [mash_d0 mash_d1 mash_d2 mash_d3 mash_d4 mash_d5 mash_d6 mash_d7 mash_d8 mash_d9 mash_d10 mash_d11 mash_d12 mash_d13 mash_d14 mash_d15 mash_d16 mash_d17 mash_d18 mash_d19 mash_d20 mash_d21 mash_d22 mash_d23 mash_d24 mash_d25 mash_d26] mash_adc
Amash [mash_d0 mash_d1 mash_d2 mash_d3 mash_d4 mash_d5 mash_d6 mash_d7 mash_d8 mash_d9 mash_d10 mash_d11 mash_d12 mash_d13 mash_d14 mash_d15 mash_d16 mash_d17 mash_d18 mash_d19 mash_d20 mash_d21 mash_d22 mash_d23 mash_d24 mash_d25 mash_d26] [mash_q0 mash_q1 mash_q2 mash_q3] mash_vlog
Amash_out [mash_q0 mash_q1 mash_q2 mash_q3] [P3 P2 P1 P0] mash_dac
.model mash_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model mash_vlog d_cosim simulation="ivlng" sim_args=["mash_cosim.vvp"] delay=20p
.model mash_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=20p t_fall=20p
BPV PVAL 0 V = (8*V(P3) + 4*V(P2) + 2*V(P1) + V(P0)) / {vdd}
.option method=trap
.tran 20p 290n
.control
* root: the project root, the sourcepath entry (spicelib's .spiceinit adds it) that holds
* rtl/mash111.sv
set silent_fileio
foreach dir $sourcepath
  fopen fh $dir/rtl/mash111.sv
  if $fh >= 0
    set root = $dir
    fclose $fh
  end
end
unset silent_fileio
* benches/cosim.py compile_command(): the RTL into the run folder
shell iverilog -g2012 -o mash_cosim.vvp $root/rtl/mash_cosim.sv $root/rtl/mash111.sv
run
let k = 0
let psum = 0
while k < 30
  let tk = 20n + (k + 2) * 8n + 4n
  meas tran pk find v(pval) at=$&tk
  let pr = floor(pk + 0.5)
  echo cycle $&k P $&pr
  let psum = psum + pr
  let k = k + 1
end
let p_mean = psum / 30
echo p_mean = $&p_mean
echo word = 8.7
.endc
.end
