# Drawing primitives shared by the block scripts (Magic, sky130A, microns)

proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# square contact of side s centred on (x, y)
proc dot {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# wires: horizontal and vertical, width w centred on the line
proc hw {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# vias at a point: m1-m2, m2-m3, m3-m4, and the stacks
proc v12 {x y} { dot m1 $x $y 0.32; dot m2 $x $y 0.32; dot via1 $x $y 0.26 }
proc v23 {x y} { dot m2 $x $y 0.4; dot m3 $x $y 0.4; dot via2 $x $y 0.28 }
proc v34 {x y} { dot m3 $x $y 0.5; dot m4 $x $y 0.5; dot via3 $x $y 0.32 }
proc v13 {x y} { v12 $x $y; v23 $x $y }

# poly pad with a contact up to metal1
proc pcon {x y} {
    dot poly $x $y 0.37
    dot pc $x $y 0.17
    dot li $x $y 0.33
    dot mcon $x $y 0.17
    dot m1 $x $y 0.29
}

# MOSFET with vertical gates: diffusion from (x, y), nf fingers of l,
# width w, source/drain strips sd wide. Returns the x centres of the nf+1
# strips and the left x of each gate. Every strip is contacted up to a
# metal1 stub of 0.29 um over the diffusion; the caller extends gates and
# stubs.
set SD 0.46
proc mos {type x y w l nf {sd 0.46}} {
    set SD $sd
    switch $type {
        n    { set diff ndiff; set gate nfet;    set con ndc }
        nlvt { set diff ndiff; set gate nfetlvt; set con ndc }
        p    { set diff pdiff; set gate pfet;    set con pdc }
        plvt { set diff pdiff; set gate pfetlvt; set con pdc }
    }
    set len [expr {$nf * $l + ($nf + 1) * $SD}]
    rect $diff $x $y [expr {$x + $len}] [expr {$y + $w}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x + $i * ($SD + $l) + $SD / 2.0}]
        lappend strips [g $xc]
        rect $con [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $w - 0.06}]
        rect li [expr {$xc - 0.085}] [expr {$y - 0.02}] [expr {$xc + 0.085}] [expr {$y + $w + 0.02}]
        rect mcon [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $w - 0.06}]
        rect m1 [expr {$xc - 0.145}] [expr {$y}] [expr {$xc + 0.145}] [expr {$y + $w}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x + $SD + $i * ($SD + $l)}]
        lappend gates [g $xg]
        rect $gate $xg $y [expr {$xg + $l}] [expr {$y + $w}]
        rect poly $xg [expr {$y - 0.13}] [expr {$xg + $l}] $y
        rect poly $xg [expr {$y + $w}] [expr {$xg + $l}] [expr {$y + $w + 0.13}]
    }
    return [list $strips $gates]
}

# extend a gate from its diffusion to a poly bar at yb (above or below)
proc gate_to {xg l y w yb} {
    if {$yb > $y} {
        rect poly $xg [expr {$y + $w}] [expr {$xg + $l}] $yb
    } else {
        rect poly $xg $yb [expr {$xg + $l}] $y
    }
}

# MOSFET whose gates all join one poly contact right of its last strip, on
# a poly bar at yb. Returns the strips and the contact's x.
proc gated_mos {type x y w l nf sd yb} {
    lassign [mos $type $x $y $w $l $nf $sd] strips gates
    set xpc [expr {[lindex $strips end] + $sd / 2.0 + 0.5}]
    foreach xg $gates { gate_to $xg $l $y $w $yb }
    pbar [lindex $gates 0] [expr {$xpc + 0.185}] $yb
    pcon $xpc $yb
    return [list $strips $xpc]
}

# tap strip (ptap on the substrate, ntap in an n-well) up to metal1
proc tap {type x1 y1 x2 y2} {
    if {$type eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# guard ring of tap strips, 0.5 um wide, outer corners (x1, y1) (x2, y2)
proc ring {type x1 y1 x2 y2} {
    set t 0.5
    tap $type $x1 $y1 $x2 [expr {$y1 + $t}]
    tap $type $x1 [expr {$y2 - $t}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + $t}] $y2
    tap $type [expr {$x2 - $t}] $y1 $x2 $y2
}

# MIM capacitor: capm of w x l from (x, y) on its metal3 bottom plate,
# top plate contacted up to metal4 over the whole plate
proc mim {x y w l} {
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $w + 0.14}] [expr {$y + $l + 0.14}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    rect m4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + $w - 0.1}] [expr {$y + $l - 0.1}]
}

# high-resistance poly resistor, body w x l along y from (x, y), with
# contact heads up to metal1; returns the y of both contacts
proc hpores {x y w l} {
    set hd 2.16
    set lb [expr {$l - 0.16}]
    rect xhrpoly $x $y [expr {$x + $w}] [expr {$y + $lb}]
    rect xpc $x [expr {$y - $hd}] [expr {$x + $w}] $y
    rect xpc $x [expr {$y + $lb}] [expr {$x + $w}] [expr {$y + $lb + $hd}]
    set ya [expr {$y - $hd / 2.0}]
    set yb [expr {$y + $lb + $hd / 2.0}]
    set xc [expr {$x + $w / 2.0}]
    foreach yc [list $ya $yb] {
        dot mcon $xc $yc 0.17
        dot m1 $xc $yc 0.29
    }
    return [list [g $ya] [g $yb]]
}

proc pin {name layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make
}

# Magic's full DRC, printed by rule. It loads the DRC CIF style, which then
# also writes any later GDS without RPM: write the GDS first.
proc drc_report {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    puts "DRC_COUNT $n"
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why ([llength $boxes])"
        foreach b [lrange $boxes 0 7] {
            set um {}
            foreach v $b { lappend um [format %.3f [expr {$v * 0.005}]] }
            puts "    at $um"
        }
    }
}

# Stub from metal1 at (x, y1) to a metal2 track at y2: metal3 (a via
# stack at each end) or metal1 (a via at the track). Every stub is kept,
# and one that comes within 0.7 um of another stub of a different net on
# the same layer along an overlapping span stops the script.
set STUBS {}
set TRACKX [dict create]
proc stub {net x y1 y2 {layer m3} {pad1 1}} {
    global STUBS TRACKX
    dict lappend TRACKX [g $y2] $x
    foreach s $STUBS {
        lassign $s n sx sa sb sl
        if {$sl eq $layer && $n ne $net && abs($sx - $x) < 0.7 &&
            max($sa, $sb) > min($y1, $y2) - 0.7 && min($sa, $sb) < max($y1, $y2) + 0.7} {
            error "stub $net at $x ($y1 $y2) runs into $n at $sx ($sa $sb)"
        }
    }
    lappend STUBS [list $net $x $y1 $y2 $layer]
    if {$layer eq "m3"} {
        if {$pad1} {
            v13 $x $y1
        } else {
            # on a metal1 pin that holds the via by itself
            dot via1 $x $y1 0.26
            dot m2 $x $y1 0.32
            v23 $x $y1
        }
        vw m3 $x $y1 $y2
        v23 $x $y2
    } else {
        vw m1 $x $y1 $y2 0.29
        v12 $x $y2
    }
}

# poly bar joining gates, centred on yb, from x1 to x2
proc pbar {x1 x2 yb} {
    rect poly $x1 [expr {$yb - 0.185}] $x2 [expr {$yb + 0.185}]
}
