* combiner: rising-edge set/reset latch, cktau high from ckb's edge to cka's
.subckt combiner cka ckb cktau vdda vssa

* --- reset pulse from cka's rising edge ------------------------------------
* The pulse is about 0.5 ns wide. A 0.16 ns pulse (clkdlybuf4s15) flipped
* the latch alone but missed sets in the whole chain.
xia cka vssa vssa vdda vdda cka_n sky130_fd_sc_hd__inv_1
xda cka_n vssa vssa vdda vdda cka_nd sky130_fd_sc_hd__clkdlybuf4s50_1
xpa cka cka_nd vssa vssa vdda vdda rst_n sky130_fd_sc_hd__nand2_1

* --- set pulse from ckb's rising edge, blocked while rst_n is low ------------
* The same gates as the reset path, so set and reset delays nearly match.
* On coincident or overlapping edges the reset wins and cktau stays low; a
* set pulse that outlasts a reset pulse sets cktau when the reset ends.
xib ckb vssa vssa vdda vdda ckb_n sky130_fd_sc_hd__inv_1
xdb ckb_n vssa vssa vdda vdda ckb_nd sky130_fd_sc_hd__clkdlybuf4s50_1
xpb ckb ckb_nd rst_n vssa vssa vdda vdda set_n sky130_fd_sc_hd__nand3_1

* --- NAND-NAND latch: q high after set_n, low after rst_n -------------------
* Pulses of 0.3 to 9.5 ns pass at 100 MHz: the latch flips in two gate
* delays, and each pulse ends well before the next edge.
xl1 set_n qn vssa vssa vdda vdda q sky130_fd_sc_hd__nand2_1
xl2 rst_n q vssa vssa vdda vdda qn sky130_fd_sc_hd__nand2_1

* --- output buffer ----------------------------------------------------------
* drives the sampler and a logic input, so the latch node stays lightly loaded
xo q vssa vssa vdda vdda cktau sky130_fd_sc_hd__buf_2
Cw_cka_n cka_n vssa 1f $ estimated wire load
Cw_cka_nd cka_nd vssa 1f $ estimated wire load
Cw_ckb_n ckb_n vssa 1f $ estimated wire load
Cw_ckb_nd ckb_nd vssa 1f $ estimated wire load
Cw_rst_n rst_n vssa 2f $ estimated wire load
Cw_set_n set_n vssa 1f $ estimated wire load
Cw_q q vssa 1f $ estimated wire load
Cw_qn qn vssa 1f $ estimated wire load
.ends combiner
