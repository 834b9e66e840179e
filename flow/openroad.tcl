# The column logic through the stock OpenROAD flow in WORK (build/flow), timed at each corner alone
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build flow]}]]
if {![info exists env(FLOW_HOME)]} { error "FLOW_HOME is not set" }

# every run starts from the RTL
foreach folder {logs objects reports results timing} { file delete -force [file join $work $folder] }
file mkdir [file join $work timing]

set log [file join $work make.log]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow openroad.mk] \
        WORK_HOME=$work NUM_CORES=2 finish >& $log}]} {
    puts stderr [exec tail -30 $log]
    error "flow failed, see $log"
}

set env(FLOW_RESULTS) [file join $work results ihp-sg13g2 column_logic base]
set env(FLOW_SDC) [file join $root flow openroad.sdc]
foreach corner {slow fast} {
    set env(FLOW_CORNER) $corner
    set env(FLOW_REPORT) [file join $work timing $corner.rpt]
    set log [file join $work timing $corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow openroad_timing.tcl] >& $log}]} {
        puts stderr [exec tail -20 $log]
        error "timing at $corner failed, see $log"
    }
}
