buffer_tran: buffer settling and input range with its load
* The hold node's charge: inp ramps from vref to 0.7 V in 50 ns (as C_H
* charges), then holds; I_T (14 uA) is steered into out at the end of the
* ramp, as the TAC does. Then inp steps through 0.15 .. 0.8 V for the range.
vdd vdda 0 {vdd}
iref vdda iref 10u
xbias iref vbn vbp vbpc vdda 0 bias
vrefs vrefs 0 0.2
rref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vin inp 0 pwl(0 0.2 200n 0.2 250n 0.7 1200n 0.7 1201n 0.15 1500n 0.15 1501n 0.2
+ 1800n 0.2 1801n 0.45 2100n 0.45 2101n 0.8 2400n 0.8)
xbuf inp out vbn vdda 0 buffer
* load: line A, idle clock
vck ck 0 0
xia ck 0 0 vdda vdda in_a sky130_fd_sc_hd__inv_2
xla in_a cka out vref vbn 0 0 0 0 vdda vdda 0 vcdl
* TAC output side: a kit pfet source of 14 uA, steered by kit-size switches
* either into out (the dump, held at vb) or into a node held at 0.45 V
itr ptr 0 14u
XMtd ptr ptr vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMto src ptr vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vst st 0 pwl(0 0 250n 0 250.1n {vdd})
xist st 0 0 vdda vdda stb sky130_fd_sc_hd__inv_1
XMsd out stb src vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsc chg st src vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vchg chg 0 0.45
cdump out 0 50f
.tran 0.2n 2400n
.control
set num_threads=1
save v(inp) v(out) i(vdd)
run
let e = v(out) - v(inp)
* settling: the error at 300 ns after the hold starts, against its final value
meas tran e300 find e at=550n
meas tran efin find e at=1190n
let settle = abs(e300 - efin)*1000
* static error across the range, I_T flowing into out
meas tran e015 find e at=1490n
meas tran e020 find e at=1790n
meas tran e045 find e at=2090n
meas tran e080 find e at=2390n
let offs = vector(5)
let offs[0] = abs(e015)
let offs[1] = abs(e020)
let offs[2] = abs(e045)
let offs[3] = abs(efin)
let offs[4] = abs(e080)
let offmax = vecmax(offs)*1000
let e015mv = e015*1000
let e080mv = e080*1000
let e070mv = efin*1000
echo "settle_mv = $&settle"
echo "err015_mv = $&e015mv"
echo "err070_mv = $&e070mv"
echo "err080_mv = $&e080mv"
echo "range_err_mv = $&offmax"
.endc
.end
