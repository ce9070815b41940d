buffer_pm: phase margin of the drawn buffer, from its closed-loop response
* The buffer closes its own loop inside the cell, so the loop gain is read
* from the follower's response H = out/inp as T = H/(1 - H). Loads at out:
* a copy of line A's control input (its V-to-I lvt pfet, w=10 l=1, fed
* 5 uA from a kit pfet source) and the TAC's dump current, 14 uA from a kit
* pfet source, with a 50 fF MIM for the dump and T-switch nodes. Three
* operating points: inp = 0.2, 0.45, 0.7 V.
vdd vdda 0 {vdd}
* vbn: 10 uA into the nfet unit diode, as the bias block makes it
iref vdda vbn 10u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input through 1 kOhm, as vtac reaches the buffer from its source
vinp inps 0 dc 0.45 ac 1
rinp inps inp 1k
xbuf inp out vbn vdda 0 buffer
* load 1: line A's control input
iq pq 0 10u
XMqd pq pq vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMqs s1 pq vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin 0 out s1 s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* load 2: the TAC's I_T into out and its dump-side capacitance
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
