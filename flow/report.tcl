# ------------------------------------------------------------------------
# report.tcl   routed sequencer slack at one corner
# ------------------------------------------------------------------------

# One corner is loaded at a time, as at sign-off.
foreach name {LAVETS_LIB LAVETS_ODB LAVETS_SPEF LAVETS_SDC LAVETS_CORNER} {
    if {![info exists ::env($name)]} {
        puts stderr "report: $name is not set"
        exit 1
    }
}
read_liberty $::env(LAVETS_LIB)
read_db      $::env(LAVETS_ODB)
read_sdc     $::env(LAVETS_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(LAVETS_SPEF)

# clock gate kept by name
set gates 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getName] eq "sky130_fd_sc_hd__dlclkp_1"} {
        incr gates
    }
}
if {$gates != 1} {
    puts stderr "report: $gates instances of sky130_fd_sc_hd__dlclkp_1, expected 1"
    exit 1
}

# slack
set corner $::env(LAVETS_CORNER)
foreach {check delay} {setup max hold min} {
    set slack [worst_slack -$delay]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "report: no $check path timed at $corner ($slack)"
        exit 1
    }
    puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
