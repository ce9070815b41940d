bias: operating point, copies of each gate, one cascoded TAC unit swept in output voltage
vdd vdda 0 {vdd}
iref vdda iref 10u
xb iref vbn vbp vbpc vdda 0 bias
* one cascoded TAC unit (w=1 l=18 under w=1 l=1 at vbpc) into a swept voltage
XMu xu vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMuc dout vbpc xu vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vout dout 0 0.5
* nfet and pfet unit copies into 0.9 V
XMn dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdn dn 0 0.9
XMp dp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdp dp 0 0.9
.control
set num_threads=1
op
let iu = abs(i(vout))*1e9
let in = abs(i(vdn))*1e6
let ip = abs(i(vdp))*1e6
let ivdd = abs(i(vdd))*1e6 - iu*1e-3 - ip
let vsdu = v(vdda) - v(xu)
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"
echo "vbpc_v = $&v(vbpc)"
echo "vsd_unit = $&vsdu"
echo "iu_na = $&iu"
echo "in_ua = $&in"
echo "ip_ua = $&ip"
echo "ibias_ua = $&ivdd"
dc vout 0 1.4 0.05
let iu = abs(i(vout))*1e9
print iu
.endc
.end
