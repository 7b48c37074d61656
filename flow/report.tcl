# ------------------------------------------------------------------------------
# report.tcl  Slack or power of the routed logic at one corner
# ------------------------------------------------------------------------------

set corner  $::env(REPORT_CORNER)
set folder  $::env(REPORT_DIR)
set figures [open $folder/$corner.figures w]

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)

# The platform's extraction rules are nominal. Capacitance is scaled by the
# spread of the kit's max and min rule sets (12%) at the slow and fast corners.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale [dict get {slow 1.12 typical 1.0 fast 0.88} $corner]
adjust_rc -cc_factor $scale -gndc_factor $scale
write_spef $folder/$corner.spef
read_spef $folder/$corner.spef

read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

if {$corner ne "typical"} {
  # The forwarded clock is the only port that may go without a delay
  check_setup -verbose > $folder/$corner.check_setup
  set check [open $folder/$corner.check_setup]
  foreach line [split [read $check] "\n"] {
    if {[regexp {^\s+(\S+)} $line -> name] && $name ne "comp_clk"} {
      error "constraints incomplete at $name, see $folder/$corner.check_setup"
    }
  }
  close $check
  report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} > $folder/$corner.setup
  report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} > $folder/$corner.hold
  report_clock_properties > $folder/$corner.clocks
  puts $figures "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
  puts $figures "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
}

# ------------------------------------------------------------------------------
# Power in conversion
# ------------------------------------------------------------------------------

# Activity in conversion after calibration, in transitions a cycle of clk at
# 16 MHz. A decision flips with probability one half in 12 of the 16 cycles of
# a conversion, so comp_p and comp_n make 0.375. Registers on the running
# clock make 0.1, the mean of the cycle counter, the DAC word, the result and
# the strobes over a conversion. OpenSTA's own propagation would leave every
# counter at zero. rst_n is held high, cal_start low, GATE of the engine clock
# gate low and the registers behind the gate hold their state. OpenSTA refuses
# a density of exactly zero, so a held pin is given one transition a second.
# Densities are per ns because -activity divides by a zero period here.
set cycle   62.5
set held    1e-9

proc gated_registers {pin} {
  set found {}
  set net [$pin net]
  if {$net eq "NULL"} {
    return $found
  }
  foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
    set cell [get_cells -of_objects $load]
    set master [get_lib_cells -of_objects $cell]
    if {[get_property $master is_buffer] || [get_property $master is_inverter]} {
      foreach out [get_pins -of_objects $cell -filter "direction == output"] {
        lappend found {*}[gated_registers $out]
      }
    } else {
      lappend found $cell
    }
  }
  return $found
}

if {$corner eq "typical"} {
  set_power_activity -input_ports {comp_p comp_n} -density [expr {0.375 / $cycle}] -duty 0.5
  set_power_activity -input_ports rst_n     -density $held -duty 1
  set_power_activity -input_ports cal_start -density $held -duty 0
  set_power_activity -pins [get_pins engine_gate/GATE] -density $held -duty 0

  set gated [gated_registers [get_pins engine_gate/GCLK]]
  if {[llength $gated] == 0} {
    error "no register found behind engine_gate"
  }
  foreach register [all_registers -cells] {
    set outputs [get_pins -of_objects $register -filter "direction == output"]
    if {$register in $gated} {
      set_power_activity -pins $outputs -density $held -duty 0.5
    } else {
      set_power_activity -pins $outputs -density [expr {0.1 / $cycle}] -duty 0.5
    }
  }

  report_power -digits 6 > $folder/$corner.power
  report_power -instances [get_cells engine_gate] >> $folder/$corner.power
  set total ""
  foreach line [split [read [open $folder/$corner.power]] "\n"] {
    if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> internal switching leakage total]} break
  }
  if {![string is double -strict $total]} {
    error "no total in $folder/$corner.power"
  }
  puts $figures "engine_registers = [llength $gated]"
  puts $figures "logic_power_uw = [format %.3f [expr {$total * 1e6}]]"
}

close $figures
