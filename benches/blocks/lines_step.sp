lines_step: line pair and combiner, line A's control stepped 0.15 .. 0.80 V
* bias, line A (vctrl stepped), line B (vctrl = vref), combiner loaded by the
* sampler's D pin and a logic input. CK_IN 100 MHz through kit inverters.
* Each step holds 120 ns; the last 40 ns (4 whole periods) of each step are
* read: tau from cktau's duty, each line's delay from its edges.
vdd vdda 0 {vdd}
* the lines' own supply, so their current is read alone
vddl vddl 0 {vdd}
* bias: 10 uA reference into the bias block
iref vdda iref 10u
xbias iref vbn vbp vbpc vdda 0 bias
* vref 0.2 V through 1 kOhm, decoupled on chip by 1 pF as in the macro
vrefs vrefs 0 0.2
rref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* CK_IN: 100 ps edges into one kit inverter a line; idle (low) for 150 ns,
* so each line's first edge gives its absolute delay
vck ck 0 pulse(0 {vdd} 150n 100p 100p 4.9n 10n)
xia ck 0 0 vdda vdda in_a sky130_fd_sc_hd__inv_2
xib ck 0 0 vdda vdda in_b sky130_fd_sc_hd__inv_2
* line A's control: 0.15 V, then 0.20 .. 0.80 V in 50 mV steps, through 1 kOhm
vca vcs 0 pwl(
+ 0 0.15 270n 0.15 271.0n 0.20 390n 0.20 391.0n 0.25 510n 0.25 511.0n 0.30 
+ 630n 0.30 631.0n 0.35 750n 0.35 751.0n 0.40 870n 0.40 871.0n 0.45 
+ 990n 0.45 991.0n 0.50 1110n 0.50 1111.0n 0.55 1230n 0.55 1231.0n 0.60 
+ 1350n 0.60 1351.0n 0.65 1470n 0.65 1471.0n 0.70 1590n 0.70 1591.0n 0.75 
+ 1710n 0.75 1711.0n 0.80 )
rca vcs vctrl_a 1k
xla in_a cka vctrl_a vref vbn 0 0 0 0 vdda vddl 0 vcdl
xlb in_b ckb vref vref vbn 0 0 0 0 vdda vddl 0 vcdl
xcomb cka ckb cktau vdda 0 combiner
* load: the sampler (kit dfxtp D pin) and a logic input
xsmp ckdco cktau 0 0 vdda vdda qs sky130_fd_sc_hd__dfxtp_1
xlog cktau 0 0 vdda vdda nlog sky130_fd_sc_hd__inv_1
vckd ckdco 0 0
.tran 50p 1830n
.control
set num_threads=1
save v(vdda) v(in_a) v(in_b) v(cka) v(ckb) v(cktau) v(vctrl_a) i(vddl)
+ v(xla.n1) v(xla.n2) v(xla.n38) v(xla.n39) v(xla.n74) v(xla.n75) v(xla.nl)
run
meas tran vdl find v(vdda) at=1n
let vh = vdl/2
let per = 10n
let nstep = 14
let th = 120n
let t0 = 270n
let bad = 0
* first edges: absolute delays of both lines at the initial control
let tin0 = -1
let ta0 = -1
let tb0 = -1
meas tran tin0 when v(in_a)=$&vh rise=1 td=150n
meas tran ta0 when v(cka)=$&vh rise=1 td=150n
meas tran tb0 when v(ckb)=$&vh rise=1 td=150n
if tin0 < 0 or ta0 < 0 or tb0 < 0
  let bad = bad + 1
end
let dprev_a = ta0 - tin0
let dprev_b = tb0 - tin0
let k = 0
let d_a = vector(nstep)
let d_b = vector(nstep)
let tau = vector(nstep)
let mono = 1
while k < nstep
  let we = t0 + k*th
  let ws = we - 4*per
  let ta = -1
  let tb = -1
  meas tran ta when v(cka)=$&vh rise=1 td=$&ws
  meas tran tb when v(ckb)=$&vh rise=1 td=$&ws
  meas tran dty avg v(cktau) from=$&ws to=$&we
  if ta < 0 or tb < 0
    let bad = bad + 1
  end
  * unwrap: each line's delay is the edge's lag behind CK_IN, the whole
  * periods chosen nearest the previous step's delay
  let xa = ta - tin0
  let ma = floor((xa - dprev_a)/per + 0.5)
  let d_a[k] = xa - ma*per
  let xb = tb - tin0
  let mb = floor((xb - dprev_b)/per + 0.5)
  let d_b[k] = xb - mb*per
  if k > 0
    if d_a[k] <= d_a[k-1]
      let mono = 0
    end
  end
  let dprev_a = d_a[k]
  let dprev_b = d_b[k]
  let tau[k] = dty/vdl*per
  let mv = 150 + 50*k
  let tns = tau[k]*1e9
  echo "tau_$&mv = $&tns"
  let dns = d_a[k]*1e9
  echo "d_a_ns_$&mv = $&dns"
  let k = k + 1
end
* line A at vref (step 1) and at 0.7 V (step 11)
let da200 = d_a[1]*1e9
let da700 = d_a[11]*1e9
let db = d_b[1]*1e9
let curv = d_a[11]/d_a[1]
let ddns = da700 - da200
* the same span read from cktau's duty (whole periods added from the edges)
let dtau = tau[11] - tau[1]
let dedge = (d_a[11] - d_b[11]) - (d_a[1] - d_b[1])
let dtau = (dtau + per*floor((dedge - dtau)/per + 0.5))*1e9
* combiner set/reset asymmetry: duty-tau minus the lines' edge difference
let asym = (tau[5] - (d_a[5] - d_b[5]))*1e9
* largest stage delay, line A at 0.80 V (last step), both edges, at the
* first, middle and last stages
let ws = t0 + (nstep-1)*th - 4*per
* each measure starts at its own trigger edge, so it pairs the right edges
let tsd = vector(6)
let j = 0
while j < 6
  let tsd[j] = -1
  let j = j + 1
end
let tt0 = -1
let tt1 = -1
meas tran tt0 when v(in_a)=$&vh rise=1 td=$&ws
meas tran tt1 when v(xla.n1)=$&vh fall=1 td=$&tt0
let tsd[0] = tt1 - tt0
meas tran tt0 when v(xla.n1)=$&vh rise=1 td=$&ws
meas tran tt1 when v(xla.n2)=$&vh fall=1 td=$&tt0
let tsd[1] = tt1 - tt0
meas tran tt0 when v(xla.n38)=$&vh rise=1 td=$&ws
meas tran tt1 when v(xla.n39)=$&vh fall=1 td=$&tt0
let tsd[2] = tt1 - tt0
meas tran tt0 when v(xla.n38)=$&vh fall=1 td=$&ws
meas tran tt1 when v(xla.n39)=$&vh rise=1 td=$&tt0
let tsd[3] = tt1 - tt0
meas tran tt0 when v(xla.n74)=$&vh rise=1 td=$&ws
meas tran tt1 when v(xla.n75)=$&vh fall=1 td=$&tt0
let tsd[4] = tt1 - tt0
meas tran tt0 when v(xla.n75)=$&vh fall=1 td=$&ws
meas tran tt1 when v(xla.nl)=$&vh rise=1 td=$&tt0
let tsd[5] = tt1 - tt0
let smaxns = vecmax(tsd)*1e9
if vecmin(tsd) <= 0
  let bad = bad + 1
end
* line A's output stays a clock: its high time at 0.80 V
meas tran tt0 when v(cka)=$&vh rise=1 td=$&ws
meas tran tt1 when v(cka)=$&vh fall=1 td=$&tt0
let hians = (tt1 - tt0)*1e9
* supply of both lines over 4 whole periods at 0.45 V (step 6)
let we = t0 + 6*th
let ws = we - 4*per
meas tran il avg i(vddl) from=$&ws to=$&we
let pw = -il*vdl*1e6
if bad = 0
  echo "d_a_200_ns = $&da200"
  echo "d_a_700_ns = $&da700"
  echo "d_b_ns = $&db"
  echo "curv_ratio = $&curv"
  echo "dd_ns = $&ddns"
  echo "dd_tau_ns = $&dtau"
  echo "monotonic = $&mono"
  echo "comb_asym_ns = $&asym"
  echo "stage_max_ns = $&smaxns"
  echo "cka_high_ns = $&hians"
  echo "power_uw = $&pw"
else
  echo "missing edges: $&bad"
end
.endc
.end
