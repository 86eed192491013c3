# ---------------------------------------------------------------------------
# tolrail_logic.sdc  constraints of the blanking logic
# ---------------------------------------------------------------------------

current_design tolrail_logic

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

set clock_period 500.0

create_clock -name clk -period $clock_period [get_ports clk]

# Clock-tree latency counts once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set_input_transition 1.0 [all_inputs]

# Bound on the core's DONE input and its wiring, in pF. tools/flow.tcl
# fails when the extracted core loads DONE more.
set_load 0.040 [get_ports done]

# Port delays count from the registers' mean clock arrival, which moves
# once the tree is built. Each is a fifth of the period.
source /opt/signoff/sdc.tcl
set outside   [at_mean_arrival clk]
set port_time [expr {0.2 * $clock_period}]

set_input_delay  {*}$outside -max $port_time [get_ports {pd comp}]
set_input_delay  {*}$outside -min 0.0        [get_ports {pd comp}]
set_output_delay {*}$outside -max $port_time [get_ports done]
set_output_delay {*}$outside -min 0.0        [get_ports done]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
