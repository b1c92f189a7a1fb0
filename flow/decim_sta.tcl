# Final timing of the routed decimator at one kit corner, called by decim_flow.sh

foreach name {DECIM_RESULTS DECIM_LIBERTY DECIM_SDC DECIM_FIGURES} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set results $::env(DECIM_RESULTS)

# design and corner
read_liberty $::env(DECIM_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(DECIM_SDC)
set_propagated_clock [all_clocks]

# parasitics
# Without the flow's extraction, wires are estimated from placement with the
# platform's layer RC, and there is no annotation to check.
set have_spef [file exists $results/6_final.spef]
if { $have_spef } {
  read_spef $results/6_final.spef
} else {
  puts stderr "decim_sta: no 6_final.spef, timing with parasitics estimated from placement"
  source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
  estimate_parasitics -placement
}

# OpenSTA takes one of -early and -late at a time.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constraint check
# Any warning from check_setup (unclocked register, unconstrained endpoint,
# loop) means the slacks below leave paths out, so it stops the run.
set setup_report [file rootname $::env(DECIM_FIGURES)]_check_setup.rpt
check_setup -verbose > $setup_report
if { [file size $setup_report] > 0 } {
  error "check_setup reported problems, see $setup_report"
}

# annotation check
# The tree builder leaves dummy loads (clkload*) whose outputs drive nothing,
# so only an unannotated driver with a load is an error.
proc load_count { driver_name } {
  set pin [get_pins -quiet $driver_name]
  if { $pin eq "" } {
    set net [get_nets -quiet $driver_name]
    if { $net eq "" } {
      return 0
    }
    return [llength [get_pins -quiet -of_objects $net]]
  }
  # an unconnected pin gives the string NULL, not an empty list
  set net [get_nets -quiet -of_objects $pin]
  if { $net eq "" || $net eq "NULL" } {
    return 0
  }
  set loads [expr { [llength [get_pins -quiet -of_objects $net]] - 1 }]
  set port [get_ports -quiet [get_full_name $net]]
  if { $port ne "" && [get_property $port direction] eq "output" } {
    incr loads
  }
  return $loads
}

if { $have_spef } {
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set annotation [sta::redirect_string_end]
  set missing 0
  foreach line [split $annotation "\n"] {
    set driver_name [string trim $line]
    if { $driver_name eq "" || [string match "Found *" $driver_name] } {
      continue
    }
    if { [load_count $driver_name] > 0 } {
      puts stderr "decim_sta: $driver_name drives a load but has no parasitics"
      incr missing
    }
  }
  if { $missing > 0 } {
    error "$missing loaded nets without parasitics"
  }
}

# slacks
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
set setup_slack [sta::worst_slack -max]
set hold_slack [sta::worst_slack -min]
foreach slack [list $setup_slack $hold_slack] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no constrained path found (slack $slack)"
  }
}

set out [open $::env(DECIM_FIGURES) w]
puts $out "setup_slack_ns [format %.4f $setup_slack]"
puts $out "hold_slack_ns [format %.4f $hold_slack]"
close $out
