dco_kick: the oscillator's kick on the shared bias gates
* bias alone (no other block on vbn, vbp) with the dco running at code 0,
* its fastest; the bias gates' peak-to-peak ripple over 400 ns of steady run
vdd vdda 0 {vdd}
vsup vsup 0 1.8
iref vsup iref 10u
xbias iref vbn vbp vbpc vdda 0 bias
ven enb 0 pulse({vdd} 0 10n 100p 100p 2u 4u)
xen enb 0 0 vdda vdda en sky130_fd_sc_hd__inv_1
xc0 vdda 0 0 vdda vdda cb sky130_fd_sc_hd__inv_1
xc1 cb 0 0 vdda vdda c0 sky130_fd_sc_hd__buf_1
xdut en c0 c0 c0 c0 vbn vbp ckdco vdda 0 dco
xsmp ckdco 0 0 0 vdda vdda q sky130_fd_sc_hd__dfxtp_1
xlg ckdco 0 0 vdda vdda lg sky130_fd_sc_hd__inv_1
.tran 20p 600n 0 0.1n
.control
set num_threads=1
save v(vbn) v(vbp) v(ckdco) v(vdda)
run
let vh = v(vdda)[0]/2
let found = 1
let tl = 0
meas tran tl when v(ckdco)=$&vh rise=20
if tl < 100e-9
  let found = 0
end
meas tran nmax max v(vbn) from=200n to=600n
meas tran nmin min v(vbn) from=200n to=600n
meas tran pmax max v(vbp) from=200n to=600n
meas tran pmin min v(vbp) from=200n to=600n
meas tran nidle avg v(vbn) from=5n to=9n
meas tran navg avg v(vbn) from=200n to=600n
let npp = (nmax - nmin)*1e3
let ppp = (pmax - pmin)*1e3
let nshift = (navg - nidle)*1e3
echo "vbn_pp_mv = $&npp"
echo "vbp_pp_mv = $&ppp"
echo "vbn_shift_mv = $&nshift"
echo "found = $&found"
.endc
.end
