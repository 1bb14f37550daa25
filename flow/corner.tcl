# one corner of the routed sequencer: Liberty, SDC and parasitics extracted with the corner's rules
foreach name {DULMAC_ROOT FLOW_RESULTS CORNER_LIBERTY CORNER_RULES CORNER_REPORT CORNER_SPEF} {
  if {![info exists ::env($name)]} {
    puts stderr "corner.tcl: $name is not set"
    exit 1
  }
}

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIBERTY)
read_sdc $::env(DULMAC_ROOT)/flow/sequencer.sdc
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# netlist
# Every signal pin of the routed netlist with its net, and whether its cell is a register, so that the bench
# can trace where RST_N reaches.
proc netlist {} {
  set block [ord::get_db_block]
  foreach bterm [$block getBTerms] {
    set net [$bterm getNet]
    if {$net eq "NULL" || [$bterm getSigType] ni {SIGNAL CLOCK}} {
      continue
    }
    puts [join [list port [$bterm getName] [string tolower [$bterm getIoType]] [$net getName]]]
  }
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set kind [expr {[$master isSequential] ? "register" : "logic"}]
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      set mterm [$iterm getMTerm]
      if {$net eq "NULL" || [$mterm getSigType] ni {SIGNAL CLOCK}} {
        continue
      }
      set fields [list pin [$inst getName] [$master getName] [$mterm getName]]
      lappend fields [string tolower [$mterm getIoType]] [$net getName] $kind
      puts [join $fields]
    }
  }
}

# reports
proc reports {} {
  set controls [get_ports {STORE EN HALF STROBE_EN WIN DAC[*]}]
  puts "check_setup"
  check_setup -verbose
  puts "worst setup"
  report_worst_slack -max -digits 4
  puts "worst hold"
  report_worst_slack -min -digits 4
  puts "electrical"
  report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
  puts "controls"
  report_checks -path_delay max -to $controls -group_path_count 100 -endpoint_path_count 1 \
    -unique_paths_to_endpoint -format end -digits 4
  puts "comparator"
  report_checks -path_delay max -from [get_ports CMP] -fields {slew cap input_pins} -digits 4
  puts "setup"
  report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 4
  puts "hold"
  report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 4
  puts "netlist"
  netlist
}
tee -quiet -file $::env(CORNER_REPORT) reports
exit
