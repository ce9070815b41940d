tac transient: edge detector cases and vtac against the interval
* bias, tac and the real buffer (vb, the dump node and the T-switch's middle
* node in hold). Cycles of 400 ns: arm for 50 ns, START at +100 ns, vtac read
* at +350 ns. Intervals 2, 10, 25, 40, 50 ns; then two STARTs 10 ns apart with
* STOP 20 ns after the first; a missing STOP (the time-out ends the charge);
* a STOP 20 ns before START. Prints vtac at 2 and 50 ns, K_TAC, the
* pedestal, the linearity residuals at 10, 25, 40 ns, the edge-detector
* cases, t_ped and the time-out. Trim code by .param code (0-31).
.param code=16
vdd vdda 0 {vdd}
iref vdda iref 10u
xb iref vbn vbp vbpc vdda 0 bias
vrefs vrefs 0 0.2
rref vrefs vref 1k
vt4 trim4 0 {(floor(code/16)-2*floor(code/32))*vdd}
vt3 trim3 0 {(floor(code/8)-2*floor(code/16))*vdd}
vt2 trim2 0 {(floor(code/4)-2*floor(code/8))*vdd}
vt1 trim1 0 {(floor(code/2)-2*floor(code/4))*vdd}
vt0 trim0 0 {(floor(code/1)-2*floor(code/2))*vdd}
vsa sa 0 pwl(0 {vdd}  100.0n {vdd} 100.1n 0 103.0n 0 103.1n {vdd}  500.0n {vdd} 500.1n 0 503.0n 0 503.1n {vdd}  900.0n {vdd} 900.1n 0 903.0n 0 903.1n {vdd}  1300.0n {vdd} 1300.1n 0 1303.0n 0 1303.1n {vdd}  1700.0n {vdd} 1700.1n 0 1703.0n 0 1703.1n {vdd}  2100.0n {vdd} 2100.1n 0 2103.0n 0 2103.1n {vdd}  2110.0n {vdd} 2110.1n 0 2113.0n 0 2113.1n {vdd}  2500.0n {vdd} 2500.1n 0 2503.0n 0 2503.1n {vdd}  2900.0n {vdd} 2900.1n 0 2903.0n 0 2903.1n {vdd})
vso so 0 pwl(0 {vdd}  102.0n {vdd} 102.1n 0 105.0n 0 105.1n {vdd}  510.0n {vdd} 510.1n 0 513.0n 0 513.1n {vdd}  925.0n {vdd} 925.1n 0 928.0n 0 928.1n {vdd}  1340.0n {vdd} 1340.1n 0 1343.0n 0 1343.1n {vdd}  1750.0n {vdd} 1750.1n 0 1753.0n 0 1753.1n {vdd}  2120.0n {vdd} 2120.1n 0 2123.0n 0 2123.1n {vdd}  2880.0n {vdd} 2880.1n 0 2883.0n 0 2883.1n {vdd})
var ar 0 pwl(0 0 50n 0 50.1n {vdd}  400.0n {vdd} 400.1n 0 450.0n 0 450.1n {vdd}  800.0n {vdd} 800.1n 0 850.0n 0 850.1n {vdd}  1200.0n {vdd} 1200.1n 0 1250.0n 0 1250.1n {vdd}  1600.0n {vdd} 1600.1n 0 1650.0n 0 1650.1n {vdd}  2000.0n {vdd} 2000.1n 0 2050.0n 0 2050.1n {vdd}  2400.0n {vdd} 2400.1n 0 2450.0n 0 2450.1n {vdd}  2800.0n {vdd} 2800.1n 0 2850.0n 0 2850.1n {vdd})
xis sa 0 0 vdda vdda start sky130_fd_sc_hd__inv_1
xip so 0 0 vdda vdda stop sky130_fd_sc_hd__inv_1
xia ar 0 0 vdda vdda arm sky130_fd_sc_hd__inv_1
xt start stop arm trim0 trim1 trim2 trim3 trim4 vref vb vbp vbpc vtac vdda 0 tac
xbuf vtac vb vbn vdda 0 buffer
.tran 50p 3200n
.control
set num_threads=1
save v(vtac) v(start) v(stop) v(xt.chg) i(vdd)
run
meas tran v0 find v(vtac) at=350n
meas tran v1 find v(vtac) at=750n
meas tran v2 find v(vtac) at=1150n
meas tran v3 find v(vtac) at=1550n
meas tran v4 find v(vtac) at=1950n
meas tran v5 find v(vtac) at=2350n
meas tran v6 find v(vtac) at=2750n
meas tran v7 find v(vtac) at=3150n
meas tran tped trig v(stop) val=0.9 rise=1 targ v(xt.chg) val=0.9 fall=1
meas tran tto trig at=2500n targ v(xt.chg) val=0.9 fall=7
meas tran iavg avg i(vdd) from=200n to=350n
let k = (v4 - v0)/48
let vped = v0 - 0.2 - 2*k
let tp = vped/k
let r1 = (v1 - (v0 + 8*k))*1000
let r2 = (v2 - (v0 + 23*k))*1000
let r3 = (v3 - (v0 + 38*k))*1000
let kk = k*1000
let tpp = tp
let tped_ns = tped*1e9
let itot = abs(iavg)*1e6
echo "v2ns_v = $&v0"
echo "v50ns_v = $&v4"
echo "ktac_mv_ns = $&kk"
echo "ped_equiv_ns = $&tpp"
echo "tped_ns = $&tped_ns"
echo "res10_mv = $&r1"
echo "res25_mv = $&r2"
echo "res40_mv = $&r3"
echo "vtac_2start_v = $&v5"
echo "vtac_nostop_v = $&v6"
echo "vtac_stopfirst_v = $&v7"
let tto_ns = tto*1e9
echo "timeout_ns = $&tto_ns"
echo "ivdd_bias_tac_ua = $&itot"
.endc
.end
