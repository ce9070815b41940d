* combiner: rising-edge set/reset of the two delayed clocks.
*
* ports: cka    line A's output: its rising edge resets cktau
*        ckb    line B's output: its rising edge sets cktau
*        cktau  duty-cycle output, high from ckb's rising edge to cka's
*        vdda vssa
*
* Each input's rising edge makes a short low pulse (NAND of the input and
* its delayed inverse, about 0.5 ns through clkdlybuf4s50); the pulses drive
* a NAND-NAND latch. A 0.16 ns pulse (clkdlybuf4s15) flipped the latch alone
* but missed sets in the whole chain (docs/failures.md).
* The reset pulse also blocks the set pulse (a third input of the set
* NAND), so on coincident or overlapping edges the reset wins and cktau
* stays low; a set pulse that outlasts a reset pulse sets cktau when the
* reset ends. Pulses of 0.3 to 9.5 ns pass at 100 MHz: the latch flips in
* two gate delays, and each pulse ends well before the next edge.
* Both paths have the same gates (inverter, delay buffer, NAND pulse, one
* latch NAND to cktau's side), so set and reset delays nearly match; the
* reset path has one more latch NAND.
.subckt combiner cka ckb cktau vdda vssa
* --- reset pulse from cka's rising edge ------------------------------------
xia cka vssa vssa vdda vdda cka_n sky130_fd_sc_hd__inv_1
xda cka_n vssa vssa vdda vdda cka_nd sky130_fd_sc_hd__clkdlybuf4s50_1
xpa cka cka_nd vssa vssa vdda vdda rst_n sky130_fd_sc_hd__nand2_1
* --- set pulse from ckb's rising edge, blocked while rst_n is low ------------
xib ckb vssa vssa vdda vdda ckb_n sky130_fd_sc_hd__inv_1
xdb ckb_n vssa vssa vdda vdda ckb_nd sky130_fd_sc_hd__clkdlybuf4s50_1
xpb ckb ckb_nd rst_n vssa vssa vdda vdda set_n sky130_fd_sc_hd__nand3_1
* --- NAND-NAND latch: q high after set_n, low after rst_n -------------------
xl1 set_n qn vssa vssa vdda vdda q sky130_fd_sc_hd__nand2_1
xl2 rst_n q vssa vssa vdda vdda qn sky130_fd_sc_hd__nand2_1
* --- output buffer: drives the sampler and a logic input, keeps the latch
* node lightly loaded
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
