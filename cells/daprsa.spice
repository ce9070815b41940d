* daprsa: analog top level, wiring the leaf blocks
.subckt daprsa start stop arm trim0 trim1 trim2 trim3 trim4 otrim0 otrim1
+ otrim2 otrim3 otrim4 ck_in_a ck_in_b en code0 code1 code2 code3 iref vref
+ cktau ckdco cka ckb vtac vb vdda vssa

* The conversion logic and its sampler (a kit dfxtp) sit outside this top:
* cktau and ckdco leave it, and code0..code3 come back in.
xbias iref vbn vbp vbpc vdda vssa bias
xtac start stop arm trim0 trim1 trim2 trim3 trim4 vref vb vbp vbpc vtac vdda vssa tac
xbuf vtac vb vbn vdda vssa buffer
* Line A follows the held voltage and line B sits at the reference. Line A's
* offset trim is tied to mid-code 16, so both lines keep the same devices
* and load.
xla ck_in_a cka vb vref vbn vssa vssa vssa vssa vdda vdda vssa vcdl
xlb ck_in_b ckb vref vref vbn otrim0 otrim1 otrim2 otrim3 otrim4 vdda vssa vcdl
xcomb cka ckb cktau vdda vssa combiner
xdco en code0 code1 code2 code3 vbn vbp ckdco vdda vssa dco

* vref decoupling, 1 pF MIM (22 x 22 um): keeps line B's control and the
* lines' reference quiet against the 1 kOhm source and the clock's kick
xcref vref vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads, about 0.1 fF/um of met2/met3
Cw_vb   vb   vssa 20f
Cw_cka  cka  vssa 8f
Cw_ckb  ckb  vssa 8f
Cw_vbn  vbn  vssa 30f
Cw_vbp  vbp  vssa 20f
Cw_vref vref vssa 30f
.ends daprsa
