flags: the range flags from CK_IN launched into the empty lines, on transistors
vdd vdda 0 {vdd}
vsup vsup 0 1.8
iref vsup iref 10u
xbias iref vbn vbp vbpc vdda 0 bias
vrefs vrefs 0 0.2
rref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gain code 12 and offset code 16, static through kit inverters
xth 0 0 0 vdda vdda hi sky130_fd_sc_hd__inv_1
xtl vdda 0 0 vdda vdda lo sky130_fd_sc_hd__inv_1

* Cycles of 500 ns, arm high from 100 ns before to 50 ns after each cycle's
* start, START at +100 ns: 25 ns, no STOP, STOP at +80 ns before START,
* 55, 60 and 80 ns, and 25 ns again. The 100 ps source edges go through kit
* inverters, so the sources are inverted.
vsa sa 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 103n 0 103.1n {vdd}
+ 600n {vdd} 600.1n 0 603n 0 603.1n {vdd}
+ 1100n {vdd} 1100.1n 0 1103n 0 1103.1n {vdd}
+ 1600n {vdd} 1600.1n 0 1603n 0 1603.1n {vdd}
+ 2100n {vdd} 2100.1n 0 2103n 0 2103.1n {vdd}
+ 2600n {vdd} 2600.1n 0 2603n 0 2603.1n {vdd}
+ 3100n {vdd} 3100.1n 0 3103n 0 3103.1n {vdd})
vso so 0 pwl(0 {vdd} 125n {vdd} 125.1n 0 128n 0 128.1n {vdd}
+ 1080n {vdd} 1080.1n 0 1083n 0 1083.1n {vdd}
+ 1655n {vdd} 1655.1n 0 1658n 0 1658.1n {vdd}
+ 2160n {vdd} 2160.1n 0 2163n 0 2163.1n {vdd}
+ 2680n {vdd} 2680.1n 0 2683n 0 2683.1n {vdd}
+ 3125n {vdd} 3125.1n 0 3128n 0 3128.1n {vdd})
var ar 0 pwl(0 0 50n 0 50.1n {vdd} 400n {vdd} 400.1n 0 550n 0 550.1n {vdd}
+ 900n {vdd} 900.1n 0 1050n 0 1050.1n {vdd}
+ 1400n {vdd} 1400.1n 0 1550n 0 1550.1n {vdd}
+ 1900n {vdd} 1900.1n 0 2050n 0 2050.1n {vdd}
+ 2400n {vdd} 2400.1n 0 2550n 0 2550.1n {vdd}
+ 2900n {vdd} 2900.1n 0 3050n 0 3050.1n {vdd})
xis sa 0 0 vdda vdda start sky130_fd_sc_hd__inv_1
xip so 0 0 vdda vdda stop sky130_fd_sc_hd__inv_1
xia ar 0 0 vdda vdda arm sky130_fd_sc_hd__inv_1
xt start stop arm lo lo hi hi lo vref vb vbp vbpc vtac vdda 0 tac
xbuf vtac vb vbn vdda 0 buffer

* CK_IN is gated off through the charge and launched into both empty lines
* at +297 ns, in a low phase of the clock, for three edges. That is 76 ns
* after the latest end of a charge (the time-out at ss_cold), so vb has
* settled, as it has when the logic launches 8 CK_IN cycles after STOP.
vckr ckr 0 pulse({vdd} 0 0 100p 100p 4.9n 10n)
xckr ckr 0 0 vdda vdda ck_s sky130_fd_sc_hd__inv_2
vgr gr 0 pwl(0 {vdd} 297n {vdd} 297.1n 0 327n 0 327.1n {vdd}
+ 797n {vdd} 797.1n 0 827n 0 827.1n {vdd}
+ 1297n {vdd} 1297.1n 0 1327n 0 1327.1n {vdd}
+ 1797n {vdd} 1797.1n 0 1827n 0 1827.1n {vdd}
+ 2297n {vdd} 2297.1n 0 2327n 0 2327.1n {vdd}
+ 2797n {vdd} 2797.1n 0 2827n 0 2827.1n {vdd}
+ 3297n {vdd} 3297.1n 0 3327n 0 3327.1n {vdd})
xgr gr 0 0 vdda vdda gate sky130_fd_sc_hd__inv_1
xga ck_s gate 0 0 vdda vdda in_a sky130_fd_sc_hd__and2_1
xgb ck_s gate 0 0 vdda vdda in_b sky130_fd_sc_hd__and2_1
xla in_a cka vb vref vbn lo lo lo lo hi vdda 0 vcdl
xlb in_b ckb vref vref vbn lo lo lo lo hi vdda 0 vcdl
xcomb cka ckb cktau vdda 0 combiner
xct cktau 0 0 vdda vdda cktau_b sky130_fd_sc_hd__inv_1
* the logic's flag inputs
xfa cka 0 0 vdda vdda fa sky130_fd_sc_hd__inv_1
xfb ckb 0 0 vdda vdda fb sky130_fd_sc_hd__inv_1

.tran 0.1n 3500n 0 1n
.control
set num_threads=1
save v(cka) v(ckb) v(vtac) v(vdda)
run
let vh = v(vdda)[0]/2
let found = 1

* line B's rising edges before line A's first one after each launch
* (0 under-range, 1 valid, 2 or more over-range)
let nfl = vector(7)
let k = 0
while k < 7
  let tl = k*500e-9 + 297e-9
  let ta = 0
  meas tran ta when v(cka)=$&vh rise=1 td=$&tl
  if ta < tl + 1e-9
    let found = 0
  end
  let cnt = 0
  let m = 1
  while m < 4
    let tb = 0
    meas tran tb when v(ckb)=$&vh rise=$&m td=$&tl
    if tb > tl
      if tb < ta
        let cnt = cnt + 1
      end
    end
    let m = m + 1
  end
  let nfl[k] = cnt
  let k = k + 1
end

* 25 ns reads valid, a missing STOP and a STOP before START (both ended by
* the time-out) read over-range. 55, 60 and 80 ns lie near T at gain code
* 12, so each may read valid or over-range, never under-range, and the
* count must not fall as vtac rises up to the time-out's.
let flags_ok = 1
if nfl[0] ne 1
  let flags_ok = 0
end
if nfl[6] ne 1
  let flags_ok = 0
end
if nfl[1] lt 2
  let flags_ok = 0
end
if nfl[2] lt 2
  let flags_ok = 0
end
if nfl[3] lt 1
  let flags_ok = 0
end
if nfl[3] gt nfl[4]
  let flags_ok = 0
end
if nfl[4] gt nfl[5]
  let flags_ok = 0
end
if nfl[5] gt nfl[1]
  let flags_ok = 0
end
meas tran vt80 max v(vtac) from=2600n to=2790n
let fl_25 = nfl[0]
let fl_nostop = nfl[1]
let fl_stopfirst = nfl[2]
let fl_55 = nfl[3]
let fl_60 = nfl[4]
let fl_80 = nfl[5]
let fl_25b = nfl[6]
echo "flag_25ns = $&fl_25"
echo "flag_nostop = $&fl_nostop"
echo "flag_stopfirst = $&fl_stopfirst"
echo "flag_55ns = $&fl_55"
echo "flag_60ns = $&fl_60"
echo "flag_80ns = $&fl_80"
echo "flag_25ns_after = $&fl_25b"
echo "vtac_80ns_v = $&vt80"
echo "flags_ok = $&flags_ok"
echo "found = $&found"
* the analyses' wall time, and ngspice's own process line from /proc, whose
* user and system clock ticks give its CPU time (scripts/cpu_table.py)
rusage time
shell cat /proc/$$/stat
.endc
.end
