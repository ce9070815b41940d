* vcdl: 30 current-starved stages, a V-to-I, and a 5-bit offset trim

.subckt vcdl_stage in out vp vn vdda vssa
* switches at minimum size: they only steer Is, and their gates load the
* previous restorer, not a starved node
XMP s in sp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN s in sn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* starvers: Is on each edge. Small on purpose: a starver's channel charge
* is shared onto s when its switch closes, a delay that Is doesn't control.
* An nfet w=1 l=2 here, at the same currents, cut D(vref) by 12 % and
* D(0.7) - D(vref) by 14 %.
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

.subckt vcdl in out vctrl vref vbn otrim0 otrim1 otrim2 otrim3 otrim4 vdda vssa
* --- bias from vbn -----------------------------------------------------------
* The devices that set I_dp are built from the bias unit's L and W/L, so
* they copy its current over corners, with many times its area for matching.
* The nfets at vbn (XMB1, XMK) are 4 x 4 units of w=2 l=2, a quarter of the
* mismatch: four equal strings of four in series, written as one string with
* m=4. Parallel units are one instance with m (the simulator's multiplier)
* and mult (the kit's mismatch, 1/sqrt(mult) of a unit's): the same devices,
* with a fifth of the line's instances to evaluate at every time step. A
* single w=6 l=6 nfet sank 12.3 uA at tt where the unit sinks 9.7 uA
* (narrow-width effect). The pfets (XMB2, XMS1, XMS2) are strings of six l=2
* units, each six times the unit's width, within 4 % of 6 x 6 arrays of the
* unit over corners.
* pb: about 9 uA into the pfet diode (the stacks' body effect)
XMB1_0 pb vbn mb1_1 vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMB1_1 mb1_1 vbn mb1_2 vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMB1_2 mb1_2 vbn mb1_3 vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMB1_3 mb1_3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMB2_0 pb pb mb2_1 vdda sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB2_1 mb2_1 pb mb2_2 vdda sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB2_2 mb2_2 pb mb2_3 vdda sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB2_3 mb2_3 pb mb2_4 vdda sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB2_4 mb2_4 pb mb2_5 vdda sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB2_5 mb2_5 pb vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* cascode gate: 5 uA into a weak nfet diode (W/L = 1/8), so the fold node f
* sits near 0.4 V, where the sink and M2 both stay saturated
XMB3 vcn pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_pb pb vssa 3f $ estimated wire load
Cw_vcn vcn vssa 2f $ estimated wire load

* --- V-to-I: degenerated lvt pair ----------------------------------------------
* I2 = I0/2 + (vctrl - vref)/R_eff, R_eff = R + 1/gm1 + 1/gm2
* pair sources, I0/2 each
XMS1_0 s1 pb ms1_1 vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS1_1 ms1_1 pb ms1_2 vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS1_2 ms1_2 pb ms1_3 vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS1_3 ms1_3 pb ms1_4 vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS1_4 ms1_4 pb ms1_5 vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS1_5 ms1_5 pb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2_0 s2 pb ms2_1 vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2_1 ms2_1 pb ms2_2 vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2_2 ms2_2 pb ms2_3 vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2_3 ms2_3 pb ms2_4 vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2_4 ms2_4 pb ms2_5 vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2_5 ms2_5 pb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* R, about 165 kOhm: several times the pair's 1/gm, so the slope follows R
XRD s1 s2 vdda sky130_fd_pr__res_high_po w=0.35 l=180
* lvt pair near weak inversion at 3-7 uA, wells at the sources. Kept at
* w=10 l=1: vctrl is the buffer's load, and its offset over R_eff moves
* I_dp by only 0.4 %.
XM1 vssa vctrl s1 s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 f vref s2 s2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* fold: Ik takes I2 and, through the cascode, Ic = Ik - I2 from the diode
* vp (4.4 uA at vctrl = vref, tt)
XMK_0 f vbn mk_1 vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMK_1 mk_1 vbn mk_2 vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMK_2 mk_2 vbn mk_3 vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMK_3 mk_3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMC vp vcn f vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_s1 s1 vssa 3f $ estimated wire load
Cw_s2 s2 vssa 3f $ estimated wire load
Cw_f f vssa 2f $ estimated wire load

* --- starving bias lines ------------------------------------------------------
* I_dp = Ic + Ir + I_trim, 6.0 uA at vref and mid-code (tt); each stage
* starver carries about 0.64 I_dp, so D(vref) is near 28.7 ns at tt.
* pfet diode: its mismatch enters both edges in full, and its Vsg can't
* grow because vp sits only 0.1 V above f at ss_cold. So it is long and
* wide (124 um2, gm/Id about 16), and its W/L sets the copy ratio. Its
* gate and XMCP's hold vp against the stages' kick-back without a MIM.
* The price is a slower vp: after a control step vn settles to 0.1 % in
* 156 ns at tt, against 96 ns with a small diode and a MIM.
XMDP vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=59 l=2.1 ad=17.1 as=17.1 pd=118.6 ps=118.6
* R3: Ir = (VDD - Vsg)/R3, about 1.0 uA at tt, also through the diode. Ir
* rises with VDD and with a low R corner, so the fixed part of the
* starving current follows the swing and 1/R, and the curvature
* D(0.7)/D(vref) holds over corners. Its length sets that curvature.
XR3 vp vssa vssa sky130_fd_pr__res_high_po w=0.35 l=740
* nfet side: a long pfet copy of I_dp (132 um2) into an nfet diode of 7
* strings of 7 stage starver units in series (one string with m=7). A single
* long nfet diode gave the stages 0.12 to 0.24 of its current over corners
* (short nfets have a higher threshold); the units hold that ratio within
* 2 % with 49 units' area.
XMCP vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=47 l=2.8 ad=13.6 as=13.6 pd=94.58 ps=94.58
XMDN_0 vn vn mdn_1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMDN_1 mdn_1 vn mdn_2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMDN_2 mdn_2 vn mdn_3 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMDN_3 mdn_3 vn mdn_4 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMDN_4 mdn_4 vn mdn_5 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMDN_5 mdn_5 vn mdn_6 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMDN_6 mdn_6 vn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
Cw_vn vn vssa 20f $ estimated wire load
Cw_vp vp vssa 20f $ estimated wire load

* --- offset trim ----------------------------------------------------------------
* I_trim = code x I_lsb, sunk from vp: a higher code gives more current and
* a shorter delay, and mid-code 16 is part of the nominal I_dp. XMTR
* sources 16 I_lsb from pb into 16 nfet unit diodes (m=16), and bit k
* switches 2^k units (m=2^k) onto vp. XMTR's length sets the step. The
* units run in weak inversion near 40 nA, w=1 l=4 for matching.
XMTR vt pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=9.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD vt vt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
Cw_vt vt vssa 5f $ estimated wire load
* static bits through two kit inverters each
xtn0 otrim0 vssa vssa vdda vdda tn0 sky130_fd_sc_hd__inv_1
xtp0 tn0 vssa vssa vdda vdda tp0 sky130_fd_sc_hd__inv_1
xtn1 otrim1 vssa vssa vdda vdda tn1 sky130_fd_sc_hd__inv_1
xtp1 tn1 vssa vssa vdda vdda tp1 sky130_fd_sc_hd__inv_1
xtn2 otrim2 vssa vssa vdda vdda tn2 sky130_fd_sc_hd__inv_1
xtp2 tn2 vssa vssa vdda vdda tp2 sky130_fd_sc_hd__inv_1
xtn3 otrim3 vssa vssa vdda vdda tn3 sky130_fd_sc_hd__inv_1
xtp3 tn3 vssa vssa vdda vdda tp3 sky130_fd_sc_hd__inv_1
xtn4 otrim4 vssa vssa vdda vdda tn4 sky130_fd_sc_hd__inv_1
xtp4 tn4 vssa vssa vdda vdda tp4 sky130_fd_sc_hd__inv_1
* switches at l=0.5, so their off leakage stays small against I_lsb at ff_hot
* bit 0: 1 unit
XMSW0 vp tp0 t0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0 t0 vt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1: 2 units
XMSW1 vp tp1 t1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1 t1 vt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
* bit 2: 4 units
XMSW2 vp tp2 t2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2 t2 vt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
* bit 3: 8 units
XMSW3 vp tp3 t3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT3 t3 vt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
* bit 4: 16 units
XMSW4 vp tp4 t4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT4 t4 vt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16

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
