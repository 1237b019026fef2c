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
        if {$net in $ports} {pin $net metal3 [- [lindex $xs 0] 0.25] $y}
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

# Draw each cell and write it with the generator cells under it
set output build/layout
file mkdir $output
foreach cell {cmfb} {
    puts "core: drawing $cell"

    # Exit non-zero on an error, since Magic itself would quit with 0
    if {[catch {$cell; gds write $output/$cell.gds} problem]} {
        puts stderr "core: $cell failed: $problem"
        exit 1
    }
    puts "core: wrote $output/$cell.gds"
}
quit -noprompt
