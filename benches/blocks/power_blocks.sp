power_blocks: supply current of each analog block in a conversion
* The leaf blocks wired as in the macro, each through its own 0 V ammeter
* from vdda. One 25 ns conversion at gain code 13 and offset code 15, CK_IN
* running, then the oscillator on at code 8 (its mean period). Currents are
* averaged over 300-500 ns: the hold, lines clocked, oscillator running.
vdd vdda 0 {vdd}
vdrv vccd 0 {vdd}
vsup vsup 0 1.8
iref vsup iref 10u
vrefs vrefs 0 0.2
rref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vabias vdda sbias 0
vatac vdda stac 0
vabuf vdda sbuf 0
vala vdda sla 0
valb vdda slb 0
vacomb vdda scomb 0
vadco vdda sdco 0
* static codes through kit inverters: gain 13 (01101), offset 15 (01111),
* oscillator 8 (1000)
xhi 0 0 0 vccd vccd hi sky130_fd_sc_hd__inv_1
xlo vccd 0 0 vccd vccd lo sky130_fd_sc_hd__inv_1
* START, STOP, arm and en: 100 ps edges into kit inverters (sources inverted)
vsa sa 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd})
vso so 0 pwl(0 {vdd} 125n {vdd} 125.1n 0 135n 0 135.1n {vdd})
var ar 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
ven en_s 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
xis sa 0 0 vccd vccd start sky130_fd_sc_hd__inv_1
xip so 0 0 vccd vccd stop sky130_fd_sc_hd__inv_1
xia ar 0 0 vccd vccd arm sky130_fd_sc_hd__inv_1
xie en_s 0 0 vccd vccd en sky130_fd_sc_hd__inv_1
vck ck_s 0 pulse({vdd} 0 0 100p 100p 4.9n 10n)
xcka ck_s 0 0 vccd vccd ck_a sky130_fd_sc_hd__inv_2
xckb ck_s 0 0 vccd vccd ck_b sky130_fd_sc_hd__inv_2
xbias iref vbn vbp vbpc sbias 0 bias
xtac start stop arm hi lo hi hi lo vref vb vbp vbpc vtac stac 0 tac
xbuf vtac vb vbn sbuf 0 buffer
xla ck_a cka vb vref vbn lo lo lo lo hi sla 0 vcdl
xlb ck_b ckb vref vref vbn hi hi hi hi lo slb 0 vcdl
xcomb cka ckb cktau scomb 0 combiner
xdco en lo lo lo hi vbn vbp ckdco sdco 0 dco
xsmp ckdco cktau 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1
.option klu
.tran 50p 500n 0 50p
.control
set num_threads=1
save i(vabias) i(vatac) i(vabuf) i(vala) i(valb) i(vacomb) i(vadco) v(ckdco) v(vdda)
run
meas tran ib avg i(vabias) from=300n to=500n
meas tran it avg i(vatac) from=300n to=500n
meas tran iu avg i(vabuf) from=300n to=500n
meas tran ia avg i(vala) from=300n to=500n
meas tran ilb avg i(valb) from=300n to=500n
meas tran ic avg i(vacomb) from=300n to=500n
meas tran io avg i(vadco) from=380n to=500n
meas tran tosc when v(ckdco)=0.9 rise=3
let vs = v(vdda)[0]
let p_bias = ib*vs*1e6
let p_tac = it*vs*1e6
let p_buf = iu*vs*1e6
let p_la = ia*vs*1e6
let p_lb = ilb*vs*1e6
let p_comb = ic*vs*1e6
let p_dco = io*vs*1e6
let p_total = p_bias + p_tac + p_buf + p_la + p_lb + p_comb + p_dco
echo "bias_uw = $&p_bias"
echo "tac_uw = $&p_tac"
echo "buffer_uw = $&p_buf"
echo "line_a_uw = $&p_la"
echo "line_b_uw = $&p_lb"
echo "combiner_uw = $&p_comb"
echo "dco_uw = $&p_dco"
echo "total_uw = $&p_total"
echo "dco_third_edge_ns = $&tosc"
.endc
.end
