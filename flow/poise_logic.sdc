# poise_logic constraints, for the flow and for the flow bench's timing
source /opt/signoff/sdc.tcl

# clocks: CLK_DIV at its shortest cycle, modulus 4 of 1 GHz
create_clock -name CLK_REF -period 10.0 [get_ports CLK_REF]
create_clock -name CLK_DIV -period 4.0 [get_ports CLK_DIV]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# slow and fast corners with a 5 % derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# register port on CLK_REF
set ref_outside [at_mean_arrival CLK_REF]
set apb_inputs [get_ports {PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set_input_delay {*}$ref_outside -max 2.5 $apb_inputs
set_input_delay {*}$ref_outside -min 0.0 $apb_inputs
set_output_delay {*}$ref_outside -max 2.5 [get_ports {PRDATA[*] PREADY PSLVERR}]
set_output_delay {*}$ref_outside -min 0.0 [get_ports {PRDATA[*] PREADY PSLVERR}]

# analog controls on CLK_REF
set controls [get_ports {EN BAND[*] ICP[*] FORCE FSEL[*] OE LOCK}]
set_output_delay {*}$ref_outside -max 2.0 $controls
set_output_delay {*}$ref_outside -min 0.0 $controls

# P is loaded by the MMD 1.75 ns before the next CLK_DIV edge
set div_outside [at_mean_arrival CLK_DIV]
set_output_delay {*}$div_outside -max 1.75 [get_ports {P[*]}]
set_output_delay {*}$div_outside -min 0.0 [get_ports {P[*]}]

# asynchronous inputs, each into two flops
set async_inputs [get_ports {RST_N VHI VLO}]
set_input_delay {*}$ref_outside 0.0 $async_inputs
# RST_N, VHI and VLO have no clock outside; each is bounded to half a CLK_REF cycle into its
# synchroniser, and has no hold check.
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Every path between CLK_REF and CLK_DIV ends in two flops (toggles, Gray counts, LOCK, the
# monitor's verdicts), reads data held two CLK_DIV cycles by the handshake, or is the monitor's
# alarm and fault straight to OE, FORCE and FSEL. Each is bounded to one CLK_DIV cycle and has no
# hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks CLK_REF] -to [get_clocks CLK_DIV]
set_false_path -hold -from [get_clocks CLK_REF] -to [get_clocks CLK_DIV]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks CLK_DIV] -to [get_clocks CLK_REF]
set_false_path -hold -from [get_clocks CLK_DIV] -to [get_clocks CLK_REF]
