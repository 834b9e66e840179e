# cds_core layout: CDS amplifier, trim DAC and their level shifters on IHP SG13G2
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cds_core.tcl
# It writes build/layout/cds_core.gds (and the .mag cells beside it).
#
# Devices come from the kit's generators (magic::gencell sg13g2::...), one cell for each size.
# Devices stand in rows, each row inside its own guard ring. Every terminal leaves its device
# on Metal2: drains and sources upwards, gates downwards, into a channel beside the row. In
# the channel each net has a Metal3 track; a net that reaches more than one channel, and every
# port, also has a vertical Metal4 spine. Capacitors use Metal5 and TopMetal1 and come down to
# Metal2 through via stacks. Ports are labelled on their spines.

set root [pwd]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

# grid and pitches (um)
set grid 0.005
set drop_width 0.2     ;# Metal2 drop, as the device pads
set via_width 0.3      ;# via landing
set track_width 0.3
set track_pitch 0.8
set spine_pitch 0.9
set quiet_gap 3.6      ;# sensitive spine to switching spine
set ring_width 0.5     ;# tap ring
set ring_gap 1.0   ;# device to ring
set device_gap 0.6    ;# between device cells

proc snap {v} {
    global grid
    return [expr {round($v / $grid) * $grid}]
}
proc u {v} { return "[snap $v]um" }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# ---------------------------------------------------------------- device cells

cellname rename (UNNAMED) cds_scratch
load cds_scratch
set cellinfo [dict create]

# read a generated cell's bounding box and port labels from its .mag
proc read_mag {name} {
    set f [open $name.mag]
    set text [read $f]
    close $f
    set scale 0.01
    set layer ""
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    set labels {}
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set bx1 [expr {min($bx1, $x1 * $scale)}]; set by1 [expr {min($by1, $y1 * $scale)}]
            set bx2 [expr {max($bx2, $x2 * $scale)}]; set by2 [expr {max($by2, $y2 * $scale)}]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> l x1 y1 x2 y2 n]} {
            lappend labels [list $n [expr {($x1 + $x2) / 2.0 * $scale}] [expr {($y1 + $y2) / 2.0 * $scale}]]
        }
    }
    return [list [list $bx1 $by1 $bx2 $by2] $labels]
}

# one generated cell for each device size
proc devcell {type args} {
    global cellinfo
    set key "$type $args"
    if {[dict exists $cellinfo $key]} { return [dict get $cellinfo $key] }
    load cds_scratch
    set before [cellname list children cds_scratch]
    box 0 0 0 0
    set inst gen[dict size $cellinfo]
    if {$type eq "cap_cmim"} {
        magic::gencell sg13g2::$type $inst {*}$args
    } else {
        magic::gencell sg13g2::$type $inst m 1 guard 0 topc 0 botc 1 {*}$args
    }
    set name ""
    foreach c [cellname list children cds_scratch] {
        if {[lsearch $before $c] < 0} { set name $c }
    }
    writeall force $name
    lassign [read_mag $name] bbox labels
    set info [dict create name $name bbox $bbox labels $labels]
    dict set cellinfo $key $info
    return $info
}

# ---------------------------------------------------------------- rows
#
# A row is a list of items; each item is a placed cell with terminals.
# Terminal: {side x y net}; side "up" (drain, source, tap) or "down" (gate, capacitor).

set rows {}
set row_cur {}

proc row_begin {name kind} {
    global row_cur
    set row_cur [dict create name $name kind $kind items {} x 0.0 height 0.0]
}

proc row_gap {dx} {
    global row_cur
    dict set row_cur x [expr {[dict get $row_cur x] + $dx}]
}

# place a MOS cell at the row's running x. nets: diffusion nets in x order, gate nets in x order
set novia 0
proc mos {type w l nf dnets gnets} {
    global row_cur device_gap novia
    # narrow fingers get no vias from the generator: their own, staggered, above the device
    set nv [expr {$novia || $w < 0.4}]
    # narrow short HV fingers: the generator's gate contact sits too close to the diffusion
    # contacts (M1.b), so the gate poly is taken further down and contacted here
    set cg [expr {$w < 0.4 && $l < 1 && [string match *hv* $type]}]
    # fingers under 0.44 um get diffusion pads under Metal1's minimum area (M1.d): grown upwards
    set pad [expr {!$nv && $w < 0.44}]
    set extra {}
    if {$nv} { lappend extra viasrc 0 viadrn 0 }
    if {$cg} { lappend extra botc 0 }
    set info [devcell $type w $w l $l nf $nf {*}$extra]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set x0 [expr {[dict get $row_cur x] - $bx1}]
    set diff {}; set gate {}
    if {$cg} {
        # no gate labels: gates lie between the diffusions
        set ds [lsort -real -index 0 [lmap lab [dict get $info labels] { if {[string match G* [lindex $lab 0]]} continue; lrange $lab 1 2 }]]
        set p [expr {[lindex $ds 1 0] - [lindex $ds 0 0]}]
        for {set k 0} {$k < $nf} {incr k} { lappend gate [list [expr {[lindex $ds 0 0] + ($k + 0.5) * $p}] [expr {$by1 - 0.95}]] }
    }
    foreach lab [dict get $info labels] {
        lassign $lab n lx ly
        if {[string match G* $n]} { lappend gate [list $lx $ly] } else { lappend diff [list $lx $ly] }
    }
    set diff [lsort -real -index 0 $diff]
    set gate [lsort -real -index 0 $gate]
    # the generator leaves some end labels out: diffusions are evenly spaced
    lassign [lindex $diff 0] dx0 dy0
    set pitch [expr {[lindex $diff 1 0] - $dx0}]
    set diff {}
    for {set k 0} {$k <= $nf} {incr k} { lappend diff [list [expr {$dx0 + $k * $pitch}] $dy0] }
    if {[llength $diff] != [llength $dnets] || [llength $gate] != [llength $gnets]} {
        error "mos $type w=$w l=$l nf=$nf: [llength $diff] diffusions and [llength $gate] gates, nets $dnets / $gnets"
    }
    set terms {}
    set k 0
    foreach d $diff n $dnets {
        if {$nv} {
            set yv [expr {$by2 + 0.35 + ($k % 2) * 0.55}]
            lappend terms [list up [expr {$x0 + [lindex $d 0]}] $yv $n m1 [lindex $d 1]]
            set by2x [expr {$yv + 0.3}]
        } else {
            lappend terms [list up [expr {$x0 + [lindex $d 0]}] [lindex $d 1] $n [expr {$pad ? "pad" : ""}]]
        }
        incr k
    }
    foreach g $gate n $gnets {
        if {$cg} {
            lappend terms [list down [expr {$x0 + [lindex $g 0]}] [lindex $g 1] $n pg [list $by1 $l]]
            set by1x [expr {$by1 - 1.3}]
        } else {
            lappend terms [list down [expr {$x0 + [lindex $g 0]}] [lindex $g 1] $n]
        }
    }
    set item [dict create cell [dict get $info name] x0 $x0 bbox [dict get $info bbox] terms $terms]
    dict lappend row_cur items $item
    dict set row_cur x [expr {$x0 + $bx2 + $device_gap}]
    set h [expr {max(abs($by1), abs($by2))}]
    if {[info exists by2x]} { set h [expr {max($h, $by2x)}] }
    if {[info exists by1x]} { set h [expr {max($h, -$by1x)}] }
    if {$h > [dict get $row_cur height]} { dict set row_cur height $h }
}

# one transistor of nf fingers, diffusions alternating drain and source
proc fet {type w l nf d g s} {
    set dn {}
    for {set i 0} {$i <= $nf} {incr i} { lappend dn [expr {$i % 2 ? $s : $d}] }
    set gn [lrepeat $nf $g]
    mos $type $w $l $nf $dn $gn
}

# a unit MIM capacitor; both plates come down through via stacks under the unit
set cap_unit 7.07
proc cap {top bottom} {
    global row_cur cap_unit
    set info [devcell cap_cmim w $cap_unit l $cap_unit]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set x0 [expr {[dict get $row_cur x] - $bx1}]
    # top plate strap on TopMetal1 down to a Metal5 island, bottom plate tab on Metal5
    set yb [expr {$by1 - 3.2}]
    set xt [expr {$x0 - 1.6}]
    # Cs's bottom plate comes down closer to its top plate's stack than Cf's does: the fF
    # between column line and Cs top plate match those that vout and vfb add across Cf
    set xb [expr {$x0 + ($top eq "sum" ? 4.2 : -0.1)}]
    set item [dict create cell [dict get $info name] x0 $x0 bbox [dict get $info bbox] \
        terms [list [list down $xt $yb $top] [list down $xb $yb $bottom]] \
        cap [list $xt $xb $yb $by1]]
    dict lappend row_cur items $item
    dict set row_cur x [expr {$x0 + $bx2 + 1.4}]
    set h [expr {max(abs($by1) + 3.6, abs($by2))}]
    if {$h > [dict get $row_cur height]} { dict set row_cur height $h }
}

proc row_end {} {
    global rows row_cur
    lappend rows $row_cur
}

# ---------------------------------------------------------------- floorplan and wiring

# row kinds: tap layer, tap net, n-well
proc row_tap {kind} {
    switch $kind {
        hvn { return {hvpsc vss 0 hvpsd} }
        hvp { return {hvnsc vdd 1 hvnsd} }
        lvn { return {psc vss 0 psd} }
        lvp { return {nsc vddl 1 nsd} }
        cap { return {{} {} 0 {}} }
    }
}

# the summing node and the sampling capacitors' top plates (part of it in a transfer): their
# spines and tracks run between vss spines and tracks, so that no stray capacitance to vout,
# cfo or the column lines adds to Cf or Cs
set shield_nets {sum csn csp}

# Nets that switch during a read or a calibration (shifter inputs, outputs and own nodes, the
# DAC's window gates) keep their spines quiet_gap from the spines of sensitive nets: the
# amplifier's signal and bias nodes, the DAC's bias lines and its cascode sources, which would
# pass a kick on to the summing node over microseconds. Bias lines also lie behind a vss track
# in a channel that a switching net shares.
set switching {^(az|fb|cn|cp|win|boost|c[0-5])(_h|_hb)?$|^ls_|^xdac_[wg]}
set sensitive {^(vout|vfb|sum|cfo|csn|csp|col_n|col_p|fl|fr|ml|mr|pm|tail|vnc|vpc|pbias|nb|pb)$|^xdac_(pna|nna|pcas|ncas|up[0-9]|un[0-9x])$}
set quiet_nets {nb pb xdac_pna xdac_nna xdac_pcas xdac_ncas}

proc build {top ports} {
    global rows ring_width ring_gap track_pitch track_width spine_pitch drop_width via_width shield_nets
    global quiet_nets switching sensitive quiet_gap
    # ring terminals, row extents; rows end on the right at the same x
    set xmax 0.0
    foreach row $rows { set xmax [expr {max($xmax, [dict get $row x])}] }
    set newrows {}
    foreach row $rows {
        set off [expr {$xmax - [dict get $row x]}]
        set items {}
        foreach item [dict get $row items] {
            dict set item x0 [expr {[dict get $item x0] + $off}]
            set terms {}
            foreach t [dict get $item terms] {
                lset t 1 [expr {[lindex $t 1] + $off}]
                lappend terms $t
            }
            dict set item terms $terms
            if {[dict exists $item cap]} {
                set cp [dict get $item cap]
                lset cp 0 [expr {[lindex $cp 0] + $off}]
                lset cp 1 [expr {[lindex $cp 1] + $off}]
                dict set item cap $cp
            }
            lappend items $item
        }
        dict set row items $items
        lassign [row_tap [dict get $row kind]] tap tapnet well
        set h [dict get $row height]
        set xl [expr {$off - $ring_gap - $ring_width}]
        set xr [expr {$xmax + $ring_gap + $ring_width}]
        if {$tap ne ""} {
            set ext [expr {$h + $ring_gap + $ring_width}]
            set yt [expr {$h + $ring_gap + $ring_width / 2.0}]
            set items [dict get $row items]
            lappend items [dict create cell {} terms [list \
                [list up [expr {$xl + $ring_width / 2.0}] $yt $tapnet v1] \
                [list up [expr {$xr - $ring_width / 2.0}] $yt $tapnet v1]]]
            dict set row items $items
        } else {
            set ext $h
        }
        dict set row ext $ext
        dict set row xl $xl
        dict set row xr $xr
        lappend newrows $row
    }
    set rows $newrows

    # drops into channels: channel 2i below row i, 2i+1 above it
    set nch [expr {2 * [llength $rows]}]
    set chans [lrepeat $nch {}]
    set netchans [dict create]
    set i 0
    foreach row $rows {
        foreach item [dict get $row items] {
            foreach t [dict get $item terms] {
                lassign $t side x y net
                set c [expr {$side eq "up" ? 2 * $i + 1 : 2 * $i}]
                lset chans $c [concat [lindex $chans $c] [list [list $x $net]]]
                dict lappend netchans $net $c
            }
        }
        incr i
    }
    # spines: a net that reaches more than one channel, and every port, has a vertical Metal4
    # spine. Spines that pass capacitor rows stand right of the rows, the summing node's between
    # vdd and vss; the others stand near their drops, over the rows.
    set capch {}
    set i 0
    foreach row $rows {
        if {[dict get $row kind] eq "cap"} { lappend capch [expr {2 * $i}] [expr {2 * $i + 1}] }
        incr i
    }
    set spines [dict create]
    set xs [expr {$xmax + $ring_gap + $ring_width + 3.0}]
    set local {}
    set shieldof [dict create]
    # vss last, right of the shield spines, so that every shield track crosses them
    set order [concat $shield_nets $ports [lsort [dict keys $netchans]]]
    set order [concat [lsearch -all -inline -not -exact $order vss] vss]
    foreach net $order {
        if {[dict exists $spines $net] || [lsearch -index 0 $local $net] >= 0} continue
        if {![dict exists $netchans $net]} { error "port $net reaches no device" }
        set cs [lsort -integer -unique [dict get $netchans $net]]
        set c1 [lindex $cs 0]; set c2 [lindex $cs end]
        if {[llength $cs] > 1 || [lsearch $ports $net] >= 0} {
            set crosses 0
            foreach c $capch { if {$c >= $c1 && $c <= $c2} { set crosses 1 } }
            if {$crosses} {
                dict set spines $net $xs
                set xs [expr {$xs + $spine_pitch}]
                if {[lsearch $shield_nets $net] >= 0} {
                    # shield spine one free place away, and one free place before the next spine
                    set xs [expr {$xs + $spine_pitch}]
                    dict set spines vss#$net $xs
                    dict set shieldof vss#$net $net
                    set xs [expr {$xs + 2 * $spine_pitch}]
                }
            } else {
                set xsd {}
                foreach c $cs { foreach d [lindex $chans $c] { if {[lindex $d 1] eq $net} { lappend xsd [lindex $d 0] } } }
                set xsd [lsort -real $xsd]
                lappend local [list $net $c1 $c2 [lindex $xsd [expr {[llength $xsd] / 2}]]]
            }
        } elseif {[llength [dict get $netchans $net]] < 2} {
            error "net $net has a single terminal"
        }
    }
    # Switching spines that pass the OTA's rows stand left of them, since those rows hold the
    # amplifier's own bias and signal nodes.
    set ota_c1 1e9; set ota_c2 -1; set ota_x $xmax
    set i 0
    foreach row $rows {
        if {[string match ota_* [dict get $row name]]} {
            set ota_c1 [expr {min($ota_c1, 2 * $i)}]
            set ota_c2 [expr {max($ota_c2, 2 * $i + 1)}]
            set ota_x [expr {min($ota_x, [dict get $row xl] - $quiet_gap)}]
        }
        incr i
    }

    # local spines, longest first, each at the free place nearest its drops
    set placed {}
    foreach sp [lsort -command {apply {{a b} {expr {([lindex $b 2] - [lindex $b 1]) - ([lindex $a 2] - [lindex $a 1])}}}} $local] {
        lassign $sp net c1 c2 want
        set kind [expr {[regexp $switching $net] ? "switching" : ([regexp $sensitive $net] ? "sensitive" : "")}]
        # places counted from the rows' right edge, so that a wider row elsewhere moves no spine
        set want [expr {$xmax - round(($xmax - $want) / 0.45) * 0.45}]
        for {set k 0} {$k < 4000} {incr k} {
            set x [expr {$want + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.45}]
            if {$x < 0 || $x > $xmax} continue
            if {$kind eq "switching" && $c1 <= $ota_c2 && $ota_c1 <= $c2 && $x > $ota_x} continue
            set ok 1
            foreach p $placed {
                lassign $p px pc1 pc2 pkind
                set gap [expr {$kind ne "" && $pkind ne "" && $kind ne $pkind ? $quiet_gap : $spine_pitch}]
                if {$pc1 <= $c2 && $c1 <= $pc2 && abs($px - $x) < $gap - 0.001} { set ok 0; break }
            }
            if {$ok} break
        }
        lappend placed [list $x $c1 $c2 $kind]
        dict set spines $net $x
    }
    # tracks in each channel
    set chtracks {}
    set chheight {}
    for {set c 0} {$c < $nch} {incr c} {
        set span [dict create]
        foreach d [lindex $chans $c] {
            lassign $d x net
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set span $net [list $x $x]
            }
        }
        set ivs {}
        set shielded {}
        dict for {net ab} $span {
            lassign $ab a b
            if {[dict exists $spines $net]} {
                set sx [dict get $spines $net]
                set a [expr {min($a, $sx)}]
                set b [expr {max($b, $sx)}]
            }
            if {[lsearch $shield_nets $net] >= 0} {
                lappend shielded [list $a $b $net]
            } else {
                lappend ivs [list $a $b $net]
            }
        }
        # bias lines nearest the row, behind a vss track, in a channel that a switching net shares
        set quiet {}
        if {[llength [lsearch -all -inline -regexp [lmap iv $ivs {lindex $iv 2}] $switching]]} {
            set quiet [lmap iv $ivs { expr {[lsearch $quiet_nets [lindex $iv 2]] >= 0 ? $iv : [continue]} }]
            set ivs [lmap iv $ivs { expr {[lsearch $quiet_nets [lindex $iv 2]] < 0 ? $iv : [continue]} }]
        }
        set ends {}
        set tr [dict create]
        foreach group [list $quiet $ivs] {
            set base [llength $ends]
            if {$group eq $ivs && [llength $quiet]} {
                set a0 [expr {[tcl::mathfunc::min {*}[lmap iv $quiet {lindex $iv 0}]] - 0.6}]
                set b0 [expr {max([tcl::mathfunc::max {*}[lmap iv $quiet {lindex $iv 1}]] + 0.6, [dict get $spines vss])}]
                dict set tr vss#quiet$base [list $base $a0 $b0]
                lappend ends $b0
                incr base
            }
            set gends {}
            foreach iv [lsort -real -index 0 $group] {
                lassign $iv a b net
                set k 0
                while {$k < [llength $gends] && [lindex $gends $k] + 1.0 > $a} { incr k }
                if {$k == [llength $gends]} { lappend gends $b } else { lset gends $k $b }
                dict set tr $net [list [expr {$base + $k}] $a $b]
            }
            set ends [concat $ends $gends]
        }
        # shielded nets get the outermost tracks, each between two vss tracks
        if {[llength $shielded]} {
            set vx [dict get $spines vss]
            set a0 [expr {[tcl::mathfunc::min {*}[lmap iv $shielded {lindex $iv 0}]] - 0.6}]
            # an empty track each side keeps the shield's own capacitance off the summing node
            set k [llength $ends]
            dict set tr vss#shield$k [list $k $a0 $vx]
            lappend ends $vx
            foreach iv $shielded {
                lassign $iv a b net
                dict set tr $net [list [expr {$k + 2}] $a $b]
                dict set tr vss#shield[expr {$k + 4}] [list [expr {$k + 4}] $a0 $vx]
                lappend ends $vx $b $vx $vx
                incr k 4
            }
        }
        lappend chtracks $tr
        lappend chheight [expr {max(1.6, [llength $ends] * $track_pitch + 0.8)}]
    }

    # vertical stack, rows aligned on the right towards the spines
    load $top
    set spiney [dict create]
    set y 0.0
    set i 0
    set trackys {}
    foreach row $rows {
        set ext [dict get $row ext]
        set cb $y
        set y [expr {$y + [lindex $chheight [expr {2 * $i}]]}]
        set yc [expr {$y + $ext}]
        set y [expr {$yc + $ext}]
        set ca $y
        set y [expr {$y + [lindex $chheight [expr {2 * $i + 1}]]}]
        dict set row yc $yc
        puts "row [dict get $row name] yc [snap $yc] x [snap [dict get $row xl]] to [snap [dict get $row xr]]"
        # track heights: the channel below counts down from the row, the one above up
        set tb [dict create]
        dict for {net kab} [lindex $chtracks [expr {2 * $i}]] {
            lassign $kab k a b
            dict set tb $net [list [expr {$yc - $ext - 0.4 - ($k + 0.5) * $track_pitch}] $a $b]
        }
        set ta [dict create]
        dict for {net kab} [lindex $chtracks [expr {2 * $i + 1}]] {
            lassign $kab k a b
            dict set ta $net [list [expr {$yc + $ext + 0.4 + ($k + 0.5) * $track_pitch}] $a $b]
        }
        lappend trackys $tb $ta

        # devices
        foreach item [dict get $row items] {
            if {[dict get $item cell] eq ""} continue
            lassign [dict get $item bbox] bx1 by1 bx2 by2
            set x0 [dict get $item x0]
            box [u [expr {$x0 + $bx1}]] [u [expr {$yc + $by1}]] [u [expr {$x0 + $bx1}]] [u [expr {$yc + $by1}]]
            getcell [dict get $item cell]
            if {[dict exists $item cap]} {
                lassign [dict get $item cap] xt xb yb ybot
                set yb [expr {$yc + $yb}]
                set ybot [expr {$yc + $ybot}]
                # bottom plate tab and stack
                rect metal5 [expr {$xb - 0.5}] [expr {$yb - 0.5}] [expr {$xb + 0.5}] [expr {$ybot + 0.2}]
                foreach v {metal2 metal3 metal4} { rect $v [expr {$xb - 0.32}] [expr {$yb - 0.32}] [expr {$xb + 0.32}] [expr {$yb + 0.32}] }
                foreach v {via4 via3 via2} { rect $v [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}] }
                # top plate strap, TopVia1 and stack
                rect metal6 [expr {$xt - 0.82}] [expr {$yb - 0.8}] [expr {$xt + 0.82}] [expr {$ybot + 0.6 + 0.2}]
                rect via5 [expr {$xt - 0.45}] [expr {$yb - 0.45}] [expr {$xt + 0.45}] [expr {$yb + 0.45}]
                foreach v {metal2 metal3 metal4} { rect $v [expr {$xt - 0.32}] [expr {$yb - 0.32}] [expr {$xt + 0.32}] [expr {$yb + 0.32}] }
                foreach v {via4 via3 via2} { rect $v [expr {$xt - 0.2}] [expr {$yb - 0.2}] [expr {$xt + 0.2}] [expr {$yb + 0.2}] }
            }
        }
        # ring and well
        lassign [row_tap [dict get $row kind]] tap tapnet well diff
        if {$tap ne ""} {
            set xl [dict get $row xl]; set xr [dict get $row xr]
            set yl [expr {$yc - $ext}]; set yh [expr {$yc + $ext}]
            foreach lay [list $diff metal1 $tap] m {0 0 0.1} {
                rect $lay [expr {$xl + $m}] [expr {$yl + $m}] [expr {$xr - $m}] [expr {$yl + $ring_width - $m}]
                rect $lay [expr {$xl + $m}] [expr {$yh - $ring_width + $m}] [expr {$xr - $m}] [expr {$yh - $m}]
                rect $lay [expr {$xl + $m}] [expr {$yl + $m}] [expr {$xl + $ring_width - $m}] [expr {$yh - $m}]
                rect $lay [expr {$xr - $ring_width + $m}] [expr {$yl + $m}] [expr {$xr - $m}] [expr {$yh - $m}]
            }
            if {$well} { rect nwell [expr {$xl - 0.7}] [expr {$yl - 0.7}] [expr {$xr + 0.7}] [expr {$yh + 0.7}] }
        }
        # drops
        foreach item [dict get $row items] {
            foreach t [dict get $item terms] {
                lassign $t side x ty net flag yfrom
                set ty [expr {$yc + $ty}]
                set tr [expr {$side eq "up" ? $ta : $tb}]
                if {![dict exists $tr $net]} { error "no track for $net in row [dict get $row name]" }
                set tky [lindex [dict get $tr $net] 0]
                set hw [expr {$drop_width / 2.0}]
                set hv [expr {$via_width / 2.0}]
                if {$flag eq "m1"} {
                    rect metal1 [expr {$x - 0.1}] [expr {$yc + $yfrom}] [expr {$x + 0.1}] [expr {$ty + 0.2}]
                    rect metal1 [expr {$x - 0.16}] [expr {$ty - 0.21}] [expr {$x + 0.16}] [expr {$ty + 0.21}]
                }
                if {$flag eq "pg"} {
                    lassign $yfrom pb l
                    set pb [expr {$yc + $pb}]
                    set yp [expr {$pb - 0.45}]
                    set hl [expr {max($l / 2.0, 0.225)}]
                    rect poly [expr {$x - $hl}] [expr {$pb + 0.02}] [expr {$x + $hl}] [expr {$yp - 0.225}]
                    rect metal1 [expr {$x - 0.16}] [expr {$ty - 0.21}] [expr {$x + 0.16}] [expr {$yp + 0.2}]
                    rect polycont [expr {$x - 0.15}] [expr {$yp - 0.15}] [expr {$x + 0.15}] [expr {$yp + 0.15}]
                }
                if {$flag eq "pad"} {
                    rect metal1 [expr {$x - 0.15}] [expr {$ty - 0.13}] [expr {$x + 0.15}] [expr {$ty + 0.19}]
                }
                if {$flag eq "v1" || $flag eq "m1" || $flag eq "pg"} {
                    rect metal2 [expr {$x - 0.15}] [expr {$ty - 0.21}] [expr {$x + 0.15}] [expr {$ty + 0.21}]
                    rect via1 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
                }
                set tend [expr {$tky > $ty ? $tky + $hv + 0.06 : $tky - $hv - 0.06}]
                rect metal2 [expr {$x - $hw}] $ty [expr {$x + $hw}] $tend
                rect metal2 [expr {$x - $hv}] [expr {$tky - $hv - 0.06}] [expr {$x + $hv}] [expr {$tky + $hv + 0.06}]
                rect metal3 [expr {$x - $hv - 0.06}] [expr {$tky - $hv}] [expr {$x + $hv + 0.06}] [expr {$tky + $hv}]
                rect via2 [expr {$x - $hv}] [expr {$tky - $hv}] [expr {$x + $hv}] [expr {$tky + $hv}]
            }
        }
        # tracks
        foreach tr [list $tb $ta] {
            dict for {key yab} $tr {
                set net [lindex [split $key #] 0]
                lassign $yab ty a b
                if {$b - $a < 0.3} { set b [expr {$a + 0.3}] }
                rect metal3 [expr {$a - $via_width / 2.0 - 0.06}] [expr {$ty - $track_width / 2.0}] [expr {$b + $via_width / 2.0 + 0.06}] [expr {$ty + $track_width / 2.0}]
                dict for {skey sx} $spines {
                    if {$skey ne $net && !([string match $net#* $skey] && $sx >= $a - 0.01 && $sx <= $b + 0.01)} continue
                    rect metal4 [expr {$sx - $via_width / 2.0}] [expr {$ty - $via_width / 2.0 - 0.06}] [expr {$sx + $via_width / 2.0}] [expr {$ty + $via_width / 2.0 + 0.06}]
                    rect via3 [expr {$sx - $via_width / 2.0}] [expr {$ty - $via_width / 2.0}] [expr {$sx + $via_width / 2.0}] [expr {$ty + $via_width / 2.0}]
                    dict lappend spiney $skey $ty
                }
            }
        }
        incr i
    }
    # spines and port labels
    set ytop $y
    dict for {net sx} $spines {
        set ys {}
        if {[dict exists $spiney $net]} { set ys [dict get $spiney $net] }
        if {[dict exists $shieldof $net]} { set ys [concat $ys [dict get $spiney [dict get $shieldof $net]]] }
        set ys [lsort -real $ys]
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
        if {$y2 - $y1 < 0.3} { set y2 [expr {$y1 + 0.3}] }
        rect metal4 [expr {$sx - $track_width / 2.0}] [expr {$y1 - $via_width / 2.0 - 0.06}] [expr {$sx + $track_width / 2.0}] [expr {$y2 + $via_width / 2.0 + 0.06}]
    }
    set idx 1
    foreach net $ports {
        set sx [dict get $spines $net]
        set y2 [lindex [lsort -real [dict get $spiney $net]] end]
        box [u [expr {$sx - $track_width / 2.0}]] [u [expr {$y2 - $track_width / 2.0}]] [u [expr {$sx + $track_width / 2.0}]] [u [expr {$y2 + $track_width / 2.0}]]
        label $net c metal4
        port make $idx
        incr idx
    }
    return $ytop
}

# ---------------------------------------------------------------- the circuit

set hvn sg13_hv_nmos
set hvp sg13_hv_pmos
set lvn sg13_lv_nmos
set lvp sg13_lv_pmos

# level shifters, one column each (circuit level_shifter)
# the switch phases rightmost, nearest the switches
set shifters {c5 c4 c3 c2 c1 c0 boost win cp cn fb az}
proc shifter_rows {names} {
    global hvn hvp lvn lvp
    # output rows first, next to the switches they drive
    foreach kind {hvp hvn lvp lvn} {
        row_begin shifters_$kind $kind
        foreach p $names {
            set inb ls_${p}_inb; set setb ls_${p}_setb; set set ls_${p}_set
            switch $kind {
                lvn { fet $lvn 0.3 0.13 1 $inb $p vss ; row_gap 3.6 }
                lvp { fet $lvp 0.5 0.5 1 $inb $p vddl ; row_gap 3.2 }
                hvn {
                    fet $hvn 2 0.45 1 $setb $p vss
                    fet $hvn 2 0.45 1 $set $inb vss
                    fet $hvn 1 0.45 1 ${p}_h $setb vss
                    fet $hvn 1 0.45 1 ${p}_hb $set vss
                }
                hvp {
                    fet $hvp 0.5 1 1 $setb $set vdd
                    fet $hvp 0.5 1 1 $set $setb vdd
                    fet $hvp 2 0.45 1 ${p}_h $setb vdd
                    fet $hvp 2 0.45 1 ${p}_hb $set vdd
                }
            }
        }
        row_end
    }
}

# capacitor array (circuit cds_amp): Cs_n, Cs_p and Cf as four 7.07 um units each, common
# centroid in the inner 4 x 3, a ring of dummy units with both plates on vss
proc cap_rows {} {
    set pattern {
        {A B C B}
        {C A A C}
        {B C B A}
    }
    set plates {A {csn col_n} B {csp col_p} C {sum cfo} D {vss vss}}
    set grid [list {D D D D D D}]
    foreach r $pattern { lappend grid [concat D $r D] }
    lappend grid {D D D D D D}
    set i 0
    foreach r $grid {
        row_begin caps_$i cap
        foreach c $r { cap {*}[dict get $plates $c] }
        row_end
        incr i
    }
}

# amplifier switches (circuit cds_amp)
proc switch_rows {} {
    global hvn hvp row_cur
    row_begin switches_n hvn
    fet $hvn 1 0.45 1 vout az_h sum
    fet $hvn 0.5 0.45 1 sum az_hb sum
    fet $hvn 0.6 0.45 1 csn cn_h sum
    fet $hvn 0.3 0.45 1 sum cn_hb sum
    fet $hvn 0.6 0.45 1 csp cp_h sum
    fet $hvn 0.3 0.45 1 sum cp_hb sum
    # a gap, so that the Cf plate's drops stand clear of the summing node's, whose fF would add
    # to Cf
    row_gap 8.0
    fet $hvn 1 0.45 1 cfo az_h vref
    fet $hvn 1 0.45 1 cfo fb_h vfb
    row_end
    row_begin switches_p hvp
    fet $hvp 2 0.45 1 vout az_hb sum
    fet $hvp 1 0.45 1 sum az_h sum
    fet $hvp 1.2 0.45 1 csn cn_hb sum
    fet $hvp 0.6 0.45 1 sum cn_h sum
    fet $hvp 1.2 0.45 1 csp cp_hb sum
    fet $hvp 0.6 0.45 1 sum cp_h sum
    fet $hvp 2 0.45 1 cfo az_hb vref
    fet $hvp 2 0.45 1 cfo fb_hb vfb
    set width [dict get $row_cur x]
    row_end
    # Window-sign gates (circuit trim_dac) in rows of their own, left of the switches, so that
    # their lines come down clear of the summing node's drops and spine, as the shifters' do.
    # Their outputs run on to the window switches by the DAC's steering switches. Drawn beside
    # those switches instead (short switch gate lines, long window lines from the shifter), the
    # DAC's step into code 48 came out 0.39 LSB large at slow_hot without mismatch (extracted,
    # time steps of at most 5 ns), against under 0.1 LSB with the gates here.
    foreach {kind devices} {hvn {XGPC XGPD XGPG XGPH XGNC XGND XGNG XGNH} hvp {XGPA XGPB XGPE XGPF XGNA XGNB XGNE XGNF}} {
        row_begin gates_$kind $kind
        foreach d $devices { dac_device $d }
        row_gap $width
        row_end
    }
}

# folded-cascode OTA (circuit ota_fc)
proc ota_rows {} {
    global hvn hvp
    # input pair: 8 fingers each as ABBA ABBA ABBA ABBA, drains shared by like fingers,
    # one shorted dummy finger at each end
    row_begin ota_pair hvp
    fet $hvp 5 0.5 1 vdd vdd vdd
    set dn {}
    set gn {}
    for {set k 0} {$k <= 16} {incr k} {
        if {$k % 2} { lappend dn tail } elseif {$k % 4 == 0} { lappend dn fl } else { lappend dn fr }
    }
    foreach f {A B B A A B B A A B B A A B B A} { lappend gn [expr {$f eq "A" ? "vcm" : "sum"}] }
    mos $hvp 5 0.5 16 $dn $gn
    fet $hvp 5 0.5 1 vdd vdd vdd
    row_end
    row_begin ota_p hvp
    fet $hvp 4 2 1 pbias pbias vdd
    fet $hvp 4 2 8 tail pbias vdd
    fet $hvp 5 2 4 ml pm vdd
    fet $hvp 5 2 4 mr pm vdd
    fet $hvp 5 1 4 pm vpc ml
    fet $hvp 5 1 4 vout vpc mr
    fet $hvp 2 2 1 vnc pbias vdd
    fet $hvp 1 4 1 vpc vpc vdd
    fet $hvp 0.5 0.45 1 pbias pdb vdd
    fet $hvp 0.5 0.45 1 vpc pdb vdd
    fet $hvp 0.5 0.45 1 pm pdb vdd
    row_end
    row_begin ota_n hvn
    fet $hvn 2 2 1 pbias nb vss
    fet $hvn 4.5 2 4 fl nb vss
    fet $hvn 4.5 2 4 fr nb vss
    fet $hvn 5 1 2 pm vnc fl
    fet $hvn 5 1 2 vout vnc fr
    fet $hvn 1 12 1 vnc vnc vss
    fet $hvn 1 2 1 vpc nb vss
    fet $hvn 0.5 0.45 1 nb pd vss
    fet $hvn 0.5 0.45 1 vnc pd vss
    fet $hvn 0.5 0.45 1 vout pd vss
    row_end
}

# trim DAC (circuit trim_dac)
# Its devices take their sizes and nets from the schematic by instance name, so that a resized
# feed or diode needs no edit here. Its ports become the core's nets of the xdac instance and
# its own nets are prefixed xdac_.
proc read_subckt {path cell} {
    set f [open $path]
    set text [string map [list "\n+" " "] [read $f]]
    close $f
    set body ""
    set ports {}
    set devices [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $words 0]]} {
            if {[lindex $words 1] eq $cell} { set body $cell; set ports [lrange $words 2 end] }
            continue
        }
        if {$body eq ""} continue
        if {[string match -nocase .ends* [lindex $words 0]]} break
        if {![string match -nocase x* [lindex $words 0]]} continue
        dict set devices [lindex $words 0] $words
    }
    if {$body eq ""} { error "$path holds no subcircuit $cell" }
    return [list $ports $devices]
}

proc read_dac {} {
    global root dac_devices dac_ports dac_placed
    lassign [read_subckt $root/circuit/trim_dac.spice trim_dac] ports devices
    lassign [read_subckt $root/circuit/cds_core.spice cds_core] - core
    set xdac ""
    dict for {name words} $core { if {[lindex $words end] eq "trim_dac"} { set xdac [lrange $words 1 end-1] } }
    if {[llength $xdac] != [llength $ports]} { error "cds_core has no trim_dac instance with [llength $ports] nets" }
    set dac_ports [dict create]
    foreach p $ports n $xdac { dict set dac_ports $p $n }
    set dac_devices [dict create]
    dict for {name words} $devices {
        lassign $words - d g s b model
        set param [dict create ng 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} { error "trim_dac $name: unread '$word'" }
            dict set param $key $value
        }
        foreach key {w l} {
            if {![regexp {^([0-9.]+)u$} [dict get $param $key] -> v]} { error "trim_dac $name: $key not in um" }
            dict set param $key $v
        }
        set nets [lmap n [list $d $g $s $b] { expr {[dict exists $dac_ports $n] ? [dict get $dac_ports $n] : "xdac_$n"} }]
        dict set dac_devices $name [dict create model $model nets $nets w [dict get $param w] \
            l [dict get $param l] ng [dict get $param ng]]
    }
    set dac_placed [dict create]
}

# one trim_dac instance, whole or one finger of it, or a dummy of its finger on its bulk
proc dac_device {name {part whole}} {
    global row_cur dac_devices dac_placed
    if {![dict exists $dac_devices $name]} { error "trim_dac has no $name" }
    set dev [dict get $dac_devices $name]
    lassign [dict get $dev nets] d g s b
    set model [dict get $dev model]
    set ng [dict get $dev ng]
    set rail [lindex [row_tap [dict get $row_cur kind]] 1]
    if {![string match *[string index [dict get $row_cur kind] end]mos $model] || $b ne $rail} {
        error "$name ($model, bulk $b) does not belong in row [dict get $row_cur name]"
    }
    set wf [snap [expr {double([dict get $dev w]) / $ng}]]
    switch [lindex $part 0] {
        whole { fet $model $wf [dict get $dev l] $ng $d $g $s }
        finger { fet $model $wf [dict get $dev l] 1 $d $g $s }
        fingers { fet $model $wf [dict get $dev l] [lindex $part 1] $d $g $s }
        dummy { fet $model $wf [dict get $dev l] 1 $b $b $b; return }
    }
    dict incr dac_placed $name
}
proc dac_fingers {name} { return [dict get $::dac_devices $name ng] }
proc dac_row {name kind devices} {
    row_begin $name $kind
    foreach d $devices { dac_device $d }
    row_end
}

# devices in as many rows as they need, none wider than width; a device wider than a row is
# drawn in parallel pieces of as many fingers as a row holds
proc dac_rows_packed {name kind devices width} {
    global row_cur
    set n 0
    row_begin ${name}_$n $kind
    foreach d $devices {
        set left [dac_fingers $d]
        while {$left > 0} {
            set before $row_cur
            dac_device $d [list fingers $left]
            if {[dict get $row_cur x] <= $width} break
            set row_cur $before
            if {[llength [dict get $row_cur items]]} {
                row_end
                row_begin ${name}_[incr n] $kind
                continue
            }
            # fingers that fit an empty row, from the widths of one and two
            dac_device $d {fingers 1}
            set one [dict get $row_cur x]
            set row_cur $before
            dac_device $d {fingers 2}
            set pitch [expr {[dict get $row_cur x] - $one}]
            set fit [expr {max(1, min($left, int(($width - $one) / $pitch) + 1))}]
            set row_cur $before
            dac_device $d [list fingers $fit]
            row_end
            row_begin ${name}_[incr n] $kind
            incr left -$fit
        }
    }
    row_end
}

# width of a row of n dummies of a unit finger
proc dac_array_width {kind unit n} {
    global row_cur
    row_begin width $kind
    for {set i 0} {$i < $n} {incr i} { dac_device $unit dummy }
    return [dict get $row_cur x]
}

# Common-centroid grid: a few fixed cells, then pairs of cells mirrored through the centre,
# taken in a fixed pseudo-random order and dealt out so that no bit gathers in one region.
# Every pair's centroid is the grid's centre. Each seed below gave the smallest error of any
# bit under a quadratic gradient among the first 20,000 seeds.
proc spread {counts npairs} {
    set seq {}
    set given [dict create]
    dict for {k n} $counts { dict set given $k 0 }
    for {set p 0} {$p < $npairs} {incr p} {
        set best ""; set bestd -1e9
        dict for {k n} $counts {
            set d [expr {double($n) * ($p + 1) / $npairs - [dict get $given $k]}]
            if {$d > $bestd} { set bestd $d; set best $k }
        }
        dict incr given $best
        lappend seq $best
    }
    return $seq
}
proc centroid_grid {rows cols fixed counts seed} {
    set last [expr {$rows * $cols - 1}]
    for {set i 0} {$i <= $last} {incr i} { set g($i) "" }
    dict for {rc label} $fixed {
        lassign [split $rc ,] r c
        set g([expr {$r * $cols + $c}]) $label
    }
    set pairs {}
    for {set i 0} {2 * $i < $last} {incr i} {
        if {$g($i) eq "" && $g([expr {$last - $i}]) eq ""} { lappend pairs $i }
    }
    if {[tcl::mathop::+ {*}[dict values $counts]] != [llength $pairs]} {
        error "grid $rows x $cols has [llength $pairs] free pairs for $counts"
    }
    for {set i [expr {[llength $pairs] - 1}]} {$i > 0} {incr i -1} {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set j [expr {$seed % ($i + 1)}]
        set t [lindex $pairs $i]; lset pairs $i [lindex $pairs $j]; lset pairs $j $t
    }
    foreach i $pairs label [spread $counts [llength $pairs]] {
        set g($i) $label
        set g([expr {$last - $i}]) $label
    }
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set line {}
        for {set c 0} {$c < $cols} {incr c} { lappend line $g([expr {$r * $cols + $c}]) }
        lappend out $line
    }
    return $out
}

# Unit arrays: the labels are bits (0 to 4), the extra NMOS unit (x) and dummies (-). Each
# array stands in rows of its own inside a ring of dummy fingers.
# P array, 5 x 7: bit 0 at the centre between a dummy pair, two dummy pairs in all
proc p_grid {} {
    return [centroid_grid 5 7 {2,3 0 2,2 - 2,4 -} {4 8 3 4 2 2 1 1 - 1} 478]
}
# N array, 12 x 3: bit 0 and the extra unit on the pair across the centre, which lies between
# two rows, so each sits half a row pitch off it; two dummy pairs
proc n_grid {} {
    return [centroid_grid 12 3 {5,1 0 6,1 x} {4 8 3 4 2 2 1 1 - 2} 4585]
}
proc unit_array {name kind grid prefix} {
    set cols [llength [lindex $grid 0]]
    set ring [lrepeat [expr {$cols + 2}] -]
    set i 0
    foreach r [concat [list $ring] [lmap r $grid { concat - $r - }] [list $ring]] {
        puts "$name [join $r {}]"
        row_begin ${name}_$i $kind
        foreach c $r {
            if {$c eq "-"} { dac_device ${prefix}0 dummy } else { dac_device [string toupper $prefix$c] finger }
        }
        row_end
        incr i
    }
}

proc dac_rows {} {
    global dac_devices dac_placed
    # The steering switches and cascodes stand next to each other, so that the switched nodes
    # (cascode drains and the two output lines) carry little wiring: their capacitance takes a
    # share of the summing node's offset from vcm at every window. The long lines up to the
    # arrays are the cascodes' sources, which no switching moves. Both rows stand left of the
    # OTA's rows, so that the code lines come up from the shifters clear of the amplifier.
    global rows
    set gap 10.0
    foreach r $rows { if {[string match ota_* [dict get $r name]]} { set gap [expr {max($gap, [dict get $r x] + 10.0)}] } }
    # The window and dump switches stand between the two polarities' steering switches, so that
    # ep and en stay a few microns long and the long line to the amplifier is the summing node's
    # own, which no window moves: ep and en sit at vcm between windows and at the summing node's
    # offset in a window, and their capacitance would take that difference into sum at every
    # window, code 32 included.
    set devices {}
    foreach k {0 1 2 3 4 X} { lappend devices XNC$k XNS$k XNT$k }
    lappend devices XMTN XMWN XMWP XMTP
    foreach k {0 1 2 3 4} { lappend devices XPS$k XPT$k }
    foreach {name kind list} [list dac_switches hvn $devices cascodes_p hvp {XPC0 XPC1 XPC2 XPC3 XPC4}] {
        row_begin $name $kind
        foreach d $list { dac_device $d }
        row_gap $gap
        row_end
    }

    # The references fill rows no wider than the N array, however their sizes change.
    set width [dac_array_width hvn XNU0 [expr {[llength [lindex [n_grid] 0]] + 2}]]
    # N feeds, diodes, start-up drive and clamps
    dac_rows_packed dac_n hvn {XMFP XMFPC XMFPB XMFPBS XMDN XMDNC XMDNB XMDNBS XMPDN XMPDNC} $width
    # P feeds, diodes, start-up drive and clamps
    dac_rows_packed dac_p hvp {XMDP XMDPC XMDPB XMDPBS XMFN XMFNC XMFNB XMFNBS XMPDP XMPDPC} $width

    # unit arrays
    unit_array units_p hvp [p_grid] XPU
    unit_array units_n hvn [n_grid] XNU

    # the window-sign gates stand with the amplifier's switches
    dict for {name dev} $dac_devices {
        if {![dict exists $dac_placed $name]} { error "trim_dac $name is not drawn" }
    }
}

# ---------------------------------------------------------------- the core

if {![info exists env(LAYOUT_NO_MAIN)]} {
    read_dac
    cap_rows
    switch_rows
    shifter_rows $shifters
    ota_rows
    dac_rows
    cellname create cds_core
    build cds_core {col_n col_p vcm vref vout vfb nb pb pd pdb az fb cn cp win boost c5 c4 c3 c2 c1 c0 vdd vddl vss}
    load cds_core
    select top cell
    writeall force cds_core
    gds write cds_core.gds
    if {[info exists env(LAYOUT_DRC)]} {
        drc catchup
        foreach {reason boxes} [drc listall why] {
            puts "DRC [llength $boxes] x $reason  e.g. [lindex $boxes 0]"
        }
    }
    quit -noprompt
}
