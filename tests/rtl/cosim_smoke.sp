cosim smoke: daprsa_core in ngspice's d_cosim (Icarus), a known count
* Run from the project root after `make -C rtl cosim` (make -C rtl cosim-smoke).
* Clock 100 MHz, edges at 20, 30, ... ns; resets released at 10 ns while the
* clock is stopped; nsamp = 16, so the edges 20..170 ns are counted. `sample`
* stands for the sampler's Q: high over [22, 32] ns every 30 ns, so the
* synchroniser sees a one before the edges 30, 60, ..., 180 ns: six of the
* sixteen counted samples. Expect n_dco = 16, n_y = 6, done = 1, and code 9:
* the LFSR ran 18 edges from its seed (16 counted, 2 to drain the pipeline).

vck   ck   0 pulse(0 1.8 20n 100p 100p 4.9n 10n)
vpor  por  0 pwl(0 0 10n 0 10.1n 1.8)
vrst  rst  0 pwl(0 0 10n 0 10.1n 1.8)
ven   cnt  0 pwl(0 0 12n 0 12.1n 1.8)
vsmp  smp  0 pulse(0 1.8 22n 100p 100p 9.9n 30n)
vhi   hi   0 1.8
vlo   lo   0 0

* analog to digital: one threshold at 0.9 V with no unknown band, as in the
* convert bench, 1 ps delays
abr_in [ck por rst cnt smp hi lo] [d_ck d_por d_rst d_cnt d_smp d_hi d_lo] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* the logic (rtl/cosim/daprsa_cosim.sv): ports in declaration order, each
* vector MSB first: din[19:0] = {nsamp[14:0], sample, en_cnt, rst_n, por_n,
* ckdco} with nsamp = 16 (bit 4); dcnt[29:0] = {n_dco, n_y}; dctl[4:0] =
* {done, code}. The shim takes at most 32 bits a port.
a_lg [d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_hi d_lo d_lo d_lo d_lo
+     d_smp d_cnt d_rst d_por d_ck]
+    [nd14 nd13 nd12 nd11 nd10 nd9 nd8 nd7 nd6 nd5 nd4 nd3 nd2 nd1 nd0
+     ny14 ny13 ny12 ny11 ny10 ny9 ny8 ny7 ny6 ny5 ny4 ny3 ny2 ny1 ny0
+     d_done c3 c2 c1 c0] lg
.model lg d_cosim simulation="ivlng" sim_args=["build/rtl/daprsa_cosim.vvp"]

* digital to analog: 0/1.8 V, 100 ps edges
abr_out [d_done nd4 nd3 nd2 nd1 nd0 ny4 ny3 ny2 ny1 ny0 c3 c2 c1 c0]
+ [done and4 and3 and2 and1 and0 any4 any3 any2 any1 any0 ac3 ac2 ac1 ac0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

.tran 50p 250n
.control
set num_threads=1
run
let h = 0.9
let n = length(time) - 1
let ndco = (v(and0)[n] gt h) + 2*(v(and1)[n] gt h) + 4*(v(and2)[n] gt h) + 8*(v(and3)[n] gt h) + 16*(v(and4)[n] gt h)
let ny = (v(any0)[n] gt h) + 2*(v(any1)[n] gt h) + 4*(v(any2)[n] gt h) + 8*(v(any3)[n] gt h) + 16*(v(any4)[n] gt h)
let code = (v(ac0)[n] gt h) + 2*(v(ac1)[n] gt h) + 4*(v(ac2)[n] gt h) + 8*(v(ac3)[n] gt h)
let dn = v(done)[n] gt h
meas tran tdone when v(done)=0.9 rise=1
let ok = (ndco eq 16) and (ny eq 6) and (dn eq 1) and (code eq 9)
echo "n_dco = $&ndco"
echo "n_y = $&ny"
echo "done = $&dn"
echo "code = $&code"
let tdn = tdone*1e9
echo "t_done_ns = $&tdn"
echo "smoke_ok = $&ok"
.endc
.end
