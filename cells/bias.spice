* bias: nfet and pfet unit diodes from the 10 uA reference on iref
.subckt bias iref vbn vbp vbpc vdda vssa
* 25 uA in all, 45 uW at tt

* Every block mirrors its currents from this diode and vbp, so the TAC's
* trim units and the lines' tails all scale with the one reference. 10 uA
* at about 0.25 V overdrive, long L for matching and output resistance.
XMN0 iref vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* About 1.3 kOhm from iref to vbn ties the diode's gate to its drain and
* keeps the two port names apart. Its pole with the decap sits far above
* the diode's own (about 100 MHz).
XR0 iref vbn vssa sky130_fd_pr__res_high_po w=1 l=3
* vbn decap, 0.2 pF against kick-back from the switching blocks
XC0 vbn vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vbp: 10 uA copy into the pfet unit diode
XMN1 vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbp decap, 0.2 pF
XC1 vdda vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vbpc: a pfet diode at 4 times the unit's current density (5 uA), so vbpc
* sits about one overdrive below vbp and a cascode of 15 times a unit's W/L
* leaves the unit 0.2-0.4 V of Vsd. At ss_cold the diode runs out of supply
* and the nfet pulls vbpc to vssa, which still leaves the unit saturated.
XMN2 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 vdda vbpc sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw_vbn vbn vssa 10f $ estimated wire load
Cw_vbp vbp vssa 10f $ estimated wire load
Cw_vbpc vbpc vssa 10f $ estimated wire load
.ends bias
