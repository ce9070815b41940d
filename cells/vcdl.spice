* vcdl: voltage-controlled delay line, 100 MHz clock in, delayed clock out.
*
* ports: in     clock in (0/vdda, from a kit inverter)
*        out    delayed clock, same polarity as in; drives the combiner's
*               input gates
*        vctrl  control voltage, 0.15-0.8 V (line A: vb; line B: vref)
*        vref   reference of the V-to-I (0.2 V)
*        vbn    bias: an nfet w=2 l=2 at vbn sinks 10 uA
*        vdda vssa
*
* 30 stages, each a current-starved inverter (both edges starved) followed
* by a restoring inverter. Only the restorer looks at the starved node's
* slow ramp; the next stage's starved switches see the restorer's sharp
* edge, so no starved stage conducts crowbar current. A stage's delay is
* C*Vm/Is for a rising starved node and C*(VDD - Vm)/Is for a falling one,
* Vm the restorer's threshold.
* Each stage is non-inverting, so two plain inverters swap the edges'
* polarity after stage 8 and after stage 23: every clock edge, rising or
* falling, crosses 15 falling and 15 rising starved nodes. Both edges are
* then delayed by 15*C*VDD/Is plus the restorers: Vm, and any mismatch
* between the pfet and nfet starving currents, cancel over the line, and
* the pulse width inside the line drifts by at most 8 stages' rise/fall
* difference (small: the restorer's Vm sits near VDD/2).
*
* V-to-I: an lvt pfet pair, M1 at vctrl and M2 at vref, each
* fed by I0/2 = 5 uA from vdda, their sources joined by R (high_po):
*   I2 = I0/2 + (vctrl - vref)/R_eff,  R_eff = R + 1/gm1 + 1/gm2.
* M2's drain is folded: a fixed, bias-referenced sink Ik = 10 uA takes I2
* and, through an nfet cascode, the rest from a pfet diode:
*   Ic = (Ik - I0/2) - (vctrl - vref)/R_eff,  5 uA at vctrl = vref.
* A second high_po, R3 from that diode to vssa, adds Ir = (VDD - Vsg)/R3
* (about 2.5 uA at tt) to the diode's current, so the stages draw
*   Is = k*(Ik - I0/2 + Ir - (vctrl - vref)/R_eff),  k = 0.57.
* The fixed part bounds the curvature D(0.7)/D(vref) (R5). Ir grows with
* VDD and with a low R corner, as the swing and the slope do, so the
* curvature and D(0.7) - D(vref) hold over corners instead of following
* C*VDD/R alone (then D(0.7)/D(vref) went 1.28 to 1.48 and the slowest
* corner's ramps killed the clock pulse). Delay rises with vctrl.
* Static current: 10 (pfet bias leg) + 2 x 5 (pair sources) + 5 (cascode
* bias) + 7.5 (Ic + Ir) + 4.3 (nfet-side copy) = about 37 uA; the stages
* add their nodes' C*VDD*f and the restorers' crowbar current during each
* ramp.
* Devices: 16 in the bias and V-to-I, 6 a stage (180), 4 in the swaps:
* 200. Stages are separate instances, so each draws its own mismatch.

.subckt vcdl_stage in out vp vn vdda vssa
* switches at minimum size: they only steer Is, and their gates load the
* previous restorer, not a starved node.
XMP s in sp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN s in sn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* starvers, copies of the line's starving diodes (same L): Is on each edge.
XMPS sp vp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.18 ps=6.18
XMNS sn vn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* restorer: the only gate that sees the slow ramp of s; its input (with
* the switches' drains and the wire, a few fF) is the stage's timing C.
* L = 0.5 keeps its crowbar current during that ramp small (at L = 0.15 it
* took 700 uW a line at ff_hot); a larger C would need more Is for the
* same delay. The lvt pfet, w=0.55 against the nfet's 0.42, puts its
* threshold within 3 % of VDD/2 at every corner (0.91/0.81/1.02 V at
* tt/ss_cold/ff_hot; a regular pfet leaves it near 0.4*VDD), so a falling
* and a rising node take nearly the same time and the pulse width drifts
* little between the polarity swaps.
XMRP out s vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMRN out s vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_s s vssa 0.5f $ estimated wire load
Cw_out out vssa 0.5f $ estimated wire load
.ends vcdl_stage

.subckt vcdl in out vctrl vref vbn vdda vssa
* --- bias from vbn -----------------------------------------------------------
* one nfet unit (w=2 l=2): 10 uA out of a pfet diode w=4 l=2, so each
* w=2 l=2 pfet copy below carries 5 uA. (A half unit, w=1, sinks about
* 20 % less than half, from its narrow width: the unit itself is kept.)
XMB1 pb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate: 5 uA into a weak nfet diode (W/L = 1/8): the fold node f
* sits near 0.4 V, where the sink and M2 both stay saturated.
XMB3 vcn pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_pb pb vssa 3f $ estimated wire load
Cw_vcn vcn vssa 2f $ estimated wire load

* --- V-to-I: degenerated lvt pair ----------------------------------------------
* the pair's sources, I0/2 = 5 uA each.
XMS1 s1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 s2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R between the sources: high_po w=0.35, about 0.9 kOhm/um (165 kOhm),
* several times the pair's 1/gm, so the slope follows R. Sets the
* curvature D(0.7)/D(vref) at 1.37-1.42 with R3 below.
XRD s1 s2 vdda sky130_fd_pr__res_high_po w=0.35 l=180
* lvt pair, W/L = 10, wells at the sources: near weak inversion at 3-7 uA.
XM1 vssa vctrl s1 s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 f vref s2 s2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* fold: Ik = 10 uA (one nfet unit), then an nfet cascode up to the pfet
* diode vp, which carries Ic = Ik - I2 = 5 uA at vctrl = vref.
XMK f vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC vp vcn f vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_s1 s1 vssa 3f $ estimated wire load
Cw_s2 s2 vssa 3f $ estimated wire load
Cw_f f vssa 2f $ estimated wire load

* --- starving bias lines ------------------------------------------------------
* pfet diode at Ic + Ir, 1.75x the stage starver: each stage sources
* Is = 0.57 (Ic + Ir), about 4.3 uA at vref: D(vref) near 28 ns at tt.
XMDP vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=4.9 l=0.5 ad=1.42 as=1.42 pd=10.38 ps=10.38
* R3: Ir = vp/R3 = (VDD - Vsg)/R3, about 2.5 uA at tt, also through the
* diode. Ir rises with VDD, with a low R corner and at low thresholds, so
* the fixed part of the starving current, Ik - I0/2 + Ir, follows the
* (VDD-scaled) swing and the pair's 1/R: the curvature x = dI/I and the
* delay's VDD factor hold over corners (D(0.7)/D(vref) 1.42/1.37/1.37 at
* tt/ss_cold/ff_hot; without R3 it went 1.28 to 1.48, and D(0.7) - D(vref)
* 8.5 to 16.5 ns). Same high_po as R, so both track. Ir also carries the
* diode's threshold (lower Vsg, more Ir): a second-order term, one device
* whose mismatch moves D(vref) by about 0.1 %.
XR3 vp vssa vssa sky130_fd_pr__res_high_po w=0.35 l=420
* nfet side: a pfet copy of Is into an nfet diode like the stage's starver.
XMCP vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.18 ps=6.18
XMDN vn vn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decoupling of vp, 0.45 pF (15 x 15 um MIM): holds it against the
* stages' kick-back; settles in about 10 ns with the diode. vn is held by
* the 30 nfet starvers' own gate capacitance to vssa (about 0.1 pF) and
* its diode: its starvers' drains swing little (the switches sit between
* them and the node), so it needs no MIM of its own.
XCP vdda vp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Cw_vn vn vssa 20f $ estimated wire load
Cw_vp vp vssa 20f $ estimated wire load

* --- the line: 30 stages, polarity swapped after stages 8 and 23 ------------
xs1 in n1 vp vn vdda vssa vcdl_stage
xs2 n1 n2 vp vn vdda vssa vcdl_stage
xs3 n2 n3 vp vn vdda vssa vcdl_stage
xs4 n3 n4 vp vn vdda vssa vcdl_stage
xs5 n4 n5 vp vn vdda vssa vcdl_stage
xs6 n5 n6 vp vn vdda vssa vcdl_stage
xs7 n6 n7 vp vn vdda vssa vcdl_stage
xs8 n7 n8 vp vn vdda vssa vcdl_stage
* polarity swap: the edges that fell in stages 1-8 rise from here
XMW8N w8 n8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMW8P w8 n8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cw_w8 w8 vssa 0.5f $ estimated wire load
xs9 w8 n9 vp vn vdda vssa vcdl_stage
xs10 n9 n10 vp vn vdda vssa vcdl_stage
xs11 n10 n11 vp vn vdda vssa vcdl_stage
xs12 n11 n12 vp vn vdda vssa vcdl_stage
xs13 n12 n13 vp vn vdda vssa vcdl_stage
xs14 n13 n14 vp vn vdda vssa vcdl_stage
xs15 n14 n15 vp vn vdda vssa vcdl_stage
xs16 n15 n16 vp vn vdda vssa vcdl_stage
xs17 n16 n17 vp vn vdda vssa vcdl_stage
xs18 n17 n18 vp vn vdda vssa vcdl_stage
xs19 n18 n19 vp vn vdda vssa vcdl_stage
xs20 n19 n20 vp vn vdda vssa vcdl_stage
xs21 n20 n21 vp vn vdda vssa vcdl_stage
xs22 n21 n22 vp vn vdda vssa vcdl_stage
xs23 n22 n23 vp vn vdda vssa vcdl_stage
* polarity swap back: every clock edge has now crossed 15 falling and 15 rising starved nodes
XMW23N w23 n23 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMW23P w23 n23 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cw_w23 w23 vssa 0.5f $ estimated wire load
xs24 w23 n24 vp vn vdda vssa vcdl_stage
xs25 n24 n25 vp vn vdda vssa vcdl_stage
xs26 n25 n26 vp vn vdda vssa vcdl_stage
xs27 n26 n27 vp vn vdda vssa vcdl_stage
xs28 n27 n28 vp vn vdda vssa vcdl_stage
xs29 n28 n29 vp vn vdda vssa vcdl_stage
xs30 n29 out vp vn vdda vssa vcdl_stage
.ends vcdl
