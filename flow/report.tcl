# Figures of the routed lagaz_sar, from OpenROAD/OpenSTA on the flow's
# 6_final.odb with the parasitics that the flow extracted (6_final.spef):
#   setup and hold slack at the slow (1p08V 125C) and fast (1p32V m40C)
#   Liberty corners, under flow/constraint.sdc (5 % derate) with the clock
#   propagated through the built tree;
#   core, die and standard-cell areas;
#   power at the typical corner (1p20V 25C) with the switching activity of
#   the routed netlist's gate-level simulation ($LAGAZ_VCD, scope
#   sar_activity_tb/dut: conversions in use).
# Environment: LAGAZ_RESULTS (the flow's results folder), LAGAZ_SDC, LAGAZ_VCD,
# LAGAZ_LIB (the Liberty folder). Prints "name = value" lines; any error
# stops openroad with a non-zero exit.

set results $::env(LAGAZ_RESULTS)
set lib $::env(LAGAZ_LIB)
# One session for the timing (slow and fast), one for the power (typ):
# LAGAZ_PART is "timing" or "power".
set part $::env(LAGAZ_PART)
set libs {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
  typ  sg13g2_stdcell_typ_1p20V_25C.lib
}
set corners [expr {$part eq "timing" ? {slow fast} : {typ}}]

define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $lib/[dict get $libs $corner]
}
read_db $results/6_final.odb
foreach corner $corners {
  read_spef -corner $corner $results/6_final.spef
}
read_sdc $::env(LAGAZ_SDC)
set_propagated_clock [all_clocks]

proc figure {name value} {
  puts [format "%s = %.4f" $name $value]
}

if {$part eq "timing"} {
  # Worst slack of each corner; a corner with no timed path is an error.
  foreach corner $corners {
    set scene [sta::find_scene $corner]
    set s [sta::worst_slack_scene $scene max]
    set h [sta::worst_slack_scene $scene min]
    if {abs($s) > 1e-6 || abs($h) > 1e-6} {
      error "no timed path at corner $corner"
    }
    figure setup_slack_${corner}_ns [expr {$s * 1e9}]
    figure hold_slack_${corner}_ns [expr {$h * 1e9}]
  }
  figure setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]
  figure hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]
  report_checks -path_delay max -scenes slow -format full_clock_expanded -fields {slew capacitance}
  report_checks -path_delay min -scenes fast -format full_clock_expanded -fields {slew capacitance}
  # Unconstrained endpoints, inputs or outputs without delays, unclocked
  # registers, loops: each is a line between the markers.
  puts "setup checks:"
  check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay \
    -no_clock -loops -multiple_clock
  puts "end of setup checks"

  # Areas: core = the rows' box, die = with the supply rings, cells = the
  # standard cells without fill.
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set core [$block getCoreArea]
  set die [$block getDieArea]
  figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
  figure die_area_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
  set cells 0.0
  foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[$m isFiller] || [$m getType] ne "CORE"} continue
    set cells [expr {$cells + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
  }
  figure cell_area_um2 $cells
} else {
  # Power at typical with the simulated activity.
  read_vcd -scope sar_activity_tb/dut $::env(LAGAZ_VCD)
  report_power -scene typ -digits 4
}
