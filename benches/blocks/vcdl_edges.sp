vcdl_edges: one delay line, vctrl stepped 0.2 .. 0.8 V, single edges, then a 100 MHz clock
* bias + one vcdl loaded by the combiner's input gates (kit inv_1 and one
* nand2_1 input). vctrl steps by 0.1 V every 340 ns through 1 kOhm; in each
* step the clock is idle for 200 ns (vp, vn settle), then the line's input
* rises once and falls 70 ns later: D(v) for each edge, with few switching
* events to simulate. Last, vctrl = 0.7 V and 150 ns of 100 MHz clock: the
* output's duty over five whole periods shows the pulse intact.
vdd vdda 0 {vdd}
* the line's own supply, so its current is read alone
vddl vddl 0 {vdd}
* bias: 10 uA reference into the bias block
iref vdda iref 10u
xbias iref vbn vbp vbpc vdda 0 bias
* vref 0.2 V through 1 kOhm, decoupled on chip by 1 pF as in the macro
vrefs vrefs 0 0.2
rref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* control: 0.2 .. 0.8 V, 340 ns a step, then 0.7 V, through 1 kOhm
vcs vcs 0 pwl(
+ 0 0.2 340n 0.2 341n 0.3 680n 0.3 681n 0.4 1020n 0.4 1021n 0.5 1360n 0.5
+ 1361n 0.6 1700n 0.6 1701n 0.7 2040n 0.7 2041n 0.8 2380n 0.8 2381n 0.7 )
rcs vcs vctrl 1k
* CK_IN: ck idle high (line input low); single edges with 100 ps ramps,
* then a 100 MHz 50 % clock from 2480 ns (second source in series), into a
* kit inv_2 as in the macro
vck1 ckm 0 pwl(
+ 0 {vdd} 200n {vdd} 200.1n 0 270n 0 270.1n {vdd} 540n {vdd} 540.1n 0 610n 0
+ 610.1n {vdd} 880n {vdd} 880.1n 0 950n 0 950.1n {vdd} 1220n {vdd} 1220.1n 0
+ 1290n 0 1290.1n {vdd} 1560n {vdd} 1560.1n 0 1630n 0 1630.1n {vdd}
+ 1900n {vdd} 1900.1n 0 1970n 0 1970.1n {vdd} 2240n {vdd} 2240.1n 0 2310n 0
+ 2310.1n {vdd} )
vck2 ck ckm pulse(0 {-vdd} 2480n 100p 100p 4.9n 10n)
xin ck 0 0 vdda vdda in sky130_fd_sc_hd__inv_2
xl in out vctrl vref vbn 0 0 0 0 vdda vddl 0 vcdl
* load: the combiner's input gates (inv_1 and a nand2_1 input)
xld1 out 0 0 vdda vdda ld1 sky130_fd_sc_hd__inv_1
xld2 out vdda 0 0 vdda vdda ld2 sky130_fd_sc_hd__nand2_1
* steps bounded at 0.1 ns: 20 points on a starved ramp (20 ps steps change
* the delays by under 1.5 %, 1 ns steps give false delays)
.tran 20p 2640n 0 0.1n
.control
set num_threads=1
save v(vdda) v(in) v(out) v(vctrl) i(vddl) v(xl.n14) v(xl.n15) v(xl.vp) v(xl.vn)
run
* CPU time of the transient, in the log as "Transient analysis time"
rusage trantime
meas tran vdl find v(vdda) at=1n
let vh = vdl/2
let nstep = 7
let ts = 340n
let bad = 0
let mono = 1
let d = vector(nstep)
let dr = vector(nstep)
let df = vector(nstep)
let k = 0
while k < nstep
  let t0 = k*ts
  let tw = t0 + 190n
  let tinr = -1
  let toutr = -1
  let tinf = -1
  let toutf = -1
  meas tran tinr when v(in)=$&vh rise=1 td=$&tw
  meas tran toutr when v(out)=$&vh rise=1 td=$&tinr
  let tw = t0 + 260n
  meas tran tinf when v(in)=$&vh fall=1 td=$&tw
  meas tran toutf when v(out)=$&vh fall=1 td=$&tinf
  * each edge must be found inside its own step
  let tend = t0 + ts
  if tinr < 0 or toutr < tinr or tinf < 0 or toutf < tinf or toutf > tend
    let bad = bad + 1
  end
  let dr[k] = toutr - tinr
  let df[k] = toutf - tinf
  let d[k] = (dr[k] + df[k])/2
  if k > 0
    if d[k] <= d[k-1]
      let mono = 0
    end
  end
  let k = k + 1
end
* delays in ns, the mean of both edges; rise - fall at each step
let dns = d*1e9
let rfns = (dr - df)*1e9
let rfmax = vecmax(abs(rfns))
let curv = d[5]/d[0]
let ddns = (d[5] - d[0])*1e9
* stage delay at 0.8 V (step 6): stage 15 (n14 to n15), both edges
let tw = 6*ts + 190n
let ta = -1
let tb = -1
meas tran ta when v(xl.n14)=$&vh cross=1 td=$&tw
meas tran tb when v(xl.n15)=$&vh cross=1 td=$&ta
let sd1 = tb - ta
let tw = 6*ts + 260n
meas tran ta when v(xl.n14)=$&vh cross=1 td=$&tw
meas tran tb when v(xl.n15)=$&vh cross=1 td=$&ta
let sd2 = tb - ta
let sdns = sd1*1e9
if sd2 > sd1
  let sdns = sd2*1e9
end
if sd1 <= 0 or sd2 <= 0
  let bad = bad + 1
end
* clock at 0.7 V: five whole output periods from the first rising edge
* after 2575 ns (the line is full of clock edges by then)
let tr1 = -1
let tr6 = -1
meas tran tr1 when v(out)=$&vh rise=1 td=2575n
meas tran tr6 when v(out)=$&vh rise=6 td=2575n
meas tran tf1 when v(out)=$&vh fall=1 td=$&tr1
if tr1 < 0 or tr6 < tr1 or tf1 < tr1
  let bad = bad + 1
end
meas tran vav avg v(out) from=$&tr1 to=$&tr6
let duty = vav/vdl
let hins = (tf1 - tr1)*1e9
let perns = (tr6 - tr1)/5*1e9
meas tran il avg i(vddl) from=$&tr1 to=$&tr6
let pw = -il*vdl*1e6
if bad = 0
  let x = dns[0]
  echo "d_200_ns = $&x"
  let x = dns[1]
  echo "d_300_ns = $&x"
  let x = dns[2]
  echo "d_400_ns = $&x"
  let x = dns[3]
  echo "d_500_ns = $&x"
  let x = dns[4]
  echo "d_600_ns = $&x"
  let x = dns[5]
  echo "d_700_ns = $&x"
  let x = dns[6]
  echo "d_800_ns = $&x"
  echo "rise_fall_max_ns = $&rfmax"
  echo "curv_ratio = $&curv"
  echo "dd_ns = $&ddns"
  echo "monotonic = $&mono"
  echo "stage_max_ns = $&sdns"
  echo "duty_700 = $&duty"
  echo "high_700_ns = $&hins"
  echo "period_700_ns = $&perns"
  echo "power_uw = $&pw"
else
  echo "missing edges: $&bad"
end
.endc
.end
