* dco: PRBS-stepped current-starved ring oscillator for the RSA sampler
.subckt dco en code0 code1 code2 code3 vbn vbp ckdco vdda vssa

* ---- local bias gates
* Every edge kicks the units' gates through their overlap capacitance. The
* gates sit behind about 100 kOhm with 0.4 pF to their own rail (40 ns, well
* above the 6-27 ns period), so the kick stays here instead of rippling the
* delay lines' vbn and vbp. Only gates load gn and gp, so no DC flows.
XRgn vbn gn vssa sky130_fd_pr__res_high_po w=0.35 l=100
XCgn gn vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRgp vbp gp vssa sky130_fd_pr__res_high_po w=0.35 l=100
XCgp vdda gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---- enable
* The NOR closes a ring of five inversions: a, x (slow fall), u, w (slow
* rise), v. With en low, x and w sit at vdda and ckdco at 0, so the first
* edge after en is a rising one.
x_eninv en vssa vssa vdda vdda enb sky130_fd_sc_hd__inv_1
x_nor   enb v vssa vssa vdda vdda a sky130_fd_sc_hd__nor2_1

* ---- stage 1: slow fall on x (the timing node), fast set
* P = (C_X + C_bank(code))*(vdda - Vm)/I_N + C_W*Vm/I_P + gate delays, so
* the period is linear in the code. The bank sits on this nfet-starved node
* because the nfet unit copies the bench reference closely at every corner.
* set: charges C_X + full bank (~180 fF) by 1 V in ~0.3 ns
XMpx  x   a   vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* switch: gate at vdda while on, source near vssa: the unit keeps its headroom
XMnsw x   a   xs   vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit nfet (w=2 l=2 at vbn = 10 uA), source at vssa like the bias diode
XMns  xs  gn  vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed part of C_X (~19 fF of MIM plus the off bank's junctions): with C_W
* and the gate delays it sets T_MIN = P(0), at least 6 ns at ff_hot
XCx0  x vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCx1  x vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cw_x  x vssa 2f  $ estimated wire load

* ---- code bank on x
* Bit k is 2^k unit MIMs (~9.3 fF each, so delta = 1.25 ns at tt and
* 16 delta = 2T), separate instances for their own mismatch draws, behind a
* transmission gate sized 2^k for a constant RC. A small pfet holds an off
* plate at vdda, x's level when the code changes.
* The code changes on ckdco's rising edge, just after x crossed Vm. x is
* then held at vdda through w's slow rise (about 2 ns), so a joining
* capacitor shares no charge, makes no runt, and rules the next period.
x_i0 code0 vssa vssa vdda vdda cb0 sky130_fd_sc_hd__inv_1
x_i1 code1 vssa vssa vdda vdda cb1 sky130_fd_sc_hd__inv_1
x_i2 code2 vssa vssa vdda vdda cb2 sky130_fd_sc_hd__inv_1
x_i3 code3 vssa vssa vdda vdda cb3 sky130_fd_sc_hd__inv_1
* bit 0: one unit
XMtn0 x code0 k0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtp0 x cb0   k0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMh0  k0 code0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC0a  k0 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
* bit 1: two units
XMtn1 x code1 k1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtp1 x cb1   k1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMh1  k1 code1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1a  k1 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XC1b  k1 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
* bit 2: four units
XMtn2 x code2 k2 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMtp2 x cb2   k2 vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
XMh2  k2 code2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2a  k2 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XC2b  k2 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XC2c  k2 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XC2d  k2 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
* bit 3: eight units
XMtn3 x code3 k3 vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
XMtp3 x cb3   k3 vdda sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XMh3  k3 code3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC3a  k3 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XC3b  k3 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XC3c  k3 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XC3d  k3 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XC3e  k3 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XC3f  k3 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XC3g  k3 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
XC3h  k3 vssa sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98

* ---- inverter x -> u
* l=0.5 keeps the crowbar of x's slow ramp small, and the p/n width ratio
* puts the threshold (Vm) near vdda/2
XMn2  u x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2  u x vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98
Cw_u  u vssa 1f  $ estimated wire load

* ---- stage 3: slow rise on w, fast reset
* reset: min length, empties C_W in ~0.1 ns
XMnw  w u vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit pfet (w=4 l=2 at vbp = 10 uA), source at vdda like the bias diode,
* then its switch: pfet_01v8_lvt, whose low |Vt| leaves the unit its
* headroom at ss_cold
XMpw  ws gp  vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpsw w  u   ws   vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C_W: one MIM (~12 fF), ~1.5 ns rise to Vm; also the window for code changes
XCw0  w vssa sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Cw_w  w vssa 1f  $ estimated wire load

* ---- inverter w -> v
* l=0.3 is enough: w's ramp on the small C_W is short, and so is its crowbar
XMn4  v w vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMp4  v w vdda vdda sky130_fd_pr__pfet_01v8 w=1.6 l=0.3 ad=0.46 as=0.46 pd=3.78 ps=3.78
Cw_v  v vssa 1f  $ estimated wire load

* ---- output to the sampler and logic clocks
x_out v vssa vssa vdda vdda ckdco sky130_fd_sc_hd__buf_2
.ends dco
