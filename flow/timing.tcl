# SETTINGS
foreach name {VELKICK_CORNER VELKICK_LIB VELKICK_ODB VELKICK_SDC VELKICK_RCX VELKICK_RESULT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
foreach name {VELKICK_LIB VELKICK_ODB VELKICK_SDC VELKICK_RCX} {
  if {![file readable $::env($name)]} { error "$::env($name) can't be read" }
}
set corner $::env(VELKICK_CORNER)
set work [file dirname $::env(VELKICK_RESULT)]

# DESIGN
read_liberty $::env(VELKICK_LIB)
read_db $::env(VELKICK_ODB)

# EXTRACTION
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(VELKICK_RCX)
set spef [file join $work $corner.spef]
write_spef $spef
read_spef $spef

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(VELKICK_SDC)

# The derate is read back from the constraints as the timer holds them, not from the SDC's text
set written [file join $work $corner.sdc]
write_sdc $written
set channel [open $written]
set text [read $channel]
close $channel
set early {}
set late {}
foreach line [split $text "\n"] {
  if {![regexp {^set_timing_derate\s} $line]} continue
  set factor [lindex $line end]
  if {[lsearch -exact $line -early] >= 0} { lappend early $factor }
  if {[lsearch -exact $line -late] >= 0} { lappend late $factor }
}
if {![llength $early] || ![llength $late]} { error "no early and late derate in the constraints" }
if {[llength [lsort -unique -real $early]] != 1 || [llength [lsort -unique -real $late]] != 1} {
  error "derates differ between delay types: early $early, late $late"
}
set early [lindex $early 0]
set late [lindex $late 0]
if {abs((1.0 - $early) - ($late - 1.0)) > 1e-6} { error "early $early and late $late derates are not symmetric" }
set derate_pct [expr {($late - 1.0) * 100.0}]

# COVERAGE
# A constraint that matches nothing only warns, so every port and register pin must show both slacks
set unconstrained {}
set signal_ports {}
foreach port [get_ports *] {
  if {[get_property $port direction] in {input output}} { lappend signal_ports $port }
}
foreach object [concat $signal_ports [all_registers -data_pins] [all_registers -async_pins]] {
  foreach side {slack_max slack_min} {
    set value [get_property $object $side]
    if {![string is double -strict $value] || abs($value) > 1e6} {
      lappend unconstrained "[get_full_name $object] $side"
    }
  }
}
if {[llength $unconstrained]} { error "untimed at $corner: [join $unconstrained {, }]" }

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} { error "no constrained path at $corner (slack $value)" }
}

set channel [open $::env(VELKICK_RESULT) w]
puts $channel [format "setup %.4f" $setup]
puts $channel [format "hold %.4f" $hold]
puts $channel [format "derate %.2f" $derate_pct]
close $channel
