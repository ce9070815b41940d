* tac: time-to-amplitude converter with a one-shot edge detector
.subckt tac start stop arm trim0 trim1 trim2 trim3 trim4 vref vb vbp vbpc vtac vdda vssa

* ---- I_T current units
* I_T = I_u (25 + code) from 56 cascoded pfet units, each its own instance
* so that the trim steps see real unit mismatch. w=1 l=18 is the bias pfet
* diode's current density scaled to I_u = 1/3 uA, with a long channel for
* matching and output resistance. 25 are always on (k0), then binary groups
* of 1 to 16: a range of 2.24x in steps of 4 % or less.
XMUk_0 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_1 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_2 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_3 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_4 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_5 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_6 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_7 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_8 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_9 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_10 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_11 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_12 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_13 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_14 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_15 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_16 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_17 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_18 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_19 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_20 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_21 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_22 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_23 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUk_24 sk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU0_0 s0 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_0 s1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_1 s1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_0 s2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_1 s2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_2 s2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_3 s2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_0 s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_1 s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_2 s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_3 s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_4 s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_5 s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_6 s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_7 s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_0 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_1 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_2 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_3 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_4 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_5 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_6 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_7 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_8 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_9 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_10 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_11 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_12 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_13 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_14 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_15 s4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes, W/L = 1 a unit (18 times the unit's): low overdrive, so the
* output swings to about 1.2 V even at ss_cold
XMCk q vbpc sk vdda sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMC0 t0 vbpc s0 vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 t1 vbpc s1 vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 t2 vbpc s2 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 t3 vbpc s3 vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC4 t4 vbpc s4 vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- trim steering
* Each group's current goes to q (bit set) or to vssa, so its cascode stays
* saturated and a code change makes no spike in I_T. The transmission gate
* to q lets q reach 0.9 V, past where an nfet alone passes at ss_cold. Its
* lvt pfet's well is on q, because an off bit's node sits at vssa and a well
* there would forward-bias q's junction.
xti0 trim0 vssa vssa vdda vdda tn0 sky130_fd_sc_hd__inv_1
xti1 trim1 vssa vssa vdda vdda tn1 sky130_fd_sc_hd__inv_1
xti2 trim2 vssa vssa vdda vdda tn2 sky130_fd_sc_hd__inv_1
xti3 trim3 vssa vssa vdda vdda tn3 sky130_fd_sc_hd__inv_1
xti4 trim4 vssa vssa vdda vdda tn4 sky130_fd_sc_hd__inv_1
xtp0 tn0 vssa vssa vdda vdda tp0 sky130_fd_sc_hd__inv_1
xtp1 tn1 vssa vssa vdda vdda tp1 sky130_fd_sc_hd__inv_1
xtp2 tn2 vssa vssa vdda vdda tp2 sky130_fd_sc_hd__inv_1
xtp3 tn3 vssa vssa vdda vdda tp3 sky130_fd_sc_hd__inv_1
xtp4 tn4 vssa vssa vdda vdda tp4 sky130_fd_sc_hd__inv_1
XMT0 t0 tp0 q vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT0p t0 tn0 q q sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 t1 tp1 q vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1p t1 tn1 q q sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 t2 tp2 q vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2p t2 tn2 q q sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 t3 tp3 q vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3p t3 tn3 q q sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 t4 tp4 q vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4p t4 tn4 q q sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD0 t0 tn0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 t1 tn1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 t2 tn2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 t3 tn3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 t4 tn4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- one-shot edge detector
* q1 is START seen, and a second START clocks in 1 again. q2 is STOP seen
* after START (D = q1, so a STOP before START clocks in 0). arm high clears
* both, and the conversion is armed when arm falls.
xia arm vssa vssa vdda vdda armb sky130_fd_sc_hd__inv_1
xf1 start vdda armb vssa vssa vdda vdda q1 sky130_fd_sc_hd__dfrtp_1
xf2 stop q1 armb vssa vssa vdda vdda q2 sky130_fd_sc_hd__dfrtp_1

* t_ped: q2 -> RC -> qe, about 0.7 * 50 kOhm * 0.2 pF plus gates, 10 ns at
* tt (7.7 at ff_hot, 16 at ss_cold). It is the pedestal that gives
* tau0 >= 0.1 T. A pfet resets rc at once when arm clears q2.
xid q2 vssa vssa vdda vdda q2b sky130_fd_sc_hd__inv_1
XRD q2b rc vssa sky130_fd_pr__res_high_po w=0.35 l=50
XCD rc vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMRD rc q2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xie rc vssa vssa vdda vdda qe sky130_fd_sc_hd__inv_1

* time-out: q1 -> RC -> qto, ten times t_ped (86 ns at tt, 68 at ff_hot,
* 121 at ss_cold), always past 50 ns + t_ped, which it tracks. A missing
* STOP (or a STOP before START) ends the charge there, so vtac stops near
* vref + K_TAC * t_to instead of at the source's compliance.
xiq q1 vssa vssa vdda vdda q1c sky130_fd_sc_hd__inv_1
XRT q1c rct vssa sky130_fd_pr__res_high_po w=0.35 l=100
XCT rct vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XMRT rct q1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit rct vssa vssa vdda vdda qto sky130_fd_sc_hd__inv_1

* neither STOP + t_ped nor the time-out yet
xieb qe qto vssa vssa vdda vdda qeb sky130_fd_sc_hd__nor2_1
xiex qeb vssa vssa vdda vdda qx sky130_fd_sc_hd__inv_1
* chg = q1 & !qx steers I_T into C_H. q1b releases m from vref in the same
* transition (one gate each from q1).
xnc q1 qeb vssa vssa vdda vdda chgb sky130_fd_sc_hd__nand2_1
xic chgb vssa vssa vdda vdda chg sky130_fd_sc_hd__inv_1
xi1 q1 vssa vssa vdda vdda q1b sky130_fd_sc_hd__inv_1
* hold = q1 & qx, then in order: inner off, outer off, m tied to vb
xnh q1 qx vssa vssa vdda vdda hb sky130_fd_sc_hd__nand2_1
xdi hb vssa vssa vdda vdda gin sky130_fd_sc_hd__dlygate4sd3_1
xdo gin vssa vssa vdda vdda gout sky130_fd_sc_hd__dlygate4sd3_1
* tie on once the outer switch is open, off at once on arm
xnt gout hb vssa vssa vdda vdda gtie sky130_fd_sc_hd__nor2_1

* ---- steering and T-switch
* Transmission gates of an nfet and an lvt pfet whose n-well sits on the
* switch's upstream node, not on vdda. At ss_cold an nfet alone stops
* passing near 0.6 V and a pfet with its well at vdda starts only near
* 0.9 V. The lvt pfet without body effect closes that gap, and since the
* current only flows downstream no well diode is forward-biased.
* steer pair, w=4: I_T (up to 19 uA) with under 0.1 V drop at ss_cold
XMSC q chg a vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSCp q chgb a q sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSD q chgb vb vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSDp q chg vb q sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* outer switch a -> m, sized as the steer
xigo gout vssa vssa vdda vdda goutb sky130_fd_sc_hd__inv_1
XMSO a gout m vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSOp a goutb m a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Inner switch m -> vtac, the only device on vtac besides C_H and the
* buffer's gate. A narrow nfet keeps its substrate junction, the hold node's
* main leak, small. The pfet's well is m, which the buffer holds at vtac in
* hold, so its junction does not leak and it is made wide to carry I_T near
* 0.6 V at ss_cold.
xigi gin vssa vssa vdda vdda ginb sky130_fd_sc_hd__inv_1
XMSI m gin vtac vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSIp m ginb vtac m sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* m tied to vb in hold, so the inner switch sees about 0 V and its channel
* does not leak. No DC current, so minimum size.
xigt gtie vssa vssa vdda vdda gtieb sky130_fd_sc_hd__inv_1
XMTI m gtie vb vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTIp m gtieb vb vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset: m tied to vref while armed, and through the inner switch C_H waits
* at vref however long the wait (settled in well under 100 ns)
XMRS m q1b vref vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- hold capacitor C_H
* about 1.8 pF, top plates on vtac. Below 2 pF to re-centre the gain trim,
* because K_TAC rises as C_H falls.
XCH1 vtac vssa sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCH2 vtac vssa sky130_fd_pr__cap_mim_m3_1 w=21 l=21

.ends tac
