# tac: time-to-amplitude converter (cells/tac.spice), flat, one cell
source [file join [file dirname [info script]] common.tcl]
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# hold capacitor C_H: two square MIM plates of this side (um)
set CH_SIDE 21

cellname create tac
load tac

# ---- channels: metal2 tracks, 0.7 um apart, bottom to top
set ty [dict create]
proc channel {ch y0 nets} {
    global ty
    set y $y0
    foreach net $nets {
        dict set ty $ch,$net $y
        set y [expr {$y + 0.7}]
    }
    return $y
}
proc ty {ch net} { global ty; dict get $ty $ch,$net }
proc has {ch net} { global ty; dict exists $ty $ch,$net }

# B: under the logic row (cell inputs); S: over it (cell outputs, switch
# gates); Q: switch terminals and cascode drains; U: cascode sources and
# the unit groups
set top [channel B 1.5 {trim0 trim1 trim2 trim3 trim4 arm start stop vdda
    armb tn0 tn1 tn2 tn3 tn4 q1 q2 rc rct qe qto qeb qx chgb hb gin gout gtie}]
set ys0 [expr {$top + 0.5}]
set top [channel S [expr {$ys0 + 4.0}] {tn0 tn1 tn2 tn3 tn4 tp0 tp1 tp2 tp3 tp4
    armb q1 q2 q2b qe q1c qto qeb qx chgb chg q1b hb gin gout gtie goutb ginb gtieb}]
set yw0 [expr {$top + 1.0}]

# ---- logic row: kit cells on one row, taps between groups
# Inputs drop to channel B and outputs rise to channel S in metal3, from
# their pins' access points below.
set pins {
    inv_1         {A in 0.485 1.195 Y out 0.885 2.0}
    nand2_1       {A in 1.1 1.2 B in 0.26 1.19 Y out 0.7 2.0}
    nor2_1        {A in 1.12 1.2 B in 0.26 1.2 Y out 0.26 2.05}
    dfrtp_1       {CLK in 0.2 1.5 D in 1.645 0.75 RESET_B m1 7.19 1.095 Q out 8.98 1.95}
    dlygate4sd3_1 {A in 0.43 1.33 X out 3.4 2.0}
}
set widths {inv_1 1.38 nand2_1 1.38 nor2_1 1.38 dfrtp_1 9.2 dlygate4sd3_1 3.68 tapvpwrvgnd_1 0.46}
set cells {
    tap  {}
    xia  {inv_1 A arm Y armb}
    tap  {}
    xf1  {dfrtp_1 CLK start D vdda RESET_B armb Q q1}
    tap  {}
    xf2  {dfrtp_1 CLK stop D q1 RESET_B armb Q q2}
    tap  {}
    xid  {inv_1 A q2 Y q2b}
    xie  {inv_1 A rc Y qe}
    xiq  {inv_1 A q1 Y q1c}
    xit  {inv_1 A rct Y qto}
    xieb {nor2_1 A qe B qto Y qeb}
    xiex {inv_1 A qeb Y qx}
    tap  {}
    xnc  {nand2_1 A q1 B qeb Y chgb}
    xic  {inv_1 A chgb Y chg}
    xi1  {inv_1 A q1 Y q1b}
    xnh  {nand2_1 A q1 B qx Y hb}
    xdi  {dlygate4sd3_1 A hb X gin}
    xdo  {dlygate4sd3_1 A gin X gout}
    tap  {}
    xnt  {nor2_1 A gout B hb Y gtie}
    xigo {inv_1 A gout Y goutb}
    xigi {inv_1 A gin Y ginb}
    xigt {inv_1 A gtie Y gtieb}
    xti0 {inv_1 A trim0 Y tn0}
    xtp0 {inv_1 A tn0 Y tp0}
    tap  {}
    xti1 {inv_1 A trim1 Y tn1}
    xtp1 {inv_1 A tn1 Y tp1}
    xti2 {inv_1 A trim2 Y tn2}
    xtp2 {inv_1 A tn2 Y tp2}
    xti3 {inv_1 A trim3 Y tn3}
    xtp3 {inv_1 A tn3 Y tp3}
    xti4 {inv_1 A trim4 Y tn4}
    xtp4 {inv_1 A tn4 Y tp4}
    tap  {}
}
set x 4.0
set ntap 0
foreach {name spec} $cells {
    if {$name eq "tap"} {
        set type tapvpwrvgnd_1
        set name tap[incr ntap]
    } else {
        set type [lindex $spec 0]
    }
    box ${x}um ${ys0}um ${x}um ${ys0}um
    getcell sky130_fd_sc_hd__$type child 0 0
    identify $name
    if {$name ne "tap$ntap"} {
        foreach {pin dir px py} [dict get $pins $type] {
            set net [dict get [lrange $spec 1 end] $pin]
            set xp [expr {$x + $px}]
            set yp [expr {$ys0 + $py}]
            if {$dir ne "m1"} {
                dot mcon $xp $yp 0.17
                dot m1 $xp $yp 0.29
            }
            if {$dir eq "out"} {
                stub $net $xp $yp [ty S $net]
            } else {
                stub $net $xp $yp [ty B $net] m3 [expr {$dir ne "m1"}]
            }
        }
    }
    set x [expr {$x + [dict get $widths $type]}]
}
set xsend $x
# rails out to the left: VGND to the substrate ring, VPWR to the vdda trunk
hw m1 $ys0 -3.6 4.0 0.48
hw m1 [expr {$ys0 + 2.72}] -1.5 4.0 0.48

# ---- switch row: nfets on the substrate, lvt pfets in wells on q, a, m,
# and plain pfets in a vdda well. Gates drop to channel S in metal1 from
# a contact right of the device; source and drain rise to channel Q in
# metal3, or join the row's tap strip when they are its net.
set yq0 [expr {$yw0 + 9.0}]
set top [channel Q $yq0 {vdda q t0 t1 t2 t3 t4 a m vb vtac vref rc rct vbpc}]
set yc0 [expr {$top + 1.5}]

proc device {type x y w l nf src drn gnet gbar sd rail yrail} {
    set yb [expr {$gbar eq "below" ? $y - 0.55 : $y + $w + 0.55}]
    lassign [gated_mos $type $x $y $w $l $nf $sd $yb] strips xpc
    set i 0
    foreach xs $strips {
        set net [expr {$i % 2 ? $drn : $src}]
        if {$net eq $rail} {
            vw m1 $xs [expr {$y + $w / 2.0}] $yrail 0.29
        } else {
            stub $net $xs [expr {$y + $w / 2.0}] [ty Q $net]
        }
        incr i
    }
    stub $gnet $xpc $yb [ty S $gnet] m1
    return [expr {$xpc + 1.0}]
}

# nfets, sources on vssa joined by a ptap strip above them
set yn [expr {$yw0 + 1.0}]
set ynt [expr {$yn + 5.0}]
set x 4.0
foreach {name w l drn gnet src} {
    XMT0 2 0.15 t0 tp0 q
    XMD0 1 0.15 t0 tn0 vssa
    XMT1 2 0.15 t1 tp1 q
    XMD1 1 0.15 t1 tn1 vssa
    XMT2 2 0.15 t2 tp2 q
    XMD2 1 0.15 t2 tn2 vssa
    XMT3 2 0.15 t3 tp3 q
    XMD3 1 0.15 t3 tn3 vssa
    XMT4 2 0.15 t4 tp4 q
    XMD4 1 0.15 t4 tn4 vssa
    XMSC 4 0.15 q chg a
    XMSD 4 0.15 q chgb vb
    XMSO 4 0.15 a gout m
    XMSI 1 0.15 m gin vtac
    XMTI 0.5 0.15 m gtie vb
    XMRS 2 0.15 m q1b vref
} {
    set x [device n $x $yn $w $l 1 $src $drn $gnet below 0.6 vssa [expr {$ynt + 0.25}]]
}
tap p -4.0 $ynt [expr {$x + 0.5}] [expr {$ynt + 0.5}]

# pfet wells: each well's ntap strip is its body, on the net named
set x [expr {$x + 2.5}]
foreach {well devices} {
    q {
        XMT0p 2 0.35 t0 tn0 q
        XMT1p 2 0.35 t1 tn1 q
        XMT2p 2 0.35 t2 tn2 q
        XMT3p 2 0.35 t3 tn3 q
        XMT4p 2 0.35 t4 tn4 q
        XMSCp 4 0.35 q chgb a
        XMSDp 4 0.35 q chg vb
    }
    a {
        XMSOp 4 0.35 a goutb m
    }
    m {
        XMSIp 4 0.35 m ginb vtac
    }
    vdda {
        XMTIp 0.5 0.15 m gtieb vb
        XMRD 0.42 0.15 rc q2 vdda
        XMRT 0.42 0.15 rct q1 vdda
    }
} {
    set xw $x
    set x [expr {$x + 1.0}]
    foreach {name w l drn gnet src} $devices {
        set type [expr {$well eq "vdda" ? "p" : "plvt"}]
        set x [device $type $x $yn $w $l 1 $src $drn $gnet below 0.6 $well [expr {$ynt + 0.25}]]
    }
    rect nwell [expr {$xw - 0.4}] [expr {$yn - 1.6}] [expr {$x + 0.2}] [expr {$ynt + 0.9}]
    tap n [expr {$xw - 0.2}] $ynt $x [expr {$ynt + 0.5}]
    stub $well [expr {$xw + 0.1}] [expr {$ynt + 0.25}] [ty Q $well]
    set x [expr {$x + 2.0}]
}
set xwend $x

# ---- cascodes in a vdda well: gates on one vbpc bar below, drains down
# to channel Q and sources up to channel U, both in metal1, so the well's
# taps stand at its two ends. Fingers of one device share a width.
set top [channel U [expr {$yc0 + 14.5}] {vdda sk s0 s1 s2 s3 s4 vbp}]
set ya0 [expr {$top + 3.0}]
set xc0 9.0
set x [expr {$xc0 + 1.5}]
set gl {}
foreach {name w nf drn src} {
    XMCk 12.5 2 q sk
    XMC4 8 2 t4 s4
    XMC3 8 1 t3 s3
    XMC2 4 1 t2 s2
    XMC1 2 1 t1 s1
    XMC0 1 1 t0 s0
} {
    lassign [mos p $x $yc0 $w 1 $nf] strips gates
    foreach xg $gates { gate_to $xg 1 $yc0 $w [expr {$yc0 - 0.55}] }
    lappend gl {*}$gates
    set i 0
    foreach xs $strips {
        if {$i % 2} {
            stub $drn $xs [expr {$yc0 + $w / 2.0}] [ty Q $drn] m1
        } else {
            stub $src $xs [expr {$yc0 + $w / 2.0}] [ty U $src] m1
        }
        incr i
    }
    set x [expr {[lindex $strips end] + 0.23 + 0.9}]
}
set xpc [expr {$x - 0.4}]
pbar [lindex $gl 0] [expr {$xpc + 0.185}] [expr {$yc0 - 0.55}]
pcon $xpc [expr {$yc0 - 0.55}]
stub vbpc $xpc [expr {$yc0 - 0.55}] [ty Q vbpc] m1
set xc1 [expr {$x + 0.6}]
rect nwell [expr {$xc0 - 0.2}] [expr {$yc0 - 1.2}] [expr {$xc1 + 0.7}] [expr {$yc0 + 13.2}]
tap n $xc0 [expr {$yc0 - 1.0}] [expr {$xc0 + 0.5}] [expr {$yc0 + 13.0}]
tap n $xc1 [expr {$yc0 - 1.0}] [expr {$xc1 + 0.5}] [expr {$yc0 + 13.0}]
stub vdda [expr {$xc0 + 0.25}] [expr {$yc0 + 12.5}] [ty U vdda]
stub vdda [expr {$xc1 + 0.25}] [expr {$yc0 + 12.5}] [ty U vdda]

# ---- unit array: 4 columns x 16 rows of w=1 l=18 pfets, two columns to
# a diffusion sharing the source. Rows 0 and 15 are dummies (gate, drain
# and source on vdda); the 14 rows between hold the 56 units in a
# point-symmetric placement. Each column's gates are one poly spine on vbp.
set groups {sk s0 s1 s2 s3 s4}
set sites {}
for {set c 0} {$c < 4} {incr c} {
    for {set r 0} {$r < 14} {incr r} {
        if {$c * 14 + $r < (3 - $c) * 14 + (13 - $r)} {
            set d [expr {pow(($c - 1.5) * 19.0, 2) + pow(($r - 6.5) * 2.2, 2)}]
            lappend sites [list $d $c $r]
        }
    }
}
set sites [lsort -real -index 0 $sites]
# the nearest pair holds the lone LSB unit and one k0 unit; then each
# pair goes to the group furthest behind its share
set grid [dict create]
lassign [lindex $sites 0] d c r
dict set grid $c,$r s0
dict set grid [expr {3 - $c}],[expr {13 - $r}] sk
set need {sk 12 s1 1 s2 2 s3 4 s4 8}
set got {sk 0 s1 0 s2 0 s3 0 s4 0}
set i 0
foreach site [lrange $sites 1 end] {
    incr i
    set best ""
    set bd -1e9
    foreach {gname n} $need {
        set deficit [expr {$n * $i / 27.0 - [dict get $got $gname]}]
        if {$deficit > $bd} { set bd $deficit; set best $gname }
    }
    dict incr got $best
    lassign $site d c r
    dict set grid $c,$r $best
    dict set grid [expr {3 - $c}],[expr {13 - $r}] $best
}

set xa 9.0
set plen [expr {3 * 0.46 + 36}]
set px [list $xa [expr {$xa + $plen + 5.8}]]
set bus [dict create]
foreach g $groups k {0 1 2 3 4 5} {
    dict set bus L,$g [expr {$xa - 0.9 - $k * 0.8}]
    dict set bus M,$g [expr {$xa + $plen + 0.9 + $k * 0.8}]
    dict set bus R,$g [expr {[lindex $px 1] + $plen + 0.9 + $k * 0.8}]
}
set pitch 2.2
set busy [dict create]
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$ya0 + $row * $pitch}]
    foreach p {0 1} {
        lassign [mos p [lindex $px $p] $y 1 18 2] strips gates
        lassign $strips xd0 xs xd1
        if {$row == 0 || $row == 15} {
            set yt [expr {$row == 0 ? $y - 0.6 : $y + 1.6}]
            foreach xg $gates {
                gate_to $xg 18 $y 1 $yt
                pcon [expr {$xg + 9}] $yt
            }
            vw m1 $xd0 [expr {$y + 0.5}] $yt 0.29
            vw m1 $xd1 [expr {$y + 0.5}] $yt 0.29
            hw m1 $yt $xd0 $xd1 0.29
            continue
        }
        foreach xd [list $xd0 $xd1] c [list [expr {2 * $p}] [expr {2 * $p + 1}]] {
            set g [dict get $grid $c,[expr {$row - 1}]]
            set side [lindex {L M M R} $c]
            set xb [dict get $bus $side,$g]
            set yj [expr {$c < 2 ? $y + 0.8 : $y + 0.2}]
            hw m1 $yj $xd $xb 0.23
            v13 $xb $yj
            dict lappend busy $side,$g $yj
        }
    }
}
# gate spines (rows 1 to 14) with their contacts below row 1
set yr1 [expr {$ya0 + $pitch}]
set yr14 [expr {$ya0 + 14 * $pitch}]
foreach p {0 1} {
    foreach xg [list [expr {[lindex $px $p] + 0.46}] [expr {[lindex $px $p] + 18.92}]] {
        set xm [expr {$xg + 1.0}]
        rect poly [expr {$xm - 0.5}] [expr {$yr1 - 0.6}] [expr {$xm + 0.5}] [expr {$yr14 + 1}]
        pcon $xm [expr {$yr1 - 0.6}]
        stub vbp $xm [expr {$yr1 - 0.6}] [ty U vbp]
    }
}
# buses down to channel U
dict for {key ys} $busy {
    lassign [split $key ,] side g
    set xb [dict get $bus $key]
    vw m3 $xb [ty U $g] [tcl::mathfunc::max {*}$ys] 0.4
    v23 $xb [ty U $g]
    dict lappend TRACKX [g [ty U $g]] $xb
}
# well taps across the middle of the array (latch-up: no pdiff over 15 um
# from a tap), clear of the spines
set yg [expr {$ya0 + 7 * $pitch + 1.6}]
foreach p {0 1} {
    set x0 [lindex $px $p]
    tap n [expr {$x0 + 2.2}] [expr {$yg - 0.25}] [expr {$x0 + 19.1}] [expr {$yg + 0.25}]
    tap n [expr {$x0 + 20.8}] [expr {$yg - 0.25}] [expr {$x0 + 36.5}] [expr {$yg + 0.25}]
}
# sources up to the ring; ring and well
set yrt [expr {$ya0 + 15 * $pitch + 3.1}]
foreach p {0 1} {
    set xs [expr {[lindex $px $p] + 18.69}]
    vw m1 $xs [expr {$ya0 - 0.6}] [expr {$yrt + 0.25}] 0.29
}
set ax1 [expr {$xa - 6.0}]
set ax2 [expr {[lindex $px 1] + $plen + 6.0}]
rect nwell [expr {$ax1 - 0.2}] [expr {$ya0 - 2.4}] [expr {$ax2 + 0.2}] [expr {$yrt + 0.7}]
ring n $ax1 [expr {$ya0 - 2.2}] $ax2 [expr {$yrt + 0.5}]
hw m1 [expr {$ya0 - 1.95}] -1.5 [expr {$ax1 + 0.3}] 0.29

# ---- channels: each track spans its own stubs and trunks only
set xmax [expr {max($xsend, $xwend, $ax2, $x) + 1.0}]
set lefts {vdda -1.5}
set rights {}
set k 0
foreach net {armb tn0 tn1 tn2 tn3 tn4 q1 q2 rc rct qe qto qeb qx chgb hb gin gout gtie} {
    dict set rights $net [expr {$xmax + 0.5 + $k * 0.8}]
    incr k
}
set xtr [expr {$xmax + 0.5 + $k * 0.8}]
set ports {trim0 trim1 trim2 trim3 trim4 arm start stop vb vtac vref vbpc vbp}
set xleft [dict create]
dict for {key y} $ty {
    lassign [split $key ,] ch net
    set xs [expr {[dict exists $TRACKX [g $y]] ? [dict get $TRACKX [g $y]] : {}}]
    foreach side {lefts rights} {
        if {[dict exists [set $side] $net]} { lappend xs [dict get [set $side] $net] }
    }
    # these leave their tracks on the right, to the resistors and C_H
    if {$net in {q2b q1c vtac}} { lappend xs $xmax }
    if {$net in $ports} { lappend xs 0.0 }
    set x1 [tcl::mathfunc::min {*}$xs]
    dict set xleft $net $x1
    hw m2 $y $x1 [tcl::mathfunc::max {*}$xs] 0.4
    foreach side {lefts rights} {
        if {[dict exists [set $side] $net]} { v23 [dict get [set $side] $net] $y }
    }
}
# trunks
foreach {net xt} [concat $lefts $rights] {
    set ys {}
    foreach ch {B S Q U} { if {[has $ch $net]} { lappend ys [ty $ch $net] } }
    if {$net eq "vdda"} { lappend ys [expr {$ys0 + 2.72}] [expr {$ya0 - 1.95}] }
    vw m3 $xt [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
v13 -1.5 [expr {$ys0 + 2.72}]
v13 -1.5 [expr {$ya0 - 1.95}]

# ---- RC delays and the hold capacitor, right of the trunks
# t_ped: q2b -> RD (one l=50 body) -> rc; time-out: q1c -> RT (two l=50
# bodies in series, joined at the top) -> rct. Each lower contact of q2b
# and q1c sits on its own track.
set xr [expr {$xtr + 1.5}]
set xr2 [expr {$xr + 2.0}]
set xr3 [expr {$xr + 4.0}]
hw m2 [ty S q2b] $xmax [expr {$xr + 0.175}]
hw m2 [ty S q1c] $xmax [expr {$xr2 + 0.175}]
lassign [hpores $xr [expr {[ty S q2b] + 1.08}] 0.35 50] rda rdb
lassign [hpores $xr2 [expr {[ty S q1c] + 1.08}] 0.35 50] rta rtb
lassign [hpores $xr3 [expr {[ty S q1c] + 1.08}] 0.35 50] rtc rtd
v12 [expr {$xr + 0.175}] $rda
v12 [expr {$xr2 + 0.175}] $rta
hw m1 $rtb [expr {$xr2 + 0.175}] [expr {$xr3 + 0.175}] 0.29

# MIM column: CT, C_H (two plates), CD, bottom plates on vssa
set xm [expr {$xr3 + 4.0}]
set ych 26.0
set ych2 [expr {$ych + $CH_SIDE + 1.5}]
set ycd [expr {$ych2 + $CH_SIDE + 1.5}]
mim $xm 2.0 22.4 22.4
mim $xm $ych $CH_SIDE $CH_SIDE
mim $xm $ych2 $CH_SIDE $CH_SIDE
mim $xm $ycd 10 10
set xmr [expr {$xm + 22.4 + 0.14}]
rect m3 [expr {$xm - 0.14}] [expr {$ycd - 0.14}] $xmr [expr {$ycd + 10.14}]
rect m3 [expr {$xm + $CH_SIDE}] 1.86 [expr {$xmr + 1.0}] [expr {$ycd + 10.14}]

# rc: RD's upper contact, CD's top plate, the rc trunk
set xp [expr {$xr + 0.175}]
set xt [dict get $rights rc]
v12 $xp $rdb
v23 $xp $rdb
v34 $xp $rdb
hw m2 $rdb $xt $xp
v23 $xt $rdb
vw m3 $xt $rdb [ty Q rc]
hw m4 $rdb $xp [expr {$xm + 1.0}] 0.5
vw m4 [expr {$xm + 1.0}] $rdb [expr {$ycd + 5.0}] 0.5

# rct: RT's lower contact (second body), up in metal3 to the trunk, and
# round the C_H plates in metal4 to CT's top plate
set xp [expr {$xr3 + 0.175}]
set xt [dict get $rights rct]
set yx [expr {$rtd + 1.5}]
v13 $xp $rtc
vw m3 $xp $rtc $yx
v23 $xp $yx
hw m2 $yx $xt $xp
v23 $xt $yx
vw m3 $xt $yx [ty Q rct]
v34 $xp $rtc
hw m4 $rtc $xp [expr {$xm - 1.0}] 0.5
vw m4 [expr {$xm - 1.0}] $rtc 13.0 0.5
hw m4 13.0 [expr {$xm - 1.0}] [expr {$xm + 1.0}] 0.5

# vtac: from its track through a via stack clear of the plates, then
# both C_H top plates in metal4
set xv [expr {$xm - 2.0}]
hw m2 [ty Q vtac] $xmax $xv
v23 $xv [ty Q vtac]
v34 $xv [ty Q vtac]
hw m4 [ty Q vtac] $xv [expr {$xm + 1.0}] 0.5
vw m4 [expr {$xm + 1.0}] [ty Q vtac] [expr {$ych + 1.0}] 0.5
set xbx [expr {$xm + 22.4 + 3.0}]

# ---- substrate ring (vssa) round the whole block
set yt [expr {max($yrt + 2.0, $ycd + 13.0, $yx + 2.0)}]
ring p -4.0 0.0 $xbx $yt
for {set y 3.0} {$y < $ycd + 10.0} {set y [expr {$y + 5.0}]} {
    v13 [expr {$xbx - 0.25}] $y
    hw m3 $y [expr {$xmr + 0.5}] [expr {$xbx - 0.25}] 0.4
}

# ---- ports
foreach {ch net} {B trim0 B trim1 B trim2 B trim3 B trim4 B arm B start B stop
                  Q vb Q vtac Q vref Q vbpc U vbp} {
    set y [ty $ch $net]
    pin $net m2 0.2 [expr {$y - 0.1}] 0.8 [expr {$y + 0.1}]
}
pin vdda m1 [expr {$ax1 + 2.0}] [expr {$yrt + 0.1}] [expr {$ax1 + 3.0}] [expr {$yrt + 0.4}]
pin vssa m1 1.0 0.15 2.0 0.35

file mkdir build/layout
gds write build/layout/tac.gds
if {[info exists ::env(LAYOUT_DRC)]} { drc_report }
quit -noprompt
