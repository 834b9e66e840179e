# The xschem top netlists the column and the pixel with the nets of the column benches, in
# the port order of their subcircuits
proc spice_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words]} { lappend lines $words }
    }
    return $lines
}

proc instance_nodes {lines instance} {
    foreach line $lines {
        if {[string tolower [lindex $line 0]] eq $instance} { return [lrange $line 1 end-1] }
    }
    error "no instance $instance"
}

proc subckt_ports {path name} {
    foreach line [spice_lines $path] {
        if {[string tolower [lrange $line 0 1]] eq ".subckt $name"} { return [lrange $line 2 end] }
    }
    error "no subcircuit $name in $path"
}

if {[auto_execok xschem] eq ""} { error "xschem is not installed" }
set directory [file join $root build tests xschem]
file delete -force $directory
file mkdir $directory
exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] -o $directory \
    [file join $root xschem column_top.sch] >@ stdout 2>@ stderr
set netlist [spice_lines [file join $directory column_top.spice]]
set fixture [spice_lines [file join $root bench column_fixture.spice]]

foreach {instance cell} {xcol column xpix pixel_dj} {
    set nodes [instance_nodes $netlist $instance]
    set ports [subckt_ports [file join $root circuit $cell.spice] $cell]
    check "$instance: one node a port of $cell" {[llength $nodes] == [llength $ports]}
    check "$instance: nets as in the column fixture" {$nodes eq [instance_nodes $fixture $instance]}
    check "$instance: instance of $cell" {[lindex [lsearch -inline -index 0 $netlist $instance] end] eq $cell}
    set include [lsearch -inline -index 0 -all $netlist .include]
    check "$cell subcircuit included" {[lsearch -glob $include "*/circuit/$cell.spice"] >= 0}
}
