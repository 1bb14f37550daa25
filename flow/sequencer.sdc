set period 6.25

# figures of the bench and the limits file
if {![info exists ::env(DULMAC_ROOT)]} {
  error "sequencer.sdc: DULMAC_ROOT, the project's root, is not set"
}
set root $::env(DULMAC_ROOT)
set figures [exec python3 $root/flow/figures.py]
foreach name {output_factor cmp_setup_factor storage_output_factor clock_to_q_slow_ns clock_to_q_fast_ns} {
  if {![dict exists $figures $name]} {
    error "sequencer.sdc: flow/figures.py gave no $name"
  }
}

# corner of the loaded Liberty
# OpenSTA's port delays hold at every corner of a session. With both corners loaded, as in the flow's
# repair, the slow figure is set, and the fast one is judged in a session of the fast corner alone.
if {[llength [get_libs -quiet *__ss_*]] > 0} {
  set clock_to_q [dict get $figures clock_to_q_slow_ns]
} elseif {[llength [get_libs -quiet *__ff_*]] > 0} {
  set clock_to_q [dict get $figures clock_to_q_fast_ns]
} else {
  error "sequencer.sdc: neither the ss nor the ff Liberty is loaded"
}
set output_ns [expr {[dict get $figures output_factor] * $clock_to_q}]
set cmp_setup_ns [expr {[dict get $figures cmp_setup_factor] * $clock_to_q}]
set storage_output_ns [expr {[dict get $figures storage_output_factor] * $clock_to_q}]

# clock
create_clock -name CLK -period $period [get_ports CLK]
# Give CLK the column benches' 100 ps edge in place of a driving cell, whose delay would fall before the
# port, so that the output limit counts from the CLK port as the benches do.
set_input_transition 0.1 [get_ports CLK]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
# The column's buf_2 drives CMP, and the host's WE and RST_N are taken as the same kit buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CMP WE RST_N}]

# comparator decision
set_input_delay -clock CLK -max [expr {$period - $cmp_setup_ns}] [get_ports CMP]
# CMP changes only after the latch strobe, which follows the CLK fall.
set_input_delay -clock CLK -min [expr {$period / 2}] [get_ports CMP]

# write request
# The host launches WE on the CLK rise and is given half a period for it.
set_input_delay -clock CLK -max [expr {$period / 2}] [get_ports WE]
set_input_delay -clock CLK -min 0 [get_ports WE]

# reset
# RST_N is asynchronous and its release passes two synchroniser flops, so only a bound of one period to
# the synchroniser is kept, in place of the recovery check, and removal is not checked.
set_input_delay -clock CLK 0 [get_ports RST_N]
set_max_delay -ignore_clock_latency -from [get_ports RST_N] $period
set_false_path -hold -from [get_ports RST_N]

# controls of the trial path
set controls [get_ports {EN HALF STROBE_EN DAC[*]}]
set_output_delay -clock CLK -max [expr {$period - $output_ns}] $controls
# The column has no hold requirement on its controls, so 0 only keeps them from changing before the edge.
set_output_delay -clock CLK -min 0 $controls

# storage controls
# STORE and WIN are off the trial path. STORE need only fall before the first trial's controls move, and WIN
# at the limit of STORE keeps four full storage cycles after a grant, so both are held to the bench's
# storage_output_ns, about half the period of the fastest clock at the corner.
set storage [get_ports {STORE WIN}]
set_output_delay -clock CLK -max [expr {$period - $storage_output_ns}] $storage
set_output_delay -clock CLK -min 0 $storage

# result to the host
# The host registers CODE and VALID at the next CLK rise, and keeps half a period for its wiring and setup.
set results [get_ports {CODE[*] VALID}]
set_output_delay -clock CLK -max [expr {$period / 2}] $results
set_output_delay -clock CLK -min 0 $results

# loads
# Each control drives the input of one kit cell in cells/column.spice, the largest of which is the inv_4 of
# the 64 and 32 groups' plates. The host's inputs are taken as the same.
set load 0
foreach pin [get_lib_pins -quiet */sky130_fd_sc_hd__inv_4/A] {
  set load [expr {max($load, [get_property $pin capacitance])}]
}
if {$load <= 0} {
  error "sequencer.sdc: no capacitance of sky130_fd_sc_hd__inv_4/A in the loaded Liberty"
}
set_load $load [all_outputs]
