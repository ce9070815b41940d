buffer_ac: buffer loop gain with its real load, from the follower's response
* The drawn buffer closes its loop inside the cell, so the loop gain is read
* from H = out/inp as T = H/(1 - H).
vdd vdda 0 {vdd}
iref vdda iref 10u
xbias iref vbn vbp vbpc vdda 0 bias
vrefs vrefs 0 0.2
rref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* input: the hold node's voltage
* the input level through 1 kOhm, as vtac reaches the buffer from its source
vinp inps 0 dc 0.45 ac 1
rinp inps inp 1k
xbuf inp out vbn vdda 0 buffer
* load 1: line A, idle clock (CK_IN low through a kit inverter)
vck ck 0 0
xia ck 0 0 vdda vdda in_a sky130_fd_sc_hd__inv_2
xla in_a cka out vref vbn 0 0 0 0 vdda vdda 0 vcdl
* load 2: the TAC's I_T into out, from a kit pfet mirror (14 uA), and the
* dump and T-switch nodes' capacitance
itr ptr 0 14u
XMtd ptr ptr vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMto out ptr vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCd out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ac dec 40 1 10g
.control
set num_threads=1
save v(out) v(inp)
let nbad = 0
let pm = vector(3)
let fcs = vector(3)
let a0 = vector(3)
let vins = vector(3)
let vins[0] = 0.2
let vins[1] = 0.45
let vins[2] = 0.7
let j = 0
while j < 3
  let vi = vins[j]
  alter vinp dc = $&vi
  run
  let h = v(out)/v(inp)
  let t = h/(1 - h)
  let tm = mag(t)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let np = length(tm)
  * the loop gain at 0.45 V, for the datasheet's plot
  if j = 1
    wrdata loop_gain.txt tdb tph
  end
  * a loop gain that never crosses 0 dB gives no margin at all
  if tm[0] > 1 and tm[np-1] < 1
    let fc = -1
    meas ac fc when tdb=0 fall=1
    if fc > 0
      meas ac phc find tph at=$&fc
      let pm[j] = 180 + phc
      let fcs[j] = fc
      let a0[j] = tdb[0]
    else
      let nbad = nbad + 1
    end
  else
    let nbad = nbad + 1
  end
  let j = j + 1
end
if nbad = 0
  let pm020 = pm[0]
  let pm045 = pm[1]
  let pm070 = pm[2]
  let pmw = vecmin(pm)
  let gbw = fcs[1]/1e6
  let a0w = vecmin(a0)
  echo "pm020_deg = $&pm020"
  echo "pm045_deg = $&pm045"
  echo "pm070_deg = $&pm070"
  echo "pm_deg = $&pmw"
  echo "gbw_mhz = $&gbw"
  echo "a0_db = $&a0w"
else
  echo "loop gain did not cross 0 dB at $&nbad operating points"
end
* the analyses' wall time, and ngspice's own process line from /proc, whose
* user and system clock ticks give its CPU time (scripts/cpu_table.py)
rusage time
shell cat /proc/$$/stat
.endc
.end
