# flow/run.tcl: alaquad_ctrl through the stock OpenROAD flow on sky130hd, then its timing.
#
#   tclsh flow/run.tcl                 from the project root
#
# 1. The flow ($FLOW_HOME's Makefile with flow/config.mk) from an empty build/flow to the
#    routed, filled block (6_final.odb); its route DRC report (5_route_drc.rpt) and antenna log
#    (drt_antennas.log) stay under build/flow/reports/sky130hd/alaquad_ctrl/base/.
# 2. One openroad session a corner (this script again, with ALAQUAD_STA_CORNER set): the
#    routed block with that corner's Liberty alone, parasitics extracted with the kit's calibre
#    rules (max RC at slow, min at fast), the committed SDC (with its 5 % derate), clocks
#    propagated. Each writes build/flow/sta_<corner>.rpt in sections: '== corner', '== slack'
#    (the worst late and early slack: setup_ns, hold_ns, recovery and removal included),
#    '== check_setup' (its findings; empty when every path is constrained) and '== paths'.
# FLOW_CORES (default 1) threads for the flow. Exits non-zero when any step fails.

# the machine's kit and flow, where the environment does not name them
foreach {var dir} {PDK_ROOT /opt/pdk FLOW_HOME /opt/orfs/flow} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { set ::env($var) $dir }
}
set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build flow]
set base  [file join $build results sky130hd alaquad_ctrl base]
set kit   [file join $::env(PDK_ROOT) sky130A]
# corner: the Liberty file, the extraction rules' RC corner
set corners [dict create \
    slow [list sky130_fd_sc_hd__ss_100C_1v60 max] \
    fast [list sky130_fd_sc_hd__ff_n40C_1v95 min]]

proc sta_corner {corner} {
    global root build base kit corners
    lassign [dict get $corners $corner] lib rc
    read_liberty [file join $kit libs.ref sky130_fd_sc_hd lib $lib.lib]
    read_db [file join $base 6_final.odb]
    read_sdc [file join $root flow alaquad_ctrl.sdc]
    set_propagated_clock [all_clocks]
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file [file join $kit libs.tech openlane rules.openrcx.sky130A.$rc.calibre]
    set spef [file join $build sta_$corner.spef]
    write_spef $spef
    read_spef $spef
    set rpt [file join $build sta_$corner.rpt]
    set f [open $rpt w]
    puts $f "== corner\n$corner $lib rc $rc"
    puts $f "== slack"
    puts $f "setup_ns [format %.4f [worst_slack -max]]"
    puts $f "hold_ns [format %.4f [worst_slack -min]]"
    puts $f "== check_setup"
    close $f
    check_setup -verbose >> $rpt
    set f [open $rpt a]
    puts $f "== paths"
    close $f
    report_checks -path_delay max -group_path_count 3 -digits 3 >> $rpt
    report_checks -path_delay min -group_path_count 3 -digits 3 >> $rpt
    puts "wrote $rpt"
}

if {[info exists ::env(ALAQUAD_STA_CORNER)]} {
    sta_corner $::env(ALAQUAD_STA_CORNER)
    exit 0
}

set cores [expr {[info exists ::env(FLOW_CORES)] ? $::env(FLOW_CORES) : 1}]
set ::env(TMPDIR) /tmp
file delete -force $build
file mkdir $build
set t0 [clock milliseconds]
exec make -f [file join $::env(FLOW_HOME) Makefile] -C $build \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$build NUM_CORES=$cores finish \
    > [file join $build flow.log] 2>@1
set t1 [clock milliseconds]
foreach corner [dict keys $corners] {
    set ::env(ALAQUAD_STA_CORNER) $corner
    exec openroad -no_init -exit -threads 1 [info script] > [file join $build sta_$corner.log] 2>@1
}
unset ::env(ALAQUAD_STA_CORNER)
set t2 [clock milliseconds]
set f [open [file join $build run_time.rpt] w]
puts $f "flow_s [format %.1f [expr {($t1 - $t0) / 1000.0}]]"
puts $f "sta_s [format %.1f [expr {($t2 - $t1) / 1000.0}]]"
close $f
puts "flow done in [expr {($t2 - $t0) / 1000}] s: $build"
