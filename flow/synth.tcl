# ---------------------------------------------------------------------------
# synth.tcl  Yosys synthesis of tolrail_logic to sg13g2_stdcell
# ---------------------------------------------------------------------------

foreach name {LIBERTY LOGIC_DIR} {
    if {![info exists ::env($name)]} {
        error "synth.tcl: $name is not set"
    }
}

set root      [file normalize [file join [file dirname [info script]] ..]]
set liberty   $::env(LIBERTY)
set logic_dir $::env(LOGIC_DIR)
set top       tolrail_logic
set sources   [list $root/rtl/tolrail_logic.sv $root/rtl/tolrail_clock_gate.sv]

foreach path [concat [list $liberty] $sources] {
    if {![file readable $path]} {
        error "synth.tcl: cannot read $path"
    }
}
file mkdir $logic_dir

# ---------------------------------------------------------------------------
# Read
# ---------------------------------------------------------------------------

# The kit cells are read as black boxes first, so the clock gate's
# sg13g2_lgcp_1 instance resolves. SYNTHESIS selects that instance.
yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS --top $top {*}$sources
yosys hierarchy -check -top $top

# ---------------------------------------------------------------------------
# Synthesise and map
# ---------------------------------------------------------------------------

yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Ties
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# The lgcp cell is dont_use in the Liberty file, so it only appears through
# the explicit instance. Exactly one is expected.
yosys check -assert
yosys select -assert-none t:\$*
yosys select -assert-count 1 t:sg13g2_lgcp_1
yosys tee -o $logic_dir/$top.stat stat -liberty $liberty

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

yosys write_verilog -noattr $logic_dir/$top.v
yosys write_json $logic_dir/$top.json
