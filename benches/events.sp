events: error events on the TAC, each followed by a clean 25 ns conversion
vdd vdda 0 {vdd}
vsup vsup 0 1.8
iref vsup iref 10u
xbias iref vbn vbp vbpc vdda 0 bias
vrefs vrefs 0 0.2
rref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* trim code 12 (trim3, trim2 high) and line A's offset trim at mid-code 16
* (otrim4 high), static through kit inverters
xth 0 0 0 vdda vdda hi sky130_fd_sc_hd__inv_1
xtl vdda 0 0 vdda vdda lo sky130_fd_sc_hd__inv_1
* TAC control: 100 ps edges into kit inverters (the sources are inverted)
* Cycles of 500 ns: arm rises 200 ns before START (the re-arm time: vb
* slews back at about 5 V/us from up to 0.8 V, an interval of up to
* 80 ns) and falls at +50 ns, START at
* +100 ns, STOP at +125 ns in a clean conversion, vb read at +375 ns.
*   cycle  0  first conversion      cycle  1  reference, clean after clean
*   cycle  2  START alone           cycle  4  STOP at +80 ns, START at +100
*   cycle  6  STARTs at +100, +110 ns, STOP at +125
*   cycles 8, 10, 12  intervals of 55, 60 and 80 ns
*   odd cycles from 3 on: the clean 25 ns conversion judged against cycle 1
* The reference is cycle 1, not cycle 0: the first conversion out of the
* operating point differs from a steady one by up to 0.5 mV.
vsa sa 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 103n 0 103.1n {vdd} 600n {vdd}
+ 600.1n 0 603n 0 603.1n {vdd} 1100n {vdd} 1100.1n 0 1103n 0 1103.1n {vdd}
+ 1600n {vdd} 1600.1n 0 1603n 0 1603.1n {vdd} 2100n {vdd} 2100.1n 0 2103n 0
+ 2103.1n {vdd} 2600n {vdd} 2600.1n 0 2603n 0 2603.1n {vdd} 3100n {vdd}
+ 3100.1n 0 3103n 0 3103.1n {vdd} 3110n {vdd} 3110.1n 0 3113n 0
+ 3113.1n {vdd} 3600n {vdd} 3600.1n 0 3603n 0 3603.1n {vdd} 4100n {vdd}
+ 4100.1n 0 4103n 0 4103.1n {vdd} 4600n {vdd} 4600.1n 0 4603n 0
+ 4603.1n {vdd} 5100n {vdd} 5100.1n 0 5103n 0 5103.1n {vdd} 5600n {vdd}
+ 5600.1n 0 5603n 0 5603.1n {vdd} 6100n {vdd} 6100.1n 0 6103n 0
+ 6103.1n {vdd} 6600n {vdd} 6600.1n 0 6603n 0 6603.1n {vdd})
vso so 0 pwl(0 {vdd} 125n {vdd} 125.1n 0 128n 0 128.1n {vdd} 625n {vdd}
+ 625.1n 0 628n 0 628.1n {vdd} 1625n {vdd} 1625.1n 0 1628n 0 1628.1n {vdd}
+ 2080n {vdd} 2080.1n 0 2083n 0 2083.1n {vdd} 2625n {vdd} 2625.1n 0 2628n 0
+ 2628.1n {vdd} 3125n {vdd} 3125.1n 0 3128n 0 3128.1n {vdd} 3625n {vdd}
+ 3625.1n 0 3628n 0 3628.1n {vdd} 4155n {vdd} 4155.1n 0 4158n 0
+ 4158.1n {vdd} 4625n {vdd} 4625.1n 0 4628n 0 4628.1n {vdd} 5160n {vdd}
+ 5160.1n 0 5163n 0 5163.1n {vdd} 5625n {vdd} 5625.1n 0 5628n 0
+ 5628.1n {vdd} 6180n {vdd} 6180.1n 0 6183n 0 6183.1n {vdd} 6625n {vdd}
+ 6625.1n 0 6628n 0 6628.1n {vdd})
var ar 0 pwl(0 0 50n 0 50.1n {vdd} 400n {vdd} 400.1n 0 550n 0 550.1n {vdd}
+ 900n {vdd} 900.1n 0 1050n 0 1050.1n {vdd} 1400n {vdd} 1400.1n 0 1550n 0
+ 1550.1n {vdd} 1900n {vdd} 1900.1n 0 2050n 0 2050.1n {vdd} 2400n {vdd}
+ 2400.1n 0 2550n 0 2550.1n {vdd} 2900n {vdd} 2900.1n 0 3050n 0
+ 3050.1n {vdd} 3400n {vdd} 3400.1n 0 3550n 0 3550.1n {vdd} 3900n {vdd}
+ 3900.1n 0 4050n 0 4050.1n {vdd} 4400n {vdd} 4400.1n 0 4550n 0
+ 4550.1n {vdd} 4900n {vdd} 4900.1n 0 5050n 0 5050.1n {vdd} 5400n {vdd}
+ 5400.1n 0 5550n 0 5550.1n {vdd} 5900n {vdd} 5900.1n 0 6050n 0
+ 6050.1n {vdd} 6400n {vdd} 6400.1n 0 6550n 0 6550.1n {vdd})
xis sa 0 0 vdda vdda start sky130_fd_sc_hd__inv_1
xip so 0 0 vdda vdda stop sky130_fd_sc_hd__inv_1
xia ar 0 0 vdda vdda arm sky130_fd_sc_hd__inv_1
xt start stop arm lo lo hi hi lo vref vb vbp vbpc vtac vdda 0 tac
xbuf vtac vb vbn vdda 0 buffer
* line A as the buffer's load; its clock is idle, so only its vctrl pins load vb
xck vdda 0 0 vdda vdda in_a sky130_fd_sc_hd__inv_2
xla in_a cka vb vref vbn lo lo lo lo hi vdda 0 vcdl
xca cka 0 0 vdda vdda cka_b sky130_fd_sc_hd__inv_1

* sampler, loaded by the synchroniser's second flop: it captures a 1 at
* 100 ns and a 0 at 1200 ns, and each time its clock then stays low for
* 1.09 us while D changes (sources inverted)
vsd sd 0 pwl(0 0 120n 0 120.1n {vdd} 1220n {vdd} 1220.1n 0)
vsc sc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 105n 0 105.1n {vdd} 1200n {vdd}
+ 1200.1n 0 1205n 0 1205.1n {vdd})
xsd sd 0 0 vdda vdda d sky130_fd_sc_hd__inv_1
xsc sc 0 0 vdda vdda clk sky130_fd_sc_hd__inv_1
xsmp clk d 0 0 vdda vdda q sky130_fd_sc_hd__dfxtp_1
xsyn clk q 0 0 vdda vdda q2 sky130_fd_sc_hd__dfxtp_1

.tran 0.1n 7000n 0 1n
.control
set num_threads=1
save v(vb) v(vtac) v(q) v(vdda) v(xt.chg)
run
let vdd = v(vdda)[0]
let vh = vdd/2
let found = 1

* each cycle: chg must rise after START and, in a clean cycle, fall within
* 45 ns of STOP (t_ped plus the hold sequence)
let vbk = vector(14)
let vtk = vector(14)
let k = 0
while k < 14
  let t0 = k*500e-9
  let tr0 = t0 + 60e-9
  let tread = t0 + 375e-9
  let tend = t0 + 390e-9
  let tcr = 0
  meas tran tcr when v(xt.chg)=$&vh rise=1 td=$&tr0
  if tcr < t0 + 100e-9
    let found = 0
  end
  if tcr > t0 + 110e-9
    let found = 0
  end
  let cl = k - 2*floor(k/2)
  if k < 2
    let cl = 1
  end
  if cl > 0
    let tcf = 0
    let tf0 = t0 + 101e-9
    meas tran tcf when v(xt.chg)=$&vh fall=1 td=$&tf0
    if tcf < t0 + 125e-9
      let found = 0
    end
    if tcf > t0 + 170e-9
      let found = 0
    end
  end
  meas tran vbr find v(vb) at=$&tread
  let vbk[k] = vbr
  meas tran vtm max v(vtac) from=$&tr0 to=$&tend
  let vtk[k] = vtm
  let k = k + 1
end

let vbref = vbk[1]
let first = (vbk[0] - vbref)*1e3
let e_nostop = (vbk[3] - vbref)*1e3
let e_stopfirst = (vbk[5] - vbref)*1e3
let e_twostart = (vbk[7] - vbref)*1e3
let e_55 = (vbk[9] - vbref)*1e3
let e_60 = (vbk[11] - vbref)*1e3
let e_80 = (vbk[13] - vbref)*1e3
let errs = vector(6)
let errs[0] = abs(e_nostop)
let errs[1] = abs(e_stopfirst)
let errs[2] = abs(e_twostart)
let errs[3] = abs(e_55)
let errs[4] = abs(e_60)
let errs[5] = abs(e_80)
let errmax = vecmax(errs)
let vt_nostop = vtk[2]
let vt_stopfirst = vtk[4]
let vt_missing = vt_nostop
if vt_stopfirst > vt_missing
  let vt_missing = vt_stopfirst
end
let vt_55 = vtk[8]
let vt_60 = vtk[10]
let vt_80 = vtk[12]

* sampler: Q captured right, then its worst departure from the rail
meas tran q1 find v(q) at=110n
meas tran q0 find v(q) at=1210n
if q1 < 0.9*vdd
  let found = 0
end
if q0 > 0.1*vdd
  let found = 0
end
meas tran qmin min v(q) from=110n to=1195n
meas tran qmax max v(q) from=1210n to=2295n
let qe1 = vdd - qmin
let qe0 = qmax
let qerr = qe1
if qe0 > qerr
  let qerr = qe0
end

echo "vb_ref_v = $&vbref"
echo "vb_err_mv = $&errmax"
echo "vb_first_mv = $&first"
echo "vb_err_nostop_mv = $&e_nostop"
echo "vb_err_stopfirst_mv = $&e_stopfirst"
echo "vb_err_twostart_mv = $&e_twostart"
echo "vb_err_55ns_mv = $&e_55"
echo "vb_err_60ns_mv = $&e_60"
echo "vb_err_80ns_mv = $&e_80"
echo "vtac_nostop_v = $&vt_missing"
echo "vtac_stopfirst_v = $&vt_stopfirst"
echo "vtac_55ns_v = $&vt_55"
echo "vtac_60ns_v = $&vt_60"
echo "vtac_80ns_v = $&vt_80"
echo "q_hold_err_v = $&qerr"
echo "q_hold_err1_v = $&qe1"
echo "q_hold_err0_v = $&qe0"
echo "found = $&found"
* the analyses' wall time, and ngspice's own process line from /proc, whose
* user and system clock ticks give its CPU time (scripts/cpu_table.py)
rusage time
shell cat /proc/$$/stat
.endc
.end
