* buffer: unity-gain two-stage Miller op-amp that copies vtac onto vb

.subckt buffer_ota inp inn out vbn vdda vssa
* 47.5 uA from vdda, 86 uW at tt. With line A and the TAC as load: GBW
* ~ 9 MHz, PM 83-89 deg, 68-82 dB at low frequency over tt, ss_cold, ff_hot.

* --- bias ---------------------------------------------------------------
* half an nfet unit: 5 uA from vbn into the pfet diode pb
XMB1 pb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet diode W/L = 2 at 5 uA, copied by width below
XMB2 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate: 2.5 uA into a weak nfet diode (W/L = 1/4), about one
* overdrive above the cascodes' own Vgs, so the fold nodes sit near 0.3 V
XMB3 vcn pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- first stage: folded cascode -------------------------------------------
* tail, 2x the diode: 10 uA
XMT tail pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt input pair, W/L = 30, near weak inversion at 5 uA, 30 um^2 a side
* for a few mV of offset. The well sits on the tail, so without body effect
* the input reaches 0.8 V at vdda = 1.62 V.
XM1 f1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2 f2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* fold sources, 5 uA each
XMP1 c1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 o1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet cascodes, W/L = 8, short for speed at the fold
XMC1 c1 vcn f1 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 o1 vcn f2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bottom mirror, gates at c1 (wide-swing): 10 uA each (pair + fold source),
* W/L = 4 for a low Vgs, so o1 sits near 0.6 V, right for the nfet below.
* The pair's drains stay near 0.3 V, so the input reaches down to 0.15 V,
* which a plain nfet-mirror load (its diode near 0.7 V) would not allow.
XMN1 f1 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 f2 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- second stage ---------------------------------------------------------
* nfet common source, 2x the mirror devices (W/L = 8) at 2x their current:
* equal current density, so no systematic offset. It also sinks the TAC's
* dump current I_T (up to ~20 uA).
XM6 out o1 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet source, 4x the diode: 20 uA
XM7 out pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- compensation ---------------------------------------------------------
* Cc = 1 pF MIM (22 x 22 um): GBW ~ 9 MHz, settling well inside 300 ns
XCC nz out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* nulling resistor ~3 kOhm (9 squares of high_po), about 1/gm6, moves the
* right-half-plane zero out to infinity
XRZ o1 nz vssa sky130_fd_pr__res_high_po w=1 l=9
.ends buffer_ota

.subckt buffer inp out vbn vdda vssa
* unity gain
xota inp out out vbn vdda vssa buffer_ota
.ends buffer
