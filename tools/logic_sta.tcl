# OpenSTA constraints and reports for tools/logic_sta.sh (LIB, NETLIST and OUT from the environment).

read_liberty $env(LIB)
read_verilog $env(NETLIST)
link_design poise_logic

# clocks: CLK_DIV at modulus 4 of 1 GHz, handshaken crossings only
create_clock -name CLK_REF -period 10.0 [get_ports CLK_REF]
create_clock -name CLK_DIV -period 4.0 [get_ports CLK_DIV]
set_clock_groups -asynchronous -group CLK_REF -group CLK_DIV
set_clock_transition 0.15 [all_clocks]

# slow corner with a 5 % derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# The reset synchronisers' outputs reach every flop of their domain (about 1200 and 280 pins);
# their recovery and removal belong to the reset trees the flow builds, so they are not timed
# here. OpenSTA ignores set_ideal_network, hence the false paths.
set_false_path -through [get_nets {rst_ref_n rst_div_n}]

# register port and outputs on CLK_REF
set ref_inputs [get_ports {PSEL PENABLE PWRITE PADDR* PWDATA*}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $ref_inputs
set_input_delay 2.5 -clock CLK_REF $ref_inputs
set_output_delay 2.5 -clock CLK_REF [get_ports {PRDATA* PREADY PSLVERR}]
set_output_delay 2.0 -clock CLK_REF [get_ports {EN BAND* ICP* FORCE FSEL* OE LOCK}]

# P is loaded by the MMD 1.75 ns before the next CLK_DIV edge
set_output_delay 1.75 -clock CLK_DIV [get_ports {P[*]}]
set_load 0.010 [all_outputs]

# asynchronous inputs: each enters through two flops
set_false_path -from [get_ports {RST_N VHI VLO}]

# reports, each flop named by the net on its Q
proc point_name {pin} {
    set inst [get_cells -quiet -of_objects $pin]
    if {[llength $inst] != 1} { return [get_full_name $pin] }
    set q [get_pins -quiet [get_full_name $inst]/Q]
    if {$q eq ""} { return [get_full_name $pin] }
    return [get_full_name [get_nets -of_objects $q]]
}

proc path_line {path} {
    format "%-8s %7.3f  %s -> %s" [get_name [get_property $path endpoint_clock]] \
        [get_property $path slack] [point_name [get_property $path startpoint]] \
        [point_name [get_property $path endpoint]]
}

foreach path [find_timing_paths -path_delay max -group_path_count 1] {
    puts "worst setup slack [path_line $path]"
}
set ends [open $env(OUT)/ends.txt w]
foreach path [find_timing_paths -path_delay max -group_path_count 60 -endpoint_path_count 1] {
    puts $ends [path_line $path]
}
close $ends
report_checks -path_delay max -group_path_count 4 -fields {net fanout cap slew} -digits 3 \
    > $env(OUT)/paths.txt
report_checks -path_delay min -group_path_count 5 -format end > $env(OUT)/hold.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $env(OUT)/limits.txt
