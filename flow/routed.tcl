# ==============================================================================
# routed.tcl : routed encoder timed at one corner
# ==============================================================================
# openroad -exit -no_init -threads 1 flow/routed.tcl, with HABIX_CORNER,
# HABIX_LIB, HABIX_RCX, HABIX_ODB, HABIX_SDC and HABIX_REPORT set.

foreach name {HABIX_CORNER HABIX_LIB HABIX_RCX HABIX_ODB HABIX_SDC HABIX_REPORT} {
    if {![info exists ::env($name)]} { error "routed.tcl: $name is not set" }
}

read_liberty $::env(HABIX_LIB)
read_db      $::env(HABIX_ODB)

# Parasitics at this corner's own RC, read before the SDC so that the mean
# clock arrival sees the wires.
define_process_corner -ext_model_index 0 $::env(HABIX_CORNER)
extract_parasitics -ext_model_file $::env(HABIX_RCX)

set ::clock_tree_built 1
source $::env(HABIX_SDC)

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
check_setup -verbose

# Worst path to every endpoint, so that the report shows one left untimed
set checks {}
foreach {check delay} {setup max hold min} {
    foreach path [find_timing_paths -path_delay $delay -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
        set endpoint [get_full_name [get_property $path endpoint]]
        lappend checks [format "%-14s %-24s %.4f" $check $endpoint [get_property $path slack]]
    }
}

# ------------------------------------------------------------------------------
# Antennas and THERM buffers
# ------------------------------------------------------------------------------

set antenna_nets [check_antennas]

set therm_buffers 0
foreach bterm [[ord::get_db_block] getBTerms] {
    if {![string match {therm*} [$bterm getName]]} continue
    foreach iterm [[$bterm getNet] getITerms] {
        set master [[[$iterm getInst] getMaster] getName]
        if {[regexp {__(buf|dly|clkbuf|clkdly)} $master]} { incr therm_buffers }
    }
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

set report [open $::env(HABIX_REPORT) w]
puts $report [format "%-14s %s" corner $::env(HABIX_CORNER)]
puts $report [join $checks \n]
puts $report [format "%-14s %d" antenna_nets $antenna_nets]
puts $report [format "%-14s %d" therm_buffers $therm_buffers]
close $report
