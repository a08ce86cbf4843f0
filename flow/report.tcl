# Figures of the routed sequencer

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# Load the routed design at the slow, fast and typical corners
read_db $results/6_final.odb
define_corners slow fast typical
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
foreach lib $::env(LIB_FILES) {
  read_liberty -corner typical $lib
}
read_sdc $::env(SDC_FILE)

# Both corners share the flow's one extraction, from the platform's only set of rules
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Stop on an incomplete timing graph, whose slack would cover only part of the design
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if { $problems ne "" } {
  puts $problems
  error "check_setup found unconstrained or unclocked logic"
}

set figures [open $reports/figures.tmp w]

# Record the worst slack at each corner
foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $figures "setup_slack_$corner $setup"
  puts $figures "hold_slack_$corner $hold"
  puts "$corner corner: worst setup slack $setup ns, worst hold slack $hold ns"
  report_checks -corner $corner -path_delay max -group_path_count 3 \
    -format full_clock_expanded > $reports/timing_setup_$corner.rpt
  report_checks -corner $corner -path_delay min -group_path_count 3 \
    -format full_clock_expanded > $reports/timing_hold_$corner.rpt
}

# Add up the cells, leaving out fill and well taps
set area 0.0
set cells 0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] in {CORE_SPACER CORE_WELLTAP} } {
    continue
  }
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] \
    * [ord::dbu_to_microns [$master getHeight]]}]
  incr cells
}
puts $figures "cell_area_um2 $area"
puts $figures "cell_count $cells"
puts "standard cells: $cells, $area um2"

# Count cmp at its own rate for power, two edges in every slot of 50
# clocks, because the timing clock of the clk period overstates its tree.
set period [get_property [get_clocks clk] period]
create_clock -name cmp -period [expr {50 * $period}] [get_ports cmp]
set_propagated_clock [get_clocks cmp]

# Estimate power at the typical corner with the default activities
# Every data input switches once in 50 clocks (activity 0.02), and the analysis
# propagates that through the logic. Every clock net, the gated ones included,
# then switches at the full rate of its clock, so this figure ignores the gating.
set_power_activity -input -activity 0.02
report_power -corner typical > $reports/power_default.rpt
set power [lindex [sta::design_power [sta::find_scene typical]] 3]
puts $figures "power_default_w $power"
puts "power with default activities, every clock net at full rate: $power W"

# Estimate power from normal refresh
# The activities of every pin come from the routed netlist's refresh run
# (flow/activity.sv), which shows how rarely each gated clock runs. A pin
# that the recording leaves out would fall back to the default, so none may,
# except the pins of antenna diodes, which the simulation netlist leaves out
# and which have no power of their own.
read_vcd -scope activity/dut $reports/refresh.vcd
sta::redirect_string_begin
report_activity_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if { ![regexp {vcd\s+([0-9]+)} $annotation -> annotated] || $annotated == 0 } {
  error "the refresh recording annotated no pin"
}
set diodes 0
set missing {}
foreach line [split $annotation "\n"] {
  if { ![regexp {^\s+(\S+)/(\S+)\s*$} $line -> instance pin] } {
    continue
  }
  set cell [get_cells -quiet $instance]
  if { [llength $cell] == 1 && [string match "*__diode_*" [get_property $cell ref_name]] } {
    incr diodes
  } else {
    lappend missing $instance/$pin
  }
}
puts "vcd annotated $annotated pins, unannotated [llength $missing] pins and $diodes antenna diode pins"
if { [llength $missing] > 0 } {
  error "[llength $missing] pins have no activity from the refresh recording: [lrange $missing 0 9]"
}
report_power -corner typical > $reports/power_typical.rpt
set power [lindex [sta::design_power [sta::find_scene typical]] 3]
puts $figures "power_typical_w $power"
puts "typical corner: $power W from the refresh recording"

# Show how often each clock gate passes a clock edge in the recording
set gates [get_cells -hierarchical *_gate.latch]
if { [llength $gates] == 0 } {
  error "the netlist has no clock gate"
}
foreach gate $gates {
  set name [get_full_name $gate]
  set transitions [lindex [get_property [get_pins $name/GCLK] activity] 0]
  set share [expr {100.0 * $transitions * $period * 1e-9 / 2.0}]
  puts [format "clock gate %s passes %.1f%% of the clock edges" $name $share]
}

close $figures
file rename -force $reports/figures.tmp $reports/figures.txt
