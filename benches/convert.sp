convert: the whole macro converts one 25 ns interval with nsamp = 64 samples
.include cells/daprsa.spice

* analog supply, measured alone
vdd vdda 0 {vdd}
* digital supply: drivers, sampler, code buffers
vdd_d vccd 0 {vdd}
* 10 uA into the bias diode, from its own supply
vdd_i vddi 0 {vdd}
iref vddi iref 10u
* 0.2 V reference through 1 kOhm
vref_s vref_s 0 0.2
rref vref_s vref 1k

* conversion timing
* CK_IN is held static through the charge and launched into both empty
* lines 8 cycles after STOP, and the oscillator starts 20 cycles later, as
* in the product's control. cktau's width settles about 110 ns after the
* launch, so the hold window is the last 6 periods before en.
.param nsamp = 64
.param t_launch = 205n
.param t_en = {t_launch + 200n}
.param t_hold = {t_en - 60n}
.param t_cnt = {t_en - 10n}
.param t_bound = {t_en + (nsamp + 2) * 40n}
.csparam nsamp = {nsamp}
.csparam t_launch = {t_launch}
.csparam t_hold = {t_hold}
.csparam t_en = {t_en}
.csparam t_cnt = {t_cnt}

* CK_IN, 100 MHz, 100 ps edges, into two equal kit inverters (one a line)
vck_s ck_s 0 pulse({vdd} 0 {t_launch} 100p 100p 4.9n 10n)
xdcka ck_s 0 0 vccd vccd ck_a sky130_fd_sc_hd__inv_2
xdckb ck_s 0 0 vccd vccd ck_b sky130_fd_sc_hd__inv_2

* arm, START, STOP: 100 ps edges into kit inverters (the sources are inverted)
varm_s arm_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 50n 0 50.1n {vdd})
xdarm arm_s 0 0 vccd vccd arm sky130_fd_sc_hd__inv_2
vstart_s start_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd})
xdstart start_s 0 0 vccd vccd start sky130_fd_sc_hd__inv_2
vstop_s stop_s 0 pwl(0 {vdd} 125n {vdd} 125.1n 0 135n 0 135.1n {vdd})
xdstop stop_s 0 0 vccd vccd stop sky130_fd_sc_hd__inv_2

* trim code 0, static, through kit inverters: the lowest TAC gain keeps
* 25 ns well inside one clock period at every corner (tau/T about 0.25-0.45),
* so cktau's pulses stay whole; err does not depend on the code
vthi thi 0 {vdd}
xdt0 thi 0 0 vccd vccd trim0 sky130_fd_sc_hd__inv_2
xdt1 thi 0 0 vccd vccd trim1 sky130_fd_sc_hd__inv_2
xdt2 thi 0 0 vccd vccd trim2 sky130_fd_sc_hd__inv_2
xdt3 thi 0 0 vccd vccd trim3 sky130_fd_sc_hd__inv_2
xdt4 thi 0 0 vccd vccd trim4 sky130_fd_sc_hd__inv_2

* line B's offset trim at mid-code 16, as line A's
vtlo tlo 0 0
xdo0 thi 0 0 vccd vccd otrim0 sky130_fd_sc_hd__inv_2
xdo1 thi 0 0 vccd vccd otrim1 sky130_fd_sc_hd__inv_2
xdo2 thi 0 0 vccd vccd otrim2 sky130_fd_sc_hd__inv_2
xdo3 thi 0 0 vccd vccd otrim3 sky130_fd_sc_hd__inv_2
xdo4 tlo 0 0 vccd vccd otrim4 sky130_fd_sc_hd__inv_2

* oscillator enable through a kit inverter
ven_s en_s 0 pwl(0 {vdd} {t_en} {vdd} {t_en + 0.1n} 0)
xden en_s 0 0 vccd vccd en sky130_fd_sc_hd__inv_2

* the macro
xdut start stop arm trim0 trim1 trim2 trim3 trim4 otrim0 otrim1 otrim2 otrim3 otrim4
+ ck_a ck_b en code0 code1 code2 code3 iref vref cktau ckdco cka ckb vtac vb vdda 0 daprsa
* the range flags' inputs in the logic
xfa cka 0 0 vccd vccd fa sky130_fd_sc_hd__inv_1
xfb ckb 0 0 vccd vccd fb sky130_fd_sc_hd__inv_1

* the sampler: the kit's static flop, on the digital supply
xsmp ckdco cktau 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1

* ---- conversion logic in d_cosim (rtl/cosim/daprsa_cosim.sv) ----
* resets and count enable from the bench, as the control logic gives them:
* released and set while the oscillator is stopped
vpor_s por_a 0 pwl(0 0 10n 0 10.1n {vdd})
vrst_s rst_a 0 pwl(0 0 {t_en - 20n} 0 {t_en - 19.9n} {vdd})
vcnt_s cnt_a 0 pwl(0 0 {t_cnt} 0 {t_cnt + 0.1n} {vdd})

* nsamp, static bits
vns0  ns0  0 {vdd * (floor(nsamp / 1) - 2 * floor(nsamp / 2))}
vns1  ns1  0 {vdd * (floor(nsamp / 2) - 2 * floor(nsamp / 4))}
vns2  ns2  0 {vdd * (floor(nsamp / 4) - 2 * floor(nsamp / 8))}
vns3  ns3  0 {vdd * (floor(nsamp / 8) - 2 * floor(nsamp / 16))}
vns4  ns4  0 {vdd * (floor(nsamp / 16) - 2 * floor(nsamp / 32))}
vns5  ns5  0 {vdd * (floor(nsamp / 32) - 2 * floor(nsamp / 64))}
vns6  ns6  0 {vdd * (floor(nsamp / 64) - 2 * floor(nsamp / 128))}
vns7  ns7  0 {vdd * (floor(nsamp / 128) - 2 * floor(nsamp / 256))}
vns8  ns8  0 {vdd * (floor(nsamp / 256) - 2 * floor(nsamp / 512))}
vns9  ns9  0 {vdd * (floor(nsamp / 512) - 2 * floor(nsamp / 1024))}
vns10 ns10 0 {vdd * (floor(nsamp / 1024) - 2 * floor(nsamp / 2048))}
vns11 ns11 0 {vdd * (floor(nsamp / 2048) - 2 * floor(nsamp / 4096))}
vns12 ns12 0 {vdd * (floor(nsamp / 4096) - 2 * floor(nsamp / 8192))}
vns13 ns13 0 {vdd * (floor(nsamp / 8192) - 2 * floor(nsamp / 16384))}
vns14 ns14 0 {vdd * (floor(nsamp / 16384) - 2 * floor(nsamp / 32768))}

* d_cosim takes the ports in declaration order, each vector MSB first
* (rtl/cosim/daprsa_cosim.sv): din = {nsamp[14:0], sample, en_cnt, rst_n,
* por_n, ckdco}; dcnt = {n_dco, n_y}; dctl = {done, code}.
* One threshold at mid-supply, with no unknown band: Icarus takes 0-to-X and
* X-to-1 as two rising edges, so a band would count one slow ckdco edge twice.
abr_in [ns14 ns13 ns12 ns11 ns10 ns9 ns8 ns7 ns6 ns5 ns4 ns3 ns2 ns1 ns0
+ q cnt_a rst_a por_a ckdco]
+ [d_ns14 d_ns13 d_ns12 d_ns11 d_ns10 d_ns9 d_ns8 d_ns7 d_ns6 d_ns5 d_ns4 d_ns3 d_ns2 d_ns1 d_ns0
+ d_q d_cnt d_rst d_por d_ck] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [d_ns14 d_ns13 d_ns12 d_ns11 d_ns10 d_ns9 d_ns8 d_ns7 d_ns6 d_ns5 d_ns4 d_ns3 d_ns2 d_ns1 d_ns0
+ d_q d_cnt d_rst d_por d_ck]
+ [d_n14 d_n13 d_n12 d_n11 d_n10 d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0
+  d_y14 d_y13 d_y12 d_y11 d_y10 d_y9 d_y8 d_y7 d_y6 d_y5 d_y4 d_y3 d_y2 d_y1 d_y0
+  d_done d_c3 d_c2 d_c1 d_c0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/daprsa_cosim.vvp"]
abr_out [d_n14 d_n13 d_n12 d_n11 d_n10 d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0
+  d_y14 d_y13 d_y12 d_y11 d_y10 d_y9 d_y8 d_y7 d_y6 d_y5 d_y4 d_y3 d_y2 d_y1 d_y0
+  d_done d_c3 d_c2 d_c1 d_c0]
+ [n14 n13 n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0
+  y14 y13 y12 y11 y10 y9 y8 y7 y6 y5 y4 y3 y2 y1 y0 done cl3 cl2 cl1 cl0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
* code bits to the oscillator through kit buffers
xbc0 cl0 0 0 vccd vccd code0 sky130_fd_sc_hd__buf_1
xbc1 cl1 0 0 vccd vccd code1 sky130_fd_sc_hd__buf_1
xbc2 cl2 0 0 vccd vccd code2 sky130_fd_sc_hd__buf_1
xbc3 cl3 0 0 vccd vccd code3 sky130_fd_sc_hd__buf_1

* The run stops once done has risen (stop when). The bound allows 40 ns a
* sample, above the longest period at every corner.
* edge numerics of the convergence table (doc/convergence.md)
.option klu reltol=5e-4 trtol=1
.tran 50p {t_bound} 0 50p
.control
set num_threads=1
stop when v(done) gt 1.0
save v(cktau) v(done) v(ckdco) v(vdda) i(vdd) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7)
+ v(y8) v(y9) v(y10) v(y11) v(y12) v(y13) v(y14) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5)
+ v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14)
+ v(xdut.xtac.chg) v(xdut.xtac.gin) v(xdut.xtac.gout) v(xdut.xtac.gtie)
run
let last = length(time) - 1
let vsup = v(vdda)[last]
let h = 0.9
let cnt_ny = 0
let cnt_ndco = 0
let cnt_ny = cnt_ny + 1 * (v(y0)[last] gt h) + 2 * (v(y1)[last] gt h) + 4 * (v(y2)[last] gt h)
let cnt_ny = cnt_ny + 8 * (v(y3)[last] gt h) + 16 * (v(y4)[last] gt h) + 32 * (v(y5)[last] gt h)
let cnt_ny = cnt_ny + 64 * (v(y6)[last] gt h) + 128 * (v(y7)[last] gt h) + 256 * (v(y8)[last] gt h)
let cnt_ny = cnt_ny + 512 * (v(y9)[last] gt h) + 1024 * (v(y10)[last] gt h) + 2048 * (v(y11)[last] gt h)
let cnt_ny = cnt_ny + 4096 * (v(y12)[last] gt h) + 8192 * (v(y13)[last] gt h) + 16384 * (v(y14)[last] gt h)
let cnt_ndco = cnt_ndco + 1 * (v(n0)[last] gt h) + 2 * (v(n1)[last] gt h) + 4 * (v(n2)[last] gt h)
let cnt_ndco = cnt_ndco + 8 * (v(n3)[last] gt h) + 16 * (v(n4)[last] gt h) + 32 * (v(n5)[last] gt h)
let cnt_ndco = cnt_ndco + 64 * (v(n6)[last] gt h) + 128 * (v(n7)[last] gt h) + 256 * (v(n8)[last] gt h)
let cnt_ndco = cnt_ndco + 512 * (v(n9)[last] gt h) + 1024 * (v(n10)[last] gt h) + 2048 * (v(n11)[last] gt h)
let cnt_ndco = cnt_ndco + 4096 * (v(n12)[last] gt h) + 8192 * (v(n13)[last] gt h) + 16384 * (v(n14)[last] gt h)
echo "cnt_ny = $&cnt_ny"
echo "cnt_ndco = $&cnt_ndco"
echo "vsup = $&vsup"
echo "nsamp = $&nsamp"
echo "t_launch = $&t_launch"
echo "t_hold = $&t_hold"
echo "t_en = $&t_en"
echo "t_cnt = $&t_cnt"
* power of vdda alone over the conversion: oscillator on, lines clocked
meas tran tdone when v(done)=0.9 rise=1
meas tran ivdd avg i(vdd) from=$&t_en to=tdone
let power_mw = -ivdd * vsup * 1000
echo "power_mw = $&power_mw"
* the TAC's end of charge (R3): after STOP, I_T steered to the dump (chg
* falls), inner switch opens (gin falls), outer opens (gout falls), middle
* node tied to vb (gtie rises); times in ns from STOP's source edge
meas tran ev1 when v(xdut.xtac.chg)=0.9 fall=1 td=125n
meas tran ev2 when v(xdut.xtac.gin)=0.9 fall=1 td=125n
meas tran ev3 when v(xdut.xtac.gout)=0.9 fall=1 td=125n
meas tran ev4 when v(xdut.xtac.gtie)=0.9 rise=1 td=125n
let ev1_ns = (ev1 - 125n) * 1e9
let ev2_ns = (ev2 - 125n) * 1e9
let ev3_ns = (ev3 - 125n) * 1e9
let ev4_ns = (ev4 - 125n) * 1e9
let ev_order = (ev1 lt ev2) * (ev2 lt ev3) * (ev3 lt ev4)
echo "ev1_ns = $&ev1_ns"
echo "ev2_ns = $&ev2_ns"
echo "ev3_ns = $&ev3_ns"
echo "ev4_ns = $&ev4_ns"
echo "ev_order = $&ev_order"
wrdata convert_wave.txt v(cktau) v(done) v(ckdco)
* the analyses' wall time, and ngspice's own process line from /proc, whose
* user and system clock ticks give its CPU time (scripts/cpu_table.py)
rusage time
shell cat /proc/$$/stat
.endc
.end
