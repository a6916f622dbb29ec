* Ideal (behavioural) blocks of POISE-TILE's loop, for closing the loop before the transistors and
* for swapping one block at a time. Bench models, not product cells. Each has the ports of the
* block it stands for, where it stands for one, so the loop deck swaps it by name.

* Detector: two resettable flops clocked by REF and FB; reset when both are up, after 200 ps.
.subckt ideal_pfd VDD VSS REF FB UP UPB DN DNB
aref [REF FB] [ref_d fb_d] pfd_in
.model pfd_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
aup one ref_d null rst up_d upb_d pfd_ff
adn one fb_d null rst dn_d dnb_d pfd_ff
.model pfd_ff d_dff clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=10e-12 fall_delay=10e-12
aand [up_d dn_d] rst pfd_and
.model pfd_and d_and rise_delay=200e-12 fall_delay=10e-12
aone one pfd_one
.model pfd_one d_pullup
aout [up_d upb_d dn_d dnb_d] [UP UPB DN DNB] pfd_out
.model pfd_out dac_bridge out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12
.ends ideal_pfd

* Pump: Icp into VCP while UP, out of it while DN; the switching is smooth for the solver.
.subckt ideal_cp VDD VSS UP DN VCP icp=30u mis=0
bup VDD VCP i = {icp*(1+mis/2)} * 0.5*(1+tanh((v(UP)-{vdd/2})/0.03))
bdn VCP VSS i = {icp*(1-mis/2)} * 0.5*(1+tanh((v(DN)-{vdd/2})/0.03))
.ends ideal_cp

* Oscillator: frequency linear in VCTRL, f = f0 + kv (VCTRL - v0), rail-to-rail digital output.
.subckt ideal_vco VCTRL VCO_D f0=870e6 kv=400e6 v0=0.6
avco VCTRL VCO_D vco_osc
.model vco_osc d_osc cntl_array=[-1 3] freq_array=[{f0+kv*(-1-v0)} {f0+kv*(3-v0)}] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12
.ends ideal_vco
