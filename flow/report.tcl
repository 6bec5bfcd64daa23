# Worst slack of the routed controller over both Liberty corners, with the flow's own parasitics
set results $::env(RESULTS)
set reports $::env(REPORTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

foreach path [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt] {
    if {![file exists $path]} {
        error "flow report: $path is missing"
    }
}

# corners
define_corners slow fast typical
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $::env(ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast typical} {
    read_spef -corner $corner $results/6_final.spef
}

# slack
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [worst_slack -corner $corner -max]
    lappend hold [worst_slack -corner $corner -min]
    puts "setup_slack_${corner}_ns = [format %.3f [lindex $setup end]]"
    puts "hold_slack_${corner}_ns = [format %.3f [lindex $hold end]]"
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# routing
set drc 0
set file [open $reports/5_route_drc.rpt]
set text [read $file]
close $file
foreach line [split $text "\n"] {
    if {[string match "violation type:*" [string trim $line]]} {
        incr drc
    }
}
if {$drc == 0 && [string trim $text] ne ""} {
    error "flow report: 5_route_drc.rpt holds text but no violation that this script can read"
}
set antenna [check_antennas]

# A net with more than one terminal and no wire is open. This counts unrouted nets only, and is
# not a connectivity proof.
set open 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terms > 1 && [$net getWire] eq "NULL"} {
        incr open
    }
}
puts "route_drc = $drc"
puts "route_antenna = $antenna"
puts "route_open = $open"

# size and power
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {![$master isFiller] && [$master getType] ne "CORE_WELLTAP"} {
        incr cells
    }
}
report_design_area
sta::redirect_string_begin
report_power -corner typical
set power_report [sta::redirect_string_end]
puts $power_report
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power_report -> power]} {
    error "flow report: report_power printed no total"
}

puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
puts "route_violations = [expr {$drc + $antenna + $open}]"
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f [expr {[rsz::design_area] * 1e12}]]"
puts "power_typical_mw = [format %.3f [expr {$power * 1e3}]]"
