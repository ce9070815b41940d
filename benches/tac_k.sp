tac_k: the drawn TAC's gain K_TAC at a fixed trim code
* The tac with the drawn buffer on vb, as in the macro. Two conversions at
* code 16: 10 ns and 40 ns, each armed for 50 ns, START at +100 ns, vtac
* read at +350 ns in hold. K_TAC is their difference over 30 ns, so the
* pedestal (t_ped) and vref drop out. START, STOP and arm come through kit
* inverters.
vdd vdda 0 {vdd}
* bias legs as the bias block draws them (it is not drawn yet): 10 uA into
* the nfet unit diode, copies into the pfet unit diode (vbp) and into the
* cascode-gate diode (vbpc), each with its 0.2 pF MIM decap
iref vdda iref 10u
XMN0 iref vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR0 iref vbn 0 sky130_fd_pr__res_high_po w=1 l=3
XC0 vbn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMN1 vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1 vdda vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMN2 vbpc vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 vdda vbpc sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vrefs vrefs 0 0.2
rref vrefs vref 1k
* code 16: trim4 high, the rest low, each through 1 kOhm
vt4 t4s 0 {vdd}
rt4 t4s trim4 1k
vt0 t0s 0 0
rt0 t0s trim0 1k
rt1 t0s trim1 1k
rt2 t0s trim2 1k
rt3 t0s trim3 1k
vsa sa 0 pwl(0 {vdd} 100.0n {vdd} 100.1n 0 103.0n 0 103.1n {vdd} 500.0n {vdd} 500.1n 0 503.0n 0 503.1n {vdd})
vso so 0 pwl(0 {vdd} 110.0n {vdd} 110.1n 0 113.0n 0 113.1n {vdd} 540.0n {vdd} 540.1n 0 543.0n 0 543.1n {vdd})
var ar 0 pwl(0 0 50n 0 50.1n {vdd} 400.0n {vdd} 400.1n 0 450.0n 0 450.1n {vdd})
xis sa 0 0 vdda vdda start sky130_fd_sc_hd__inv_1
xip so 0 0 vdda vdda stop sky130_fd_sc_hd__inv_1
xia ar 0 0 vdda vdda arm sky130_fd_sc_hd__inv_1
xt start stop arm trim0 trim1 trim2 trim3 trim4 vref vb vbp vbpc vtac vdda 0 tac
xbuf vtac vb vbn vdda 0 buffer
.tran 50p 800n
.control
set num_threads=1
save v(vtac) v(start) v(stop)
run
* both START and STOP edges must be seen, in order, for each conversion
let ok = 1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(start)=0.9 rise=1
meas tran t2 when v(stop)=0.9 rise=1
meas tran t3 when v(start)=0.9 rise=2
meas tran t4 when v(stop)=0.9 rise=2
if t1 < 0 or t2 < t1 or t3 < t2 or t4 < t3
  let ok = 0
end
meas tran vs1 find v(vtac) at=90n
meas tran v10 find v(vtac) at=350n
meas tran v40 find v(vtac) at=750n
* the hold node must have been at vref before and risen after each START
if v10 < vs1 + 0.02 or v40 < v10
  let ok = 0
end
echo "edges_ok = $&ok"
if ok > 0
  let k = (v40 - v10)/30*1000
  echo "vtac10_v = $&v10"
  echo "vtac40_v = $&v40"
  echo "ktac_mv_ns = $&k"
else
  echo "tac_k: START/STOP edges or the charge were not seen"
end
* the analyses' wall time, and ngspice's own process line from /proc, whose
* user and system clock ticks give its CPU time (scripts/cpu_table.py)
rusage time
shell cat /proc/$$/stat
.endc
.end
