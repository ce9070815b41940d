* bias: the macro's bias generator, fed by a 10 uA bench reference into iref.
*
* Ports: iref  10 uA from the bench, into an nfet diode
*        vbn   nfet gate: an nfet w=2 l=2 at vbn (source vssa) sinks 10 uA
*        vbp   pfet gate: a pfet w=4 l=2 at vbp (source vdda) sources 10 uA;
*              a pfet w=1 l=18, the TAC's trim unit, sources I_u = 1/3 uA
*        vbpc  gate of the TAC's pfet cascodes: leaves a unit at vbp about
*              0.2-0.4 V of Vsd above its saturation, and goes to vssa at
*              low supply and cold, where that is all the room there is
*        vdda vssa
*
* Every block mirrors its currents from these two diodes, so the TAC's trim
* units and the delay lines' tails all scale with the one bench reference.
* Current: 10 (iref) + 10 (vbp leg) + 5 (vbpc leg) = 25 uA, 45 uW at tt.
.subckt bias iref vbn vbp vbpc vdda vssa

* Reference diode, w=2 l=2: the nfet unit of every block (10 uA, about
* 0.25 V overdrive); long L for matching and the copies' output resistance.
XMN0 iref vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* iref to vbn through about 1.3 kOhm: ties the diode's gate to its drain and
* keeps the port names apart; its pole with the decap sits far above the
* diode's own (about 100 MHz).
XR0 iref vbn vssa sky130_fd_pr__res_high_po w=1 l=3
* vbn decap, 0.2 pF: holds vbn against kick-back from the switching blocks.
XC0 vbn vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vbp: a 10 uA copy into the pfet unit diode w=4 l=2.
XMN1 vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbp decap to vdda, 0.2 pF.
XC1 vdda vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vbpc: a pfet diode at 4 times the unit's current density (w=1 l=4 at
* 5 uA), so vbpc sits about one overdrive below vbp: a cascode of 15 times
* a unit's W/L then leaves the unit about 0.2-0.4 V of Vsd. At ss_cold the
* diode runs out of supply and the nfet pulls vbpc to vssa, which still
* leaves the unit saturated.
XMN2 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 vdda vbpc sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw_vbn vbn vssa 10f $ estimated wire load
Cw_vbp vbp vssa 10f $ estimated wire load
Cw_vbpc vbpc vssa 10f $ estimated wire load
.ends bias
