# gigainject controller, times in ps and loads in fF
current_design gigainject_ctrl

# Ring period and divider stage at the corner being timed. The flow builds
# for the fast ring, and its final report also times the slow Liberty
# against the slow ring, because ring and logic share the die's corner. The
# periods are 15% below the shortest the osc bench gives (8.52 GHz at ff,
# 6.29 GHz at ss). A stage is bit 0 falling to bit 1 moving in the TSPC
# ripple with 1 fF loads, 44 ps at ss and 22 ps at ff.
if {[info exists ::ctrl_corner] && $::ctrl_corner eq "slow"} {
  set vco_period 138
  set stage 45
} else {
  set vco_period 102
  set stage 22
}

# reference clock at its highest rate
create_clock -name clk -period 3333 [get_ports clk]

# Divider clocks, with bit 0 rising on odd ring edges and div_out rising on
# ring edge 0, four stages after bit 0 falls.
set T $vco_period
create_clock -name div_state0 -period [expr {2 * $T}] -waveform [list $T [expr {2 * $T}]] \
  [get_ports {div_state[0]}]
create_clock -name div_out -period [expr {16 * $T}] -waveform [list 0 [expr {8 * $T}]] \
  [get_ports div_out]
set_clock_latency -source [expr {4 * $stage}] [get_clocks div_out]

set_clock_uncertainty 10 [all_clocks]

# 5% derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# divider bits ripple from bit 0's fall, one stage a bit
foreach bit {1 2 3} {
  set_input_delay -clock div_state0 -clock_fall [expr {$bit * $stage}] [get_ports "div_state\[$bit\]"]
}

# The copies load only at the bit 0 rise into states 3, 7, 11 and 15, while
# bit 1 is high. Bits 3:2 and the div_out count last moved at least three ring
# periods earlier, so those paths get two bit 0 periods.
set copies [get_cells -hierarchical {*upper_copy* *quarter_copy*}]
set_multicycle_path -setup 2 -from [get_ports {div_state[2] div_state[3]}] -to $copies
set_multicycle_path -hold 1 -from [get_ports {div_state[2] div_state[3]}] -to $copies
set_multicycle_path -setup 2 -from [get_clocks div_out] -to $copies
set_multicycle_path -hold 1 -from [get_clocks div_out] -to $copies

# Crossings into the reference domain
# The Gray count and the copies hold their code only while every bit reaches
# the first synchroniser stage within one source period of the others, so
# each bit's delay is held under one bit 0 period. The source latency of
# div_out stays in its paths, so their bound starts after it. The divider state is read
# by its ripple order, so its bits get one stage on top of their own ripple
# and the synchroniser's setup.
set sync_setup 40
set_max_delay -ignore_clock_latency -from [get_clocks div_state0] -to [get_clocks clk] [expr {2 * $T}]
set_max_delay -ignore_clock_latency -from [get_clocks div_out] -to [get_clocks clk] \
  [expr {2 * $T + 4 * $stage}]
set_max_delay -ignore_clock_latency -from [get_ports {div_state[0]}] -to [get_clocks clk] \
  [expr {$sync_setup + $stage}]
foreach bit {1 2 3} {
  set_max_delay -ignore_clock_latency -from [get_ports "div_state\[$bit\]"] -to [get_clocks clk] \
    [expr {($bit + 1) * $stage + $sync_setup}]
}
set_false_path -hold -from [get_clocks {div_state0 div_out}] -to [get_clocks clk]

# The divider count is reset from the reference domain and released at any
# phase of the divider; its start value drops out of every count difference.
set_false_path -from [get_clocks clk] -to [get_clocks {div_state0 div_out}]

# reference-domain inputs and outputs
# The macro's flags move tens of picoseconds after the reference edge; the
# register bus and reset come from the SoC on the same clock.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_input_delay -clock clk 100 [get_ports {phase_ok vc_low vc_high}]
set_input_delay -clock clk 1000 [get_ports {rst_n psel penable pwrite paddr* pwdata*}]
set_output_delay -clock clk 1000 [all_outputs]
set_load 3 [all_outputs]
