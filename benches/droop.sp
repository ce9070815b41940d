droop: hold droop of vtac over 300 us, and the armed wait before START
* bias, tac, buffer and line A (its control input is the load on vb); CK_IN
* idle, held low by its kit inverter. Three arm cycles, code 16:
*   A  1 us armed wait, 2 ns interval, 300 us hold
*   B  300 us armed wait, 2 ns interval (compared with A at the same point)
*   C  1 us armed wait, 50 ns interval, 300 us hold
* Each hold is read from 1 us after STOP (buffer settled) to 300 us later.
vdd vdda 0 {vdd}
iref vdda iref 10u
xbias iref vbn vbp vbpc vdda 0 bias
* vref 0.2 V through 1 kOhm, decoupled by 1 pF on chip as in the macro
vrefs vrefs 0 0.2
rref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* trim code 16, near mid-range
* trim code 16 (trim4 high), static levels through kit inverters
vthi thi 0 {vdd}
vtlo tlo 0 0
xdt4 tlo 0 0 vdda vdda trim4 sky130_fd_sc_hd__inv_1
xdt0 thi 0 0 vdda vdda trim0 sky130_fd_sc_hd__inv_1
xdt1 thi 0 0 vdda vdda trim1 sky130_fd_sc_hd__inv_1
xdt2 thi 0 0 vdda vdda trim2 sky130_fd_sc_hd__inv_1
xdt3 thi 0 0 vdda vdda trim3 sky130_fd_sc_hd__inv_1
* START, STOP and arm: 100 ps edges into kit inverters (sources inverted)
*   arm  0-0.2 us, 302.5-302.7 us, 604-604.2 us
*   START 1.2 us, 602.7 us, 605.2 us; STOP 2 ns, 2 ns and 50 ns later
vsa sa 0 pwl(0 {vdd} 1.2u {vdd} 1.2001u 0 1.21u 0 1.2101u {vdd}
+ 602.7u {vdd} 602.7001u 0 602.71u 0 602.7101u {vdd}
+ 605.2u {vdd} 605.2001u 0 605.21u 0 605.2101u {vdd})
vso so 0 pwl(0 {vdd} 1.202u {vdd} 1.2021u 0 1.212u 0 1.2121u {vdd}
+ 602.702u {vdd} 602.7021u 0 602.712u 0 602.7121u {vdd}
+ 605.25u {vdd} 605.2501u 0 605.26u 0 605.2601u {vdd})
var ar 0 pwl(0 0 0.2u 0 0.2001u {vdd} 302.5u {vdd} 302.5001u 0 302.7u 0 302.7001u {vdd}
+ 604u {vdd} 604.0001u 0 604.2u 0 604.2001u {vdd})
xis sa 0 0 vdda vdda start sky130_fd_sc_hd__inv_1
xip so 0 0 vdda vdda stop sky130_fd_sc_hd__inv_1
xia ar 0 0 vdda vdda arm sky130_fd_sc_hd__inv_1
xtac start stop arm trim0 trim1 trim2 trim3 trim4 vref vb vbp vbpc vtac vdda 0 tac
xbuf vtac vb vbn vdda 0 buffer
* line A as the buffer's load, CK_IN idle (low)
xck 0 0 0 vdda vdda in_a sky130_fd_sc_hd__inv_2
xla in_a cka vb vref vbn 0 0 0 0 vdda vdda 0 vcdl
.tran 100n 906.3u
.control
set num_threads=1
save v(vtac) v(vb)
run
meas tran va0 find v(vtac) at=2.2u
meas tran va1 find v(vtac) at=302.2u
meas tran vb0 find v(vtac) at=603.7u
meas tran vc0 find v(vtac) at=606.3u
meas tran vc1 find v(vtac) at=906.3u
meas tran vw find v(vtac) at=602.6u
let d2 = abs(va1 - va0)*1000
let d50 = abs(vc1 - vc0)*1000
let dw = (vb0 - va0)*1000
let dmax = max(d2, d50)
* checks: each conversion charged (2 ns: above vref; 50 ns: 0.2 V above) and
* C_H sat at vref through the long armed wait; otherwise the figures are void
let ok = (va0 gt 0.21) & (vb0 gt 0.21) & (vc0 gt 0.4) & (abs(vw - 0.2) lt 0.005)
if ok = 0
  echo "conversions did not all charge or reset: va0 $&va0 vb0 $&vb0 vc0 $&vc0 vw $&vw"
  let dmax = 1e3
end
echo "vtac_2ns_v = $&va0"
echo "vtac_50ns_v = $&vc0"
echo "droop_2ns_mv = $&d2"
echo "droop_50ns_mv = $&d50"
echo "armwait_mv = $&dw"
echo "droop_mv = $&dmax"
* the analyses' wall time, and ngspice's own process line from /proc, whose
* user and system clock ticks give its CPU time (scripts/cpu_table.py)
rusage time
shell cat /proc/$$/stat
.endc
.end
