# SESSION FOR ONE CORNER
foreach name {SAR_CORNER SAR_LIBS SAR_ODB SAR_SPEF SAR_SDC SAR_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}

foreach lib $::env(SAR_LIBS) {
  read_liberty $lib
}
read_db $::env(SAR_ODB)
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SAR_SPEF)

# SANITY
if { [llength [all_clocks]] != 1 } {
  error "expected one clock, found [llength [all_clocks]]"
}
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if { $problems ne "" } {
  error "check_setup: $problems"
}

# CTS leaves the outputs of its dummy loads unconnected, so only a driver
# whose pin is on a net is missing parasitics.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  if { [[sta::find_pin $name] net] ne "NULL" } {
    error "no parasitics for the net driven by $name"
  }
}

# REPORTS
set corner $::env(SAR_CORNER)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded > $::env(SAR_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded >> $::env(SAR_REPORT)
report_check_types -recovery -removal -max_delay -min_delay -max_slew \
  -max_capacitance -max_fanout -violators >> $::env(SAR_REPORT)

# FIGURES
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {kind value} [list setup $setup hold $hold] {
  if { abs($value) > 1e20 } {
    error "no constrained $kind path at corner $corner"
  }
}
puts [format "SLACK %s setup %.4f" $corner $setup]
puts [format "SLACK %s hold %.4f" $corner $hold]
