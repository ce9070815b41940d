osc: dco period over its 16 codes, start-up, and a code change on every edge
* bias + dco, loaded by a kit dfxtp CLK (the sampler) and a kit inverter input
* (the logic's clock input). iref 10 uA from its own supply; en from a kit
* inverter; code bits from PWL sources (100 ps edges) through kit buf_1.
* Codes run 15 down to 0 (code 15 first: the slowest start-up). The window
* of code k is ceil(4.2 (11 + 1.75 k)) ns, 4.2 periods at ss_cold with some
* margin; its period is the mean of two whole periods, from the 2nd to the
* 4th rising edge after the change (the 1st may end a period that mixed two
* codes; the PWL changes are not timed to the clock).
* Window starts (code:ns): 15:0 14:197 13:347 12:489 11:624 10:752 9:872 8:985
*   7:1090 6:1188 5:1279 4:1362 3:1438 2:1507 1:1568 0:1622
* Second oscillator (xdut2): a kit reset flop clocked by its own ckdco toggles
* all four code bits after every rising edge (codes 0,15,0,15...), the way the
* logic changes the code: its periods must alternate P(0), P(15) with no runt.
vdd vdda 0 {vdd}
vsup vsup 0 1.8
iref vsup iref 10u
xbias iref vbn vbp vbpc vdda 0 bias
* dco supply measured alone
vdco vdda vddco 0
ven enb 0 pulse({vdd} 0 10n 100p 100p 2u 4u)
xen enb 0 0 vdda vdda en sky130_fd_sc_hd__inv_1
vc0 c0i 0 pwl(0n {vdd} 197n {vdd} 197.1n 0 347n 0 347.1n {vdd} 489n {vdd} 489.1n 0 624n 0 624.1n {vdd} 752n {vdd} 752.1n 0 872n 0 872.1n {vdd} 985n {vdd} 985.1n 0 1090n 0 1090.1n {vdd} 1188n {vdd} 1188.1n 0 1279n 0 1279.1n {vdd} 1362n {vdd} 1362.1n 0 1438n 0 1438.1n {vdd} 1507n {vdd} 1507.1n 0 1568n 0 1568.1n {vdd} 1622n {vdd} 1622.1n 0)
xb0 c0i 0 0 vdda vdda cd0 sky130_fd_sc_hd__buf_1
vc1 c1i 0 pwl(0n {vdd} 347n {vdd} 347.1n 0 624n 0 624.1n {vdd} 872n {vdd} 872.1n 0 1090n 0 1090.1n {vdd} 1279n {vdd} 1279.1n 0 1438n 0 1438.1n {vdd} 1568n {vdd} 1568.1n 0)
xb1 c1i 0 0 vdda vdda cd1 sky130_fd_sc_hd__buf_1
vc2 c2i 0 pwl(0n {vdd} 624n {vdd} 624.1n 0 1090n 0 1090.1n {vdd} 1438n {vdd} 1438.1n 0)
xb2 c2i 0 0 vdda vdda cd2 sky130_fd_sc_hd__buf_1
vc3 c3i 0 pwl(0n {vdd} 1090n {vdd} 1090.1n 0)
xb3 c3i 0 0 vdda vdda cd3 sky130_fd_sc_hd__buf_1
xdut en cd0 cd1 cd2 cd3 vbn vbp ckdco vddco 0 dco
* load: the sampler (cktau at 0 here) and a logic input
xsmp ckdco 0 0 0 vdda vdda q sky130_fd_sc_hd__dfxtp_1
xlg ckdco 0 0 vdda vdda lg sky130_fd_sc_hd__inv_1
* ---- second oscillator: code toggled on each rising edge, runs 10-400 ns
ven2 enb2 0 pulse({vdd} 0 10n 100p 100p 390n 4u)
xen2 enb2 0 0 vdda vdda en2 sky130_fd_sc_hd__inv_1
xdut2 en2 ct0 ct1 ct2 ct3 vbn vbp ck2 vdda 0 dco
xtf ck2 tqb en2 0 0 vdda vdda tq sky130_fd_sc_hd__dfrtp_1
xti tq 0 0 vdda vdda tqb sky130_fd_sc_hd__inv_1
* one kit buffer a code bit, as from the logic
xtb0 tq 0 0 vdda vdda ct0 sky130_fd_sc_hd__buf_1
xtb1 tq 0 0 vdda vdda ct1 sky130_fd_sc_hd__buf_1
xtb2 tq 0 0 vdda vdda ct2 sky130_fd_sc_hd__buf_1
xtb3 tq 0 0 vdda vdda ct3 sky130_fd_sc_hd__buf_1
.tran 50p 1674n
.control
set num_threads=1
save v(ckdco) v(en) v(vdda) i(vdco) v(ck2)
run
let vh = v(vdda)[0]/2
let vf = v(vdda)[0]*0.9
let found = 1
* start-up and idle level
let tck = 0
meas tran ten when v(en)=$&vh rise=1
meas tran tck when v(ckdco)=$&vf rise=1
let start = (tck - ten)*1e9
if tck < ten
  let found = 0
end
meas tran ck_idle find v(ckdco) at=9n
* periods, one window per code
let p = vector(16)
let wend = vector(16)
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=10n rise=2 targ v(ckdco) val=$&vh td=10n rise=4
meas tran pe when v(ckdco)=$&vh td=10n rise=4
let p[15] = pa/2*1e9
if pe > 197e-9
  let found = 0
end
if pe < 10e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=197n rise=2 targ v(ckdco) val=$&vh td=197n rise=4
meas tran pe when v(ckdco)=$&vh td=197n rise=4
let p[14] = pa/2*1e9
if pe > 347e-9
  let found = 0
end
if pe < 197e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=347n rise=2 targ v(ckdco) val=$&vh td=347n rise=4
meas tran pe when v(ckdco)=$&vh td=347n rise=4
let p[13] = pa/2*1e9
if pe > 489e-9
  let found = 0
end
if pe < 347e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=489n rise=2 targ v(ckdco) val=$&vh td=489n rise=4
meas tran pe when v(ckdco)=$&vh td=489n rise=4
let p[12] = pa/2*1e9
if pe > 624e-9
  let found = 0
end
if pe < 489e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=624n rise=2 targ v(ckdco) val=$&vh td=624n rise=4
meas tran pe when v(ckdco)=$&vh td=624n rise=4
let p[11] = pa/2*1e9
if pe > 752e-9
  let found = 0
end
if pe < 624e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=752n rise=2 targ v(ckdco) val=$&vh td=752n rise=4
meas tran pe when v(ckdco)=$&vh td=752n rise=4
let p[10] = pa/2*1e9
if pe > 872e-9
  let found = 0
end
if pe < 752e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=872n rise=2 targ v(ckdco) val=$&vh td=872n rise=4
meas tran pe when v(ckdco)=$&vh td=872n rise=4
let p[9] = pa/2*1e9
if pe > 985e-9
  let found = 0
end
if pe < 872e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=985n rise=2 targ v(ckdco) val=$&vh td=985n rise=4
meas tran pe when v(ckdco)=$&vh td=985n rise=4
let p[8] = pa/2*1e9
if pe > 1090e-9
  let found = 0
end
if pe < 985e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=1090n rise=2 targ v(ckdco) val=$&vh td=1090n rise=4
meas tran pe when v(ckdco)=$&vh td=1090n rise=4
let p[7] = pa/2*1e9
if pe > 1188e-9
  let found = 0
end
if pe < 1090e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=1188n rise=2 targ v(ckdco) val=$&vh td=1188n rise=4
meas tran pe when v(ckdco)=$&vh td=1188n rise=4
let p[6] = pa/2*1e9
if pe > 1279e-9
  let found = 0
end
if pe < 1188e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=1279n rise=2 targ v(ckdco) val=$&vh td=1279n rise=4
meas tran pe when v(ckdco)=$&vh td=1279n rise=4
let p[5] = pa/2*1e9
if pe > 1362e-9
  let found = 0
end
if pe < 1279e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=1362n rise=2 targ v(ckdco) val=$&vh td=1362n rise=4
meas tran pe when v(ckdco)=$&vh td=1362n rise=4
let p[4] = pa/2*1e9
if pe > 1438e-9
  let found = 0
end
if pe < 1362e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=1438n rise=2 targ v(ckdco) val=$&vh td=1438n rise=4
meas tran pe when v(ckdco)=$&vh td=1438n rise=4
let p[3] = pa/2*1e9
if pe > 1507e-9
  let found = 0
end
if pe < 1438e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=1507n rise=2 targ v(ckdco) val=$&vh td=1507n rise=4
meas tran pe when v(ckdco)=$&vh td=1507n rise=4
let p[2] = pa/2*1e9
if pe > 1568e-9
  let found = 0
end
if pe < 1507e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=1568n rise=2 targ v(ckdco) val=$&vh td=1568n rise=4
meas tran pe when v(ckdco)=$&vh td=1568n rise=4
let p[1] = pa/2*1e9
if pe > 1622e-9
  let found = 0
end
if pe < 1568e-9
  let found = 0
end
let pe = 0
meas tran pa trig v(ckdco) val=$&vh td=1622n rise=2 targ v(ckdco) val=$&vh td=1622n rise=4
meas tran pe when v(ckdco)=$&vh td=1622n rise=4
let p[0] = pa/2*1e9
if pe > 1669e-9
  let found = 0
end
if pe < 1622e-9
  let found = 0
end
let span = p[15] - p[0]
let tmin = vecmin(p)
let pmean = mean(p)
let delta = span/15
let conv = pmean*16384e-3
let mono = 1
let k = 1
while k < 16
  if p[k] <= p[k-1]
    let mono = 0
  end
  let k = k + 1
end
meas tran idd avg i(vdco) from=20n to=1674n
let puw = idd*v(vdda)[0]*1e6
* toggled oscillator: cycles 3..16 (periods and high times)
let tp = vector(14)
let th = vector(14)
let i = 0
while i < 14
  let r = i + 3
  let r1 = i + 4
  let tb = 0
  meas tran ta when v(ck2)=$&vh rise=$&r
  meas tran tb when v(ck2)=$&vh rise=$&r1
  meas tran tf when v(ck2)=$&vh fall=$&r
  let tp[i] = (tb - ta)*1e9
  let th[i] = (tf - ta)*1e9
  if tb > 400e-9
    let found = 0
  end
  if tb < 10e-9
    let found = 0
  end
  let i = i + 1
end
let runt = vecmin(th)
let tshort = vecmin(tp)
let tlong = vecmax(tp)
echo "span_ns = $&span"
echo "t_min_ns = $&tmin"
echo "mean_ns = $&pmean"
echo "start_ns = $&start"
echo "monotonic = $&mono"
echo "delta_ns = $&delta"
echo "conv_us = $&conv"
let pk = p[0]
echo "p0_ns = $&pk"
let pk = p[1]
echo "p1_ns = $&pk"
let pk = p[2]
echo "p2_ns = $&pk"
let pk = p[3]
echo "p3_ns = $&pk"
let pk = p[4]
echo "p4_ns = $&pk"
let pk = p[5]
echo "p5_ns = $&pk"
let pk = p[6]
echo "p6_ns = $&pk"
let pk = p[7]
echo "p7_ns = $&pk"
let pk = p[8]
echo "p8_ns = $&pk"
let pk = p[9]
echo "p9_ns = $&pk"
let pk = p[10]
echo "p10_ns = $&pk"
let pk = p[11]
echo "p11_ns = $&pk"
let pk = p[12]
echo "p12_ns = $&pk"
let pk = p[13]
echo "p13_ns = $&pk"
let pk = p[14]
echo "p14_ns = $&pk"
let pk = p[15]
echo "p15_ns = $&pk"
echo "p_uw = $&puw"
echo "ck_idle_v = $&ck_idle"
echo "runt_high_ns = $&runt"
echo "tog_short_ns = $&tshort"
echo "tog_long_ns = $&tlong"
echo "found = $&found"
* the analyses' wall time, and ngspice's own process line from /proc, whose
* user and system clock ticks give its CPU time (scripts/cpu_table.py)
rusage time
shell cat /proc/$$/stat
.endc
.end
