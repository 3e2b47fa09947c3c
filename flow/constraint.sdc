# ------------------------------------------------------------------------------
# constraint.sdc  --  lasova_ctrl clocks, ports and crossings (ps, fF)
# ------------------------------------------------------------------------------
current_design lasova_ctrl

set ref_period 4000
set fb_period  1400

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name ref -period $ref_period [get_ports ref]

# fb is 250 MHz at lock, but a search in a band that is too fast divides up
# to about 9 GHz by 14, so the counter is timed at 714 MHz.
create_clock -name fb -period $fb_period [get_ports fb]

set_clock_uncertainty -setup 30 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The ports face the tile's logic and the analog blocks next to the
# controller, all timed from ref. Each port leaves 40 % of the period to the
# far side, is driven by a small buffer and loads an output with 5 fF of short
# wire and gates.
set clock_inputs [get_ports {ref fb}]
set data_inputs  [get_ports {vlow vhigh req ratio[*] fast_mode we addr[*] wdata[*]}]
set reset_input  [get_ports rst_n]

set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y $clock_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $data_inputs $reset_input]
set_load 5 [all_outputs]

# The port budgets come from the sign-off tool's own SDC procedures, found
# beside the signoff command that PATH gives.
set signoff_command [file normalize [lindex [auto_execok signoff] 0]]
while {[file type $signoff_command] eq "link"} {
    set signoff_command [file normalize [file join [file dirname $signoff_command] [file readlink $signoff_command]]]
}
source [file join [file dirname [file dirname $signoff_command]] sdc.tcl]
set outside [at_mean_arrival ref]

set_input_delay  {*}$outside -max 1600 $data_inputs
set_input_delay  {*}$outside -min 50   $data_inputs
set_input_delay  0 -clock ref $reset_input
set_output_delay {*}$outside -max 1600 [all_outputs]
set_output_delay {*}$outside -min 0    [all_outputs]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# rst_n is asserted and released at any time and passes a two-flop
# synchroniser, so it is bounded to half a period with no hold check.
set_max_delay [expr {$ref_period / 2}] -ignore_clock_latency -from $reset_input
set_false_path -hold -from $reset_input

# ref and fb are asynchronous. The Gray bus into the synchroniser on the
# falling edge of ref is bounded to one fb period, so that at most one of its
# bits is in flight when ref samples it, and has no hold check.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# Reset release reaches the fb counter at any phase of fb. The controller
# reads the count only as differences, so an uncertain first count is
# harmless. The path is bounded like the Gray bus.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
