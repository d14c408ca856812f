# Final timing at one corner

foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_CORNER} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
set results $::env(FLOW_RESULTS)

# Load the routed design
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate for on-chip variation
# Early paths are shortened and late ones lengthened, which makes setup and
# hold both pessimistic.
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

# Count unrouted nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $terminals >= 2 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}

# Report
report_checks -path_delay min_max -format end -group_path_count 5
report_checks -path_delay max -fields {slew cap}
report_checks -path_delay min -fields {slew cap}
set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "flow-timing: corner %s setup_ns %.4f hold_ns %.4f unrouted %d" \
  $::env(FLOW_CORNER) $setup $hold $unrouted]
