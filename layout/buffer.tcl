# buffer: unity-gain two-stage op-amp (cells/buffer.spice), flat, one cell
source [file join [file dirname [info script]] common.tcl]

cellname create buffer
load buffer

# metal2 tracks of the two routing channels
set ty [dict create]
foreach {net y} {out 7.0 o1 7.7 c1 8.4 f1 9.1 f2 9.8 vcn 10.5 pb 11.2 vbn 11.9 inp 12.6} {
    dict set ty A,$net $y
}
foreach {net y} {out 22.2 tail 22.9 o1 23.6 c1 24.3 vcn 25.0 pb 25.7} {
    dict set ty B,$net $y
}
proc ty {ch net} { global ty; dict get $ty $ch,$net }

# ---- nfet row: bias, cascodes, mirror, second stage
# Each device stands on the substrate ring's bottom edge: sources run down
# to it in metal1, drains and the gate contact rise to channel A in metal3.
set y0 1.5
set x 0.0
set nrow {
    MB1 1 2   1 vssa pb   vbn
    MB4 1 4   1 vssa vcn  vcn
    MC1 4 0.5 1 f1   c1   vcn
    MN1 4 1   1 vssa f1   c1
    MN2 4 1   1 vssa f2   c1
    MC2 4 0.5 1 f2   o1   vcn
    M6  4 1   2 vssa out  o1
}
foreach {name w l nf src drn gnet} $nrow {
    set ybar [expr {$y0 + $w + 0.55}]
    lassign [gated_mos n $x $y0 $w $l $nf 0.46 $ybar] strips xpc
    set i 0
    foreach xs $strips {
        set net [expr {$i % 2 ? $drn : $src}]
        if {$net eq "vssa"} {
            vw m1 $xs 0.3 $y0 0.29
        } elseif {$name eq "MB4" && $net eq "vcn"} {
            # diode: drain strip joins the gate contact in metal1
            vw m1 $xs [expr {$y0 + $w / 2.0}] $ybar 0.29
            hw m1 $ybar $xs $xpc 0.29
        } else {
            stub $net $xs [expr {$y0 + $w / 2.0}] [ty A $net]
        }
        incr i
    }
    stub $gnet $xpc $ybar [ty A $gnet]
    set x [expr {$xpc + 1.3}]
}
set xnend $x

# ---- lvt input pair, common centroid ABBAABBA, own n-well on tail
# 16 fingers of w=3.75 (two 30/1 devices) between two dummies tied to tail.
# Drain strips 2, 4 .. 16 alternate f1 f2 f2 f1 f1 f2 f2 f1; the gates each
# side of a drain strip belong to its device. A gates (out) join above,
# B gates (inp) below.
set wl 3.75
set xl [expr {$xnend + 1.0}]
set yl 15.2
lassign [mos plvt $xl $yl $wl 1 18] lstrips lgates
set ylt [expr {$yl + $wl}]
set ya [expr {$ylt + 0.55}]
set yb [expr {$yl - 0.55}]
set order {f1 f2 f2 f1 f1 f2 f2 f1}
for {set k 1} {$k <= 16} {incr k} {
    set d [lindex $order [expr {($k - 1) / 2}]]
    set xg [lindex $lgates $k]
    if {$d eq "f1"} { gate_to $xg 1 $yl $wl $ya } else { gate_to $xg 1 $yl $wl $yb }
}
pbar [lindex $lgates 1] [expr {[lindex $lgates 16] + 1}] $ya
# inp bar spans the B gates only (3..14)
pbar [lindex $lgates 3] [expr {[lindex $lgates 14] + 1}] $yb
set xa [expr {[lindex $lgates 8] + 0.5}]
set xb [expr {[lindex $lgates 4] + 0.5}]
pcon $xa $ya
pcon $xb $yb
# dummies: gate to source through a contact above
foreach k {0 17} s {0 17} {
    set xg [lindex $lgates $k]
    gate_to $xg 1 $yl $wl $ya
    set xc [expr {$xg + 0.5}]
    pcon $xc $ya
    hw m1 $ya [lindex $lstrips $s] [lindex $lstrips [expr {$s + 1}]] 0.29
}
# well ring (tail), sources up to its top edge in metal1
set lx1 [expr {$xl - 1.2}]
set lx2 [expr {[lindex $lstrips end] + $SD / 2.0 + 1.2}]
rect nwell [expr {$lx1 - 0.2}] 13.5 [expr {$lx2 + 0.2}] 21.0
ring n $lx1 13.7 $lx2 20.8
set ytail 20.55
for {set s 0} {$s <= 18} {incr s} {
    set xs [lindex $lstrips $s]
    if {$s % 2 == 1 || $s == 0 || $s == 18} {
        vw m1 $xs [expr {$yl + $wl / 2.0}] $ytail 0.29
    } else {
        set d [lindex $order [expr {$s / 2 - 1}]]
        stub $d $xs [expr {$yl + $wl / 2.0}] [ty A $d]
    }
}
stub out $xa $ya [ty B out]
stub inp $xb $yb [ty A inp]
stub tail [expr {$lx1 + 0.25}] $ytail [ty B tail]

# ---- pfet row: every source from pb, W = 2 a finger, L = 2
# Order keeps the fold sources either side of the tail source; the end
# fingers are dummies tied to vdda. One poly bar above carries pb.
set yp 27.3
set wp 2
set x 0.6
set prow {
    DL  1 vdda
    MB3 1 vcn
    MB2 2 pb
    MP1 2 c1
    MT  4 tail
    MP2 2 o1
    M7  8 out
    DR  1 vdda
}
set ypt [expr {$yp + $wp}]
set ypb [expr {$ypt + 0.55}]
set yvd 30.85
set pgates {}
foreach {name nf drn} $prow {
    lassign [mos p $x $yp $wp 2 $nf] strips gates
    set i 0
    foreach xs $strips {
        if {$i % 2 == 0 || $drn eq "vdda"} {
            vw m1 $xs [expr {$yp + 1}] $yvd 0.29
        } else {
            stub $drn $xs [expr {$yp + 1}] [ty B $drn]
        }
        incr i
    }
    foreach xg $gates { gate_to $xg 2 $yp $wp $ypb }
    if {$drn eq "vdda"} {
        pcon [expr {[lindex $gates 0] + 1}] $ypb
        hw m1 $ypb [lindex $strips 0] [lindex $strips 1] 0.29
    } else {
        lappend pgates {*}$gates
    }
    if {$name eq "MB2"} {
        # diode: the bar's contact joins the drain strip
        set xc [expr {[lindex $gates 0] + 1}]
        pcon $xc $ypb
        vw m1 [lindex $strips 1] [expr {$yp + 1}] $ypb 0.29
        hw m1 $ypb $xc [lindex $strips 1] 0.29
    }
    set x [expr {[lindex $strips end] + $SD / 2.0 + 0.8}]
}
pbar [lindex $pgates 0] [expr {[lindex $pgates end] + 2}] $ypb
set px2 [expr {$x - 0.8 + 1.2}]
rect nwell -1.0 26.0 [expr {$px2 + 0.2}] 31.5
ring n -0.8 26.2 $px2 31.3

# ---- channels and trunks: each shared net runs up the left side in metal3
set xmax [expr {max($xnend, $px2, $lx2)}]
set trunks {vcn -1.0 c1 -2.0 pb -3.0 o1 -4.0 out -5.0}
foreach {net xt} $trunks {
    v23 $xt [ty A $net]
    v23 $xt [ty B $net]
    vw m3 $xt [ty A $net] [ty B $net]
}
dict for {key y} $ty {
    lassign [split $key ,] ch net
    set x1 [expr {[dict exists $trunks $net] ? [dict get $trunks $net] : 0.0}]
    hw m2 $y $x1 $xmax
}

# ---- nulling resistor and Miller capacitor, right of the rows
set xr [expr {$xmax + 2.0}]
lassign [hpores $xr [expr {[ty A o1] + 1.08}] 1 9] yra yrb
set xrc [expr {$xr + 0.5}]
hw m2 [ty A o1] $xmax $xrc
v12 $xrc $yra
v12 $xrc $yrb
v23 $xrc $yrb
v34 $xrc $yrb
set xc [expr {$xr + 4.0}]
mim $xc 2.0 22 22
hw m4 $yrb $xrc [expr {$xc + 1.0}] 0.5
# out reaches the bottom plate through a metal3 tongue
hw m2 [ty A out] $xmax [expr {$xc - 1.2}]
v23 [expr {$xc - 1.2}] [ty A out]
rect m3 [expr {$xc - 1.45}] [expr {[ty A out] - 0.25}] $xc [expr {[ty A out] + 0.25}]

# ---- substrate ring (vssa) round the whole block
set bx2 [expr {$xc + 22 + 1.5}]
ring p -6.0 0.0 $bx2 33.0

# ---- ports
foreach net {inp vbn out} {
    set y [ty A $net]
    pin $net m2 0.2 [expr {$y - 0.1}] 0.8 [expr {$y + 0.1}]
}
pin vdda m1 3.0 30.95 4.0 31.15
pin vssa m1 3.0 0.15 4.0 0.35

file mkdir build/layout
gds write build/layout/buffer.gds
if {[info exists ::env(LAYOUT_DRC)]} { drc_report }
quit -noprompt
