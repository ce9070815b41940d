* vcdl: voltage-controlled delay line, 100 MHz clock in, delayed clock out.
*
* ports: in     clock in (0/vdda, from a kit inverter)
*        out    delayed clock, same polarity, kit-inverter edges
*        vctrl  control voltage, 0.15-0.8 V (line A: vb; line B: vref)
*        vref   reference of the V-to-I (0.2 V)
*        vbn    bias: an nfet w=2 l=2 at vbn sinks 10 uA
*        vdda vssa
*
* 76 current-starved inverters, both edges starved, then two kit inverters
* that restore sharp edges. Each node ramps at Is/C; the next stage's
* switches both conduct over part of that ramp (more so at low thresholds
* and high VDD), which adds a threshold-dependent part to the delay.
* Delay rises with vctrl.
*
* V-to-I: an lvt pfet pair, M1 at vctrl and M2 at vref, each fed by its
* own I0/2 = 5 uA source from vdda, their sources joined by R (high_po):
*   I2 = I0/2 + (vctrl - vref)/R_eff,  R_eff = R + 1/gm1 + 1/gm2.
* M2's drain is folded: a fixed, bias-referenced sink Ik = 10 uA takes I2
* and, through an nfet cascode, the rest from a pfet diode:
*   Ic = (Ik - I0/2) - (vctrl - vref)/R_eff,  5 uA at vctrl = vref.
* The fixed part Ik - I0/2 bounds the curvature D(0.7)/D(vref); the
* current's slope is set by R, not by the thresholds (the stages' own
* threshold dependence, above, remains). The fold keeps both lvt drains low (M1's at vssa, M2's
* near 0.3 V), so the pair stays saturated for vctrl down to 0.15 V at
* every corner, and the wells at the sources (no body effect) leave the
* sources their headroom at vctrl = 0.8 V and vdda = 1.62 V.
* Each stage draws Is = 0.71 Ic (3.4 uA at vref) on both edges.
* Static current: 10 (pfet bias leg) + 2 x 5 (pair sources) + 5 (cascode
* bias) + 5 (Ic) + 3.4 (nfet-side copy) = 33.4 uA; the stages
* add about N*C*VDD*f*1.5. Stages are separate instances, so each draws its
* own mismatch.

.subckt vcdl_stage in out vp vn vdda vssa
* switches at minimum size: they only steer Is, and their gates are the
* next stage's load (about 1 fF of the ~2 fF a node).
XMP out in sp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN out in sn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* starvers, copies of the line's starving diodes (same L): Is on each edge.
XMPS sp vp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS sn vn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_out out vssa 0.5f $ estimated wire load
.ends vcdl_stage

.subckt vcdl in out vctrl vref vbn vdda vssa
* --- bias from vbn -----------------------------------------------------------
* one nfet unit (w=2 l=2): 10 uA out of a pfet diode of two w=2 l=2
* devices, so each w=2 l=2 pfet copy below carries 5 uA; same-width
* devices in both mirrors keep every ratio exact over corners.
XMB1 pb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2a pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2b pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* R between the sources: high_po w=0.35, about 1 kOhm/um, several times
* the pair's 1/gm, so the gain follows R.
XRD s1 s2 vdda sky130_fd_pr__res_high_po w=0.35 l=265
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
* pfet diode at Ic, 1.4x the stage starver: each stage sources Is = 0.71 Ic.
XMDP vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.18 ps=6.18
* nfet side: a pfet copy of Is into an nfet diode like the stage's starver.
XMCP vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN vn vn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decoupling of vp and vn, 0.45 pF each (15 x 15 um MIM): holds them
* against the stages' kick-back; settles in about 10 ns with the diodes.
XCP vdda vp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCN vn vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Cw_vn vn vssa 20f $ estimated wire load
Cw_vp vp vssa 20f $ estimated wire load

* --- the line ---------------------------------------------------------------
xs1 in n1 vp vn vdda vssa vcdl_stage
xs2 n1 n2 vp vn vdda vssa vcdl_stage
xs3 n2 n3 vp vn vdda vssa vcdl_stage
xs4 n3 n4 vp vn vdda vssa vcdl_stage
xs5 n4 n5 vp vn vdda vssa vcdl_stage
xs6 n5 n6 vp vn vdda vssa vcdl_stage
xs7 n6 n7 vp vn vdda vssa vcdl_stage
xs8 n7 n8 vp vn vdda vssa vcdl_stage
xs9 n8 n9 vp vn vdda vssa vcdl_stage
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
xs24 n23 n24 vp vn vdda vssa vcdl_stage
xs25 n24 n25 vp vn vdda vssa vcdl_stage
xs26 n25 n26 vp vn vdda vssa vcdl_stage
xs27 n26 n27 vp vn vdda vssa vcdl_stage
xs28 n27 n28 vp vn vdda vssa vcdl_stage
xs29 n28 n29 vp vn vdda vssa vcdl_stage
xs30 n29 n30 vp vn vdda vssa vcdl_stage
xs31 n30 n31 vp vn vdda vssa vcdl_stage
xs32 n31 n32 vp vn vdda vssa vcdl_stage
xs33 n32 n33 vp vn vdda vssa vcdl_stage
xs34 n33 n34 vp vn vdda vssa vcdl_stage
xs35 n34 n35 vp vn vdda vssa vcdl_stage
xs36 n35 n36 vp vn vdda vssa vcdl_stage
xs37 n36 n37 vp vn vdda vssa vcdl_stage
xs38 n37 n38 vp vn vdda vssa vcdl_stage
xs39 n38 n39 vp vn vdda vssa vcdl_stage
xs40 n39 n40 vp vn vdda vssa vcdl_stage
xs41 n40 n41 vp vn vdda vssa vcdl_stage
xs42 n41 n42 vp vn vdda vssa vcdl_stage
xs43 n42 n43 vp vn vdda vssa vcdl_stage
xs44 n43 n44 vp vn vdda vssa vcdl_stage
xs45 n44 n45 vp vn vdda vssa vcdl_stage
xs46 n45 n46 vp vn vdda vssa vcdl_stage
xs47 n46 n47 vp vn vdda vssa vcdl_stage
xs48 n47 n48 vp vn vdda vssa vcdl_stage
xs49 n48 n49 vp vn vdda vssa vcdl_stage
xs50 n49 n50 vp vn vdda vssa vcdl_stage
xs51 n50 n51 vp vn vdda vssa vcdl_stage
xs52 n51 n52 vp vn vdda vssa vcdl_stage
xs53 n52 n53 vp vn vdda vssa vcdl_stage
xs54 n53 n54 vp vn vdda vssa vcdl_stage
xs55 n54 n55 vp vn vdda vssa vcdl_stage
xs56 n55 n56 vp vn vdda vssa vcdl_stage
xs57 n56 n57 vp vn vdda vssa vcdl_stage
xs58 n57 n58 vp vn vdda vssa vcdl_stage
xs59 n58 n59 vp vn vdda vssa vcdl_stage
xs60 n59 n60 vp vn vdda vssa vcdl_stage
xs61 n60 n61 vp vn vdda vssa vcdl_stage
xs62 n61 n62 vp vn vdda vssa vcdl_stage
xs63 n62 n63 vp vn vdda vssa vcdl_stage
xs64 n63 n64 vp vn vdda vssa vcdl_stage
xs65 n64 n65 vp vn vdda vssa vcdl_stage
xs66 n65 n66 vp vn vdda vssa vcdl_stage
xs67 n66 n67 vp vn vdda vssa vcdl_stage
xs68 n67 n68 vp vn vdda vssa vcdl_stage
xs69 n68 n69 vp vn vdda vssa vcdl_stage
xs70 n69 n70 vp vn vdda vssa vcdl_stage
xs71 n70 n71 vp vn vdda vssa vcdl_stage
xs72 n71 n72 vp vn vdda vssa vcdl_stage
xs73 n72 n73 vp vn vdda vssa vcdl_stage
xs74 n73 n74 vp vn vdda vssa vcdl_stage
xs75 n74 n75 vp vn vdda vssa vcdl_stage
xs76 n75 nl vp vn vdda vssa vcdl_stage
* --- output: two kit inverters restore sharp edges (same polarity as in) ---
xo1 nl vssa vssa vdda vdda no1 sky130_fd_sc_hd__inv_1
xo2 no1 vssa vssa vdda vdda out sky130_fd_sc_hd__inv_2
Cw_no1 no1 vssa 1f $ estimated wire load
.ends vcdl
