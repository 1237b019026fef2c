# Pitra core layout

namespace path {::tcl::mathop ::tcl::mathfunc}

# Fix Magic's random seed, as the kit's magicrc advises for repeatable GDS
random seed 1
drc off
units microns

# Place one kit generator cell with its origin at (x, y)
proc device {name type x y args} {
    global made
    set key [list $type {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$type {*}$args doports 0]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $made($key) child 0 0
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box values [min $x1 $x2]um [min $y1 $y2]um [max $x1 $x2]um [max $y1 $y2]um
    paint $layer
}

# Paint a Manhattan path of the given width through x y pairs
proc wire {layer width args} {
    set half [/ $width 2.0]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [- [min $x1 $x2] $half] [- [min $y1 $y2] $half] [+ [max $x1 $x2] $half] [+ [max $y1 $y2] $half]
    }
}

# Stack vias at (x, y) between two metal levels (6 is TopMetal1)
proc via {x y from to} {
    for {set level [min $from $to]} {$level < [max $from $to]} {incr level} {
        set upper [+ $level 1]
        if {$level == 5} {
            # TopVia1 takes a 0.62 um cut area and 0.42 um of TopMetal1 around its cut
            wire metal5 0.62 $x $y $x $y
            wire metal6 1.64 $x $y $x $y
            wire via5 0.62 $x $y $x $y
        } else {
            # Widen a pad inside a stack to the 0.144 um2 minimum area
            wire metal$level [expr {$level == [min $from $to] ? 0.3 : 0.4}] $x $y $x $y
            wire metal$upper [expr {$upper == [max $from $to] ? 0.3 : 0.4}] $x $y $x $y
            wire via$level 0.2 $x $y $x $y
        }
    }
}

# Draw a horizontal tap strip: psc ties the substrate, nsc an n-well
proc tap {contact x1 x2 y} {
    set diffusion [dict get {psc psd nsc nsd} $contact]
    rect $diffusion [- $x1 0.07] [- $y 0.17] [+ $x2 0.07] [+ $y 0.17]
    rect metal1 [- $x1 0.05] [- $y 0.15] [+ $x2 0.05] [+ $y 0.15]
    rect $contact $x1 [- $y 0.1] $x2 [+ $y 0.1]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Drop a via onto a net's metal3 track and remember where, so that the track can span it
proc reach {net x level} {
    global track spans
    via $x [dict get $track $net] $level 3
    lappend spans($net) $x
}

proc tracks {ports} {
    global track spans
    foreach net [array names spans] {
        set xs [lsort -real $spans($net)]
        set y [dict get $track $net]
        wire metal3 0.3 [- [lindex $xs 0] 0.35] $y [+ [lindex $xs end] 0.35] $y
        if {$net in $ports} {pin [lindex [split $net .] end] metal3 [- [lindex $xs 0] 0.25] $y}
    }
    array unset spans
}

# Place a cap_cmim whose MIM edge nearest its tabs lies at y, the tabs facing down (-1) or up (1).
# Every capacitor gets the same tabs, so capacitors in a row keep one orientation.
# Returns where metal4 meets the bottom plate's tab and the top plate's tab.
proc mim {name x y side facing} {
    device $name cap_cmim $x [- $y [* $facing [/ $side 2.0]]] w $side l $side guard 0
    set end [+ $y [* $facing 2.6]]
    set cut [+ $y [* $facing 1.7]]
    wire metal5 0.6 [- $x 1.5] [+ $y [* $facing 0.3]] [- $x 1.5] $end
    via [- $x 1.5] $end 4 5
    wire metal6 1.64 [+ $x 1.5] [- $y [* $facing 0.7]] [+ $x 1.5] $cut
    via [+ $x 1.5] $cut 5 6
    wire metal5 0.62 [+ $x 1.5] $cut [+ $x 1.5] $end
    via [+ $x 1.5] $end 4 5
    return [list [- $x 1.5] [+ $x 1.5] $end]
}

# Place a MOS of row n or p with its left edge at x, and run it to the row's two channels:
# its diffusion strips, alternately on nets a and b from the left, to the inner channel and
# its gate to the outer one. Returns the right edge.
proc fet {row name x w l nf gate a b} {
    global rows track
    lassign [place $row $name $x $w $l $nf] centre pitch pad right
    lassign [dict get $rows $row] y inner outer
    set face [expr {$row eq "n" ? 1 : -1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [+ $centre [* [- $k [/ $nf 2.0]] $pitch]]
        set net [expr {$k % 2 ? $b : $a}]
        wire metal2 0.2 $strip [+ $y [* $face 0.1]] $strip [dict get $track $inner.$net]
        reach $inner.$net $strip 2

        # Lengthen a narrow finger's contact metal to the minimum area
        if {$w < 0.5} {
            rect metal1 [- $strip 0.13] [+ $y [* $face 0.1]] [+ $strip 0.13] [+ $y [* $face 0.45]]
        }
    }
    wire metal2 0.2 $centre $pad $centre [dict get $track $outer.$gate]
    reach $outer.$gate $centre 2
    return $right
}

# Place a dummy MOS with its gate and diffusion tied to the row's tap
proc dummy {row name x w l nf} {
    global rows
    lassign [place $row $name $x $w $l $nf] centre pitch pad right
    lassign [dict get $rows $row] y inner outer tap
    set face [expr {$row eq "n" ? 1 : -1}]
    set half [+ [* $nf $pitch 0.5] 0.1]
    rect metal2 [- $centre $half] [- $pad [* $face 0.145]] [+ $centre $half] [+ $y [* $face 0.1]]
    wire metal2 0.2 $centre $pad $centre $tap
    via $centre $tap 1 2
    return $right
}

# Place a MOS by its left edge, its gate contacts facing the outer channel, and join
# the gates of its fingers. Returns its centre, strip pitch, gate contact row and right edge.
proc place {row name x w l nf} {
    global rows
    set y [lindex [dict get $rows $row] 0]
    set face [expr {$row eq "n" ? 1 : -1}]

    # Narrow fingers get dog-bone contacts set further from the gate
    set pitch [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
    set centre [expr {$x + $nf * $pitch / 2.0 + ($row eq "n" ? 0.15 : 0.46)}]
    set p [expr {$row eq "p"}]

    # The kit's generator puts the gate via too close to the diffusion vias of a short, narrow
    # finger, so such a gate is contacted in metal1 only and given its own via further out.
    # At 0.3 um and under, the diffusion contacts' metal1 also comes within 0.18 um of the
    # gate contact's, so that contact is moved 0.05 um further out.
    set options {}
    set unvia [expr {$w < 0.58 && $l < 0.42}]
    if {$unvia} {lappend options viagate 0}
    if {$w <= 0.3} {lappend options gate_to_polycont 0.27}
    device $name sg13_lv_${row}mos $centre $y w $w l $l nf $nf topc $p botc [- 1 $p] {*}$options
    lassign [box values] x1 y1 x2 y2
    set pad [expr {$p ? $y2 - 0.15 : $y1 + 0.15}]
    if {$unvia} {
        set stub [- $pad [* $face 0.45]]
        wire metal1 0.2 $centre $pad $centre $stub
        via $centre $stub 1 2
        set pad $stub
    }
    if {$nf > 1} {
        set half [+ [* [- $nf 1] $pitch 0.5] 0.1]
        rect metal2 [- $centre $half] [- $pad 0.145] [+ $centre $half] [+ $pad 0.145]
        rect metal1 [- $centre $half] [- $pad 0.105] [+ $centre $half] [+ $pad 0.105]
    }
    list $centre $pitch $pad $x2
}

# Join a net's tracks in several channels with a metal4 riser at x, reaching down or up to y if given
proc riser {x keys {y ""}} {
    global track
    set ys [lmap key $keys {dict get $track $key}]
    if {$y ne ""} {lappend ys $y}
    wire metal4 0.3 $x [min {*}$ys] $x [max {*}$ys]
    foreach key $keys {reach $key $x 4}
}

# Place count rsil unit bars side by side, centred at (x, y), with a dummy bar at each end,
# and join them end to end in metal1, the first entering at the bottom. Every bar has the
# same length and orientation, so resistors drawn from them match.
# Returns the x of each bar, the y of the bottom and top contact rows and the dummies' x.
proc bars {name x y count unit} {
    set pitch 0.68
    device $name rsil $x $y w 0.5 l $unit nx [+ $count 2] bar 0 guard 0
    set bottom [- $y [/ $unit 2.0] 0.2]
    set top [+ $y [/ $unit 2.0] 0.2]
    set xs {}
    for {set k -1} {$k <= $count} {incr k} {
        lappend xs [+ $x [* [- $k [/ [- $count 1] 2.0]] $pitch]]
    }
    set dummies [list [lindex $xs 0] [lindex $xs end]]
    set xs [lrange $xs 1 end-1]

    # Join bar k to bar k + 1 at the top for even k, at the bottom for odd k
    for {set k 0} {$k < $count - 1} {incr k} {
        set head [expr {$k % 2 ? $bottom : $top}]
        rect metal1 [- [lindex $xs $k] 0.23] [- $head 0.105] [+ [lindex $xs $k+1] 0.23] [+ $head 0.105]
    }

    # Widen every contact row's metal2 to the minimum area
    foreach head [list $bottom $top] {
        foreach bar [concat $xs $dummies] {
            rect metal2 [- $bar 0.18] [- $head 0.21] [+ $bar 0.18] [+ $head 0.21]
        }
    }

    # Short each dummy's ends together along its length
    foreach dummy $dummies {
        wire metal2 0.2 $dummy $bottom $dummy $top
    }
    list $xs $bottom $top $dummies
}

# Common-mode feedback
proc cmfb {} {
    global track
    load cmfb
    set pitch 2.4
    set nrow 0.0
    set prow 7.6
    set ptap -3.3
    set ntap 11.1
    set refresh -6.0
    set sense 13.4
    set nmos {w 1.0 l 0.5 nf 1 topc 0 botc 1}
    set pmos {w 1.5 l 0.5 nf 1 topc 1 botc 0}
    set track {
        P1 -1.4  P2 -2.0  HOLD -2.6
        VCM 1.3  VCMB 1.9  REFTP 2.5  REFBP 3.1  TRIM 3.7  REFBN 4.3  REFTN 4.9  OUTP 5.5  OUTN 6.1
        P1B 9.2  P2B 9.8  HOLDB 10.4
    }

    # Place the transmission gates, mirrored about the hold gate
    set gates {
        1 REFTP VCM   P1   P1B
        5 REFTP OUTP  P2   P2B
        2 REFBP VCMB  P1   P1B
        6 REFBP TRIM  P2   P2B
        H TRIM  VCMB  HOLD HOLDB
        8 TRIM  REFBN P2   P2B
        4 VCMB  REFBN P1   P1B
        7 OUTN  REFTN P2   P2B
        3 VCM   REFTN P1   P1B
    }
    set x [* -4 $pitch]
    foreach {index left right ngate pgate} $gates {
        device XMN$index sg13_lv_nmos $x $nrow {*}$nmos
        device XMP$index sg13_lv_pmos $x $prow {*}$pmos

        # Join the two devices' terminals in metal2 across the channel
        foreach side {-0.44 0.44} net [list $left $right] {
            wire metal2 0.2 [+ $x $side] $nrow [+ $x $side] $prow
            reach $net [+ $x $side] 2
        }

        # Run each gate to its bus
        wire metal2 0.2 $x $nrow $x [dict get $track $ngate]
        reach $ngate $x 2
        wire metal2 0.2 $x $prow $x [dict get $track $pgate]
        reach $pgate $x 2
        set x [+ $x $pitch]
    }

    # Place dummy transistors at the row ends, every terminal on its tap
    foreach {end x} [list L [* -5 $pitch] R [* 5 $pitch]] {
        device XDN$end sg13_lv_nmos $x $nrow {*}$nmos
        rect metal2 [- $x 0.54] [- $nrow 0.77] [+ $x 0.54] [- $nrow 0.3]
        wire metal2 0.2 $x [- $nrow 0.5] $x $ptap
        via $x $ptap 1 2
        device XDP$end sg13_lv_pmos $x $prow {*}$pmos
        rect metal2 [- $x 0.54] [+ $prow 0.55] [+ $x 0.54] [+ $prow 1.02]
        wire metal2 0.2 $x [+ $prow 0.8] $x $ntap
        via $x $ntap 1 2
    }

    # Tie the substrate to VSSA and the n-well of every pMOS to VDDA
    tap psc -19.0 19.0 $ptap
    rect nwell -13.2 6.3 13.2 11.7
    tap nsc -12.6 12.6 $ntap
    pin VSSA metal2 [* -5 $pitch] [+ $ptap 0.7]
    pin VDDA metal2 [* -5 $pitch] [- $ntap 0.7]

    # Place each capacitor pair side by side between two dummies, the refresh pair below
    # the transistors and the sense pair above them, all tabs facing the transistors
    foreach {name x y side facing bottom top} [list \
        XDRL -11.25 $refresh 5.3 1 VSSA VSSA  XCRP -3.75 $refresh 5.3 1 REFTP REFBP \
        XCRN 3.75 $refresh 5.3 1 REFTN REFBN  XDRR 11.25 $refresh 5.3 1 VSSA VSSA \
        XDSL -16.95 $sense 9.1 -1 VSSA VSSA  XCSP -5.65 $sense 9.1 -1 OUTP TRIM \
        XCSN 5.65 $sense 9.1 -1 OUTN TRIM  XDSR 16.95 $sense 9.1 -1 VSSA VSSA] {
        lassign [mim $name $x $y $side $facing] xbottom xtop end
        if {$bottom eq "VSSA"} {
            # Short a dummy's plates and tie them to the substrate tap
            wire metal4 0.3 $xbottom $end $xtop $end $xtop $ptap
            via $xtop $ptap 1 4
            continue
        }
        foreach tab [list $xbottom $xtop] net [list $bottom $top] {
            wire metal4 0.3 $tab $end $tab [dict get $track $net]
            reach $net $tab 4
        }
    }

    tracks {P1 P2 HOLD VCM VCMB TRIM OUTP OUTN P1B P2B HOLDB}
    select top cell
    puts "cmfb: [llength [cellname list childinst cmfb]] instances, [box width] by [box height] um"
}

# Set the two device rows and give each net a track in every channel that it uses
proc channels {ptap prow ntap layout} {
    global rows track
    set rows [list n [list 0.0 nsd ng $ptap] p [list $prow psd pg $ntap]]
    set track {}
    foreach {channel y step nets} $layout {
        foreach net $nets {
            dict set track $channel.$net $y
            set y [+ $y $step]
        }
    }
}

# Tie the substrate to VSSA and the pMOS n-well to VDDA, up to each row's end
proc ties {ptap ntap nend pend well} {
    global track
    tap psc -0.8 $nend $ptap
    wire metal2 0.2 -0.8 $ptap -0.8 [dict get $track nsd.VSSA]
    via -0.8 $ptap 1 2
    reach nsd.VSSA -0.8 2
    rect nwell 0 $well $pend [+ $ntap 0.55]
    tap nsc 0.5 [- $pend 0.5] $ntap
    pin VDDA metal1 0.5 $ntap
}

# Ring amplifier half
proc ringamp {} {
    global rows track
    load ringamp
    set ptap -3.85
    set prow 20.5
    set ntap 25.85
    channels $ptap $prow $ntap {
        ng  -4.6 -0.6 {N1 IN TRIM AZ DZBN EN ENB G3N TN}
        nsd  3.9  0.6 {VSSA N1 IN N2N X2N S4N OUT G3N G3P N2P}
        psd 15.3 -0.6 {VDDR N1 IN N2P X2P S4P OUT G3P G3N N2N}
        pg  26.7  0.6 {N1 IN AZB DZBP ENB EN G3P TP}
    }

    # Place both rows. Stages 1 and 2 sit between dummies of their neighbours' size, so that
    # none of their devices ends a row or lies near the n-well's edge.
    set nmos {
        XMAZN 1.2  0.5  1 AZ   IN   N1
        XDN1  0.9  0.5  1 -    -    -
        XMLN  0.9  0.5  1 N1   VSSA N1
        XM1N  6.0  0.3  1 IN   N1   VSSA
        XMTR  6.0  0.3  1 TRIM VSSA N1
        XM2N  4.5  0.3  1 N1   N2N  VSSA
        XDN2  4.5  0.3  1 -    -    -
        XMXN  0.23 0.3  1 N1   N2N  X2N
        XMBN  1.5  0.13 1 DZBN X2N  VSSA
        XMPNN 0.5  0.13 1 EN   N2N  G3N
        XMHN  0.3  0.13 1 ENB  G3N  VSSA
        XM3N  0.5  0.13 1 G3N  VSSA OUT
        XM4N  0.29 0.13 1 TN   OUT  S4N
        XMS4N 0.5  0.13 1 EN   S4N  VSSA
        XMPPN 0.5  0.13 1 EN   G3P  N2P
    }
    set pmos {
        XMAZP 2.4  0.5  1 AZB  IN   N1
        XDP1  2.25 0.5  1 -    -    -
        XMLP  2.25 0.5  1 N1   VDDR N1
        XM1P  7.5  0.3  2 IN   VDDR N1
        XM2P  9.0  0.3  1 N1   N2P  VDDR
        XDP2  9.0  0.3  1 -    -    -
        XMXP  0.45 0.3  1 N1   N2P  X2P
        XMBP  4.0  0.13 1 DZBP X2P  VDDR
        XMPPP 1.0  0.13 1 ENB  N2P  G3P
        XMHP  0.5  0.13 1 EN   G3P  VDDR
        XM3P  1.33 0.13 1 G3P  VDDR OUT
        XM4P  0.58 0.13 1 TP   OUT  S4P
        XMS4P 1.0  0.13 1 ENB  S4P  VDDR
        XMPNP 1.0  0.13 1 ENB  G3N  N2N
    }
    foreach row {n p} devices [list $nmos $pmos] gap {0.5 0.2} {
        set x 0.0
        foreach {name w l nf gate a b} $devices {
            if {$gate eq "-"} {
                set right [dummy $row $name $x $w $l $nf]
            } else {
                set right [fet $row $name $x $w $l $nf $gate $a $b]
            }
            set x [+ $right $gap]
        }
        set end($row) $right
    }

    ties $ptap $ntap $end(n) $end(p) [- $prow 4.905]

    # Draw the dead-zone resistor as 4, 8 and 4 units, its taps and ends on the bottom row
    set right [max $end(n) $end(p)]
    lassign [bars XRDZ [+ $right 7.5] 15.9 16 25] xs bottom top dummies
    foreach {bar keys} {0 {nsd.N2P psd.N2P} 3 pg.TP 12 ng.TN 15 {nsd.N2N psd.N2N}} {
        set x [lindex $xs $bar]
        via $x $bottom 2 4
        riser $x $keys $bottom
    }
    foreach x $dummies {reach nsd.VSSA $x 2}

    # Join the nets that use more than one channel
    foreach {x keys} {
         4.0 {ng.IN nsd.IN psd.IN pg.IN}
         6.5 {ng.N1 nsd.N1 psd.N1 pg.N1}
        15.6 {ng.ENB pg.ENB}
        16.8 {ng.EN pg.EN}
        17.8 {ng.G3N nsd.G3N psd.G3N}
        19.0 {nsd.OUT psd.OUT}
        20.2 {nsd.G3P psd.G3P pg.G3P}
    } {
        riser $x $keys
    }

    tracks {ng.IN nsd.OUT ng.TRIM pg.DZBP ng.DZBN ng.AZ pg.AZB ng.EN ng.ENB psd.VDDR nsd.VSSA}
    select top cell
    puts "ringamp: [llength [cellname list childinst ringamp]] instances, [box width] by [box height] um"
}

# Dead-zone bias
proc dzbias {} {
    global rows track
    load dzbias
    set ptap -2.85
    set prow 9.6
    set ntap 13.1
    channels $ptap $prow $ntap {
        ng  -3.6 -0.6 {DZBN PWR_EN}
        nsd  2.9  0.6 {VSSA DZBN DZBP}
        psd  5.9 -0.6 {VDDR DZBP DZBN}
        pg  13.9  0.6 {DZBP VSSA}
    }

    # Place the stage-3 replicas and the long minimum-current devices
    set right(n) [fet n XMRN 0.0 4.0 0.13 1 DZBN DZBN VSSA]
    set right(n) [fet n XMMN [+ $right(n) 0.5] 0.15 4.0 1 PWR_EN DZBP VSSA]
    set right(p) [fet p XMRP 0.0 5.35 0.13 2 DZBP VDDR DZBP]
    set right(p) [fet p XMMP [+ $right(p) 0.2] 0.3 4.0 1 VSSA DZBN VDDR]

    ties $ptap $ntap $right(n) $right(p) [- $prow 3.08]

    # Draw the replica resistor from the dead-zone resistor's unit bars, both ends on the bottom row
    lassign [bars XRREP [+ [max $right(n) $right(p)] 11.6] 14.9 28 25] xs bottom top dummies
    foreach {bar keys} {0 {nsd.DZBP psd.DZBP pg.DZBP} 27 {ng.DZBN nsd.DZBN psd.DZBN}} {
        set x [lindex $xs $bar]
        via $x $bottom 2 4
        riser $x $keys $bottom
    }
    foreach x $dummies {reach nsd.VSSA $x 2}

    # Place the two holding capacitors above the devices, tabs facing down. Their Metal5
    # bottom plates reach 0.6 um past the MIM and are wider than 10 um, so beside each other
    # over more than 10 um they need 0.6 um of space (the kit's Metal(n) rule f); 2 um
    # between the MIM edges leaves 0.8 um between the plates.
    foreach {name x bottom top} {XCDP -10.5 pg.DZBP psd.VDDR XCDN 1.5 {pg.VSSA nsd.VSSA} psd.DZBN} {
        lassign [mim $name $x 17.8 10.0 -1] xbottom xtop end
        riser $xbottom $bottom $end
        riser $xtop $top $end
    }

    tracks {pg.DZBP ng.DZBN ng.PWR_EN psd.VDDR nsd.VSSA}
    select top cell
    puts "dzbias: [llength [cellname list childinst dzbias]] instances, [box width] by [box height] um"
}

# Core floorplan for a picture only: both ring-amplifier halves in one orientation, the
# dead-zone bias between them and the common-mode feedback above, with no wiring between them
proc core {} {
    load core
    set x 0.0
    foreach {name cell} {Xrap ringamp Xdz dzbias Xran ringamp} {
        box values ${x}um 0um ${x}um 0um
        getcell $cell child ll
        identify $name
        set x [+ $x [box width] 4.0]
    }
    set middle [/ [- $x 4.0] 2.0]
    load cmfb
    select top cell
    set width [box width]
    load core
    box values [- $middle [/ $width 2.0]]um 45um [- $middle [/ $width 2.0]]um 45um
    getcell cmfb child ll
    identify Xcm
    select top cell
    puts "core: [box width] by [box height] um"
}

# Draw each cell and write it with the generator cells under it
set output build/layout
file mkdir $output
foreach cell {cmfb ringamp dzbias core} {
    puts "core: drawing $cell"

    # Exit non-zero on an error, since Magic itself would quit with 0
    if {[catch {$cell; gds write $output/$cell.gds} problem]} {
        puts stderr "core: $cell failed: $problem"
        exit 1
    }
    puts "core: wrote $output/$cell.gds"
}
quit -noprompt
