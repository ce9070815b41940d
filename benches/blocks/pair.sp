pair: the two delay lines at equal control, and line B's offset trim step
vdd vdda 0 {vdd}

* bias
iref vdda iref 10u
xbias iref vbn vbp vbpc vdda 0 bias

* vref 0.2 V through 1 kOhm, decoupled on chip by 1 pF as in the macro
vrefs vrefs 0 0.2
rref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* clock: one rising and one falling edge into both lines in each of three
* phases (both trims at 16, then line B at 0, then at 31). Idle high, so the
* line inputs idle low; 100 ps edges, one kit inv_2 a line.
vck ck 0 pwl(
+ 0 {vdd} 20n {vdd} 20.1n 0 90n 0 90.1n {vdd}
+ 280n {vdd} 280.1n 0 350n 0 350.1n {vdd}
+ 540n {vdd} 540.1n 0 610n 0 610.1n {vdd} )
xia ck 0 0 vdda vdda in_a sky130_fd_sc_hd__inv_2
xib ck 0 0 vdda vdda in_b sky130_fd_sc_hd__inv_2

* offset trims through kit inverters: line A at 16 throughout; line B at
* 16, then 0 from 130 ns, then 31 from 390 ns (inputs are the inverted bits).
* Each code change gets 150 ns to settle: vp's time constant is about 25 ns.
vlo lo 0 0
xta0 vdda 0 0 vdda vdda ta0 sky130_fd_sc_hd__inv_1
xta1 vdda 0 0 vdda vdda ta1 sky130_fd_sc_hd__inv_1
xta2 vdda 0 0 vdda vdda ta2 sky130_fd_sc_hd__inv_1
xta3 vdda 0 0 vdda vdda ta3 sky130_fd_sc_hd__inv_1
xta4 lo 0 0 vdda vdda ta4 sky130_fd_sc_hd__inv_1
vbl bl 0 pwl(0 {vdd} 390n {vdd} 390.1n 0)
vbm bm 0 pwl(0 0 130n 0 130.1n {vdd} 390n {vdd} 390.1n 0)
xtb0 bl 0 0 vdda vdda tb0 sky130_fd_sc_hd__inv_1
xtb1 bl 0 0 vdda vdda tb1 sky130_fd_sc_hd__inv_1
xtb2 bl 0 0 vdda vdda tb2 sky130_fd_sc_hd__inv_1
xtb3 bl 0 0 vdda vdda tb3 sky130_fd_sc_hd__inv_1
xtb4 bm 0 0 vdda vdda tb4 sky130_fd_sc_hd__inv_1

* the pair and its load
xla in_a cka vref vref vbn ta0 ta1 ta2 ta3 ta4 vdda 0 vcdl
xlb in_b ckb vref vref vbn tb0 tb1 tb2 tb3 tb4 vdda 0 vcdl
xcomb cka ckb cktau vdda 0 combiner
xlog cktau 0 0 vdda vdda nlog sky130_fd_sc_hd__inv_1

* the lines' starved ramps need a step of 25 ps or less
.option klu reltol=1e-3
.tran 25p 650n 0 25p

.control
set num_threads=1
save v(vdda) v(in_a) v(in_b) v(cka) v(ckb)
run
meas tran vdl find v(vdda) at=1n
let vh = vdl/2

* edges of each phase: rising into the lines at t0, falling 70 ns later
let t0 = vector(3)
let t0[0] = 15n
let t0[1] = 275n
let t0[2] = 535n
let da = vector(3)
let db = vector(3)
let found = 1
let k = 0
while k < 3
  let tw = t0[k]
  let tend = t0[k] + 115n
  let tia = -1
  let toa = -1
  let tib = -1
  let tob = -1
  meas tran tia when v(in_a)=$&vh rise=1 td=$&tw
  meas tran toa when v(cka)=$&vh rise=1 td=$&tia
  meas tran tib when v(in_b)=$&vh rise=1 td=$&tw
  meas tran tob when v(ckb)=$&vh rise=1 td=$&tib
  if tia < 0 or toa < tia or tib < 0 or tob < tib or toa > tend or tob > tend
    let found = 0
  end
  let dra = toa - tia
  let drb = tob - tib
  let tw = t0[k] + 70n
  let tia = -1
  let toa = -1
  let tib = -1
  let tob = -1
  meas tran tia when v(in_a)=$&vh fall=1 td=$&tw
  meas tran toa when v(cka)=$&vh fall=1 td=$&tia
  meas tran tib when v(in_b)=$&vh fall=1 td=$&tw
  meas tran tob when v(ckb)=$&vh fall=1 td=$&tib
  if tia < 0 or toa < tia or tib < 0 or tob < tib or toa > tend or tob > tend
    let found = 0
  end
  let dfa = toa - tia
  let dfb = tob - tib
  let da[k] = (dra + dfa)/2*1e9
  let db[k] = (drb + dfb)/2*1e9
  if k = 0
    let rfa = (dra - dfa)*1e9
    let rfb = (drb - dfb)*1e9
  end
  let k = k + 1
end

* line A stays at code 16: its drift over the phases shows the settling
let d_a_ns = da[0]
let d_b_ns = db[0]
let dab_ns = da[0] - db[0]
let ostep_ns = (db[1] - db[2])/31
let orange_up_ns = db[1] - db[0]
let orange_down_ns = db[0] - db[2]
let drift_a_ns = vecmax(abs(da - da[0]))
echo "found = $&found"
if found = 1
  echo "d_a_ns = $&d_a_ns"
  echo "d_b_ns = $&d_b_ns"
  echo "dab_ns = $&dab_ns"
  echo "rise_fall_a_ns = $&rfa"
  echo "rise_fall_b_ns = $&rfb"
  echo "ostep_ns = $&ostep_ns"
  echo "orange_up_ns = $&orange_up_ns"
  echo "orange_down_ns = $&orange_down_ns"
  echo "drift_a_ns = $&drift_a_ns"
end
.endc
.end
