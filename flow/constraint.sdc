# daprsa digital: clocks, ports and exceptions

# daprsa_logic alone as the top has no ck_in port
set digital_top [expr {[llength [get_ports -quiet ck_in]] > 0}]

# oscillator clock
# The oscillator's shortest period is 6 ns. We time the logic at 5 ns to
# keep a margin for the period's spread.
create_clock -name ckdco -period 5.0 [get_ports ckdco]

if {$digital_top} {
    create_clock -name ck_in -period 10.0 [get_ports ck_in]

    # Both gated copies of CK_IN leave for the delay lines. Their insertion
    # delay is bounded, so the launch edge stays inside its CK_IN cycle. The
    # skew between them adds a fixed offset to tau, which the offset trim
    # removes.
    set line_clocks [get_ports {ck_in_a ck_in_b}]
    set_output_delay 0.0 -clock ck_in $line_clocks
    set_max_delay 3.0 -ignore_clock_latency -from [get_ports ck_in] -to $line_clocks
    set_false_path -hold -to $line_clocks

    # START, STOP and the lines' outputs clock the edge detectors. They have
    # no period of their own; 10 ns is the fastest that cka and ckb repeat.
    create_clock -name start -period 10.0 [get_ports start]
    create_clock -name stop -period 10.0 [get_ports stop]
    create_clock -name cka -period 10.0 [get_ports cka]
    create_clock -name ckb -period 10.0 [get_ports ckb]

    # The detectors' flops are read only through two-flop synchronisers once
    # they are static, and START into the STOP flop and ckb into the cka
    # flops are meant to race. No path among these clocks has a bound.
    set_clock_groups -asynchronous -group {ck_in ckdco} \
        -group start -group stop -group cka -group ckb
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers, loads and electrical limits
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 12 [current_design]
set_max_transition 1.0 [current_design]

# cktau is asynchronous to ckdco: the sampler and the synchroniser flop after
# it resolve metastability, and the wire delay only moves every sample's
# phase by the same amount. A bound keeps the wire short, and hold has no
# meaning here.
set_input_delay 0.0 -clock ckdco [get_ports cktau]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports cktau]
set_false_path -hold -from [get_ports cktau]

# code goes to the oscillator's bank, which takes a change after the rising
# edge and must have it a nanosecond before the next one. ckdco's edge at
# the port is the oscillator's own, so the budget counts from there.
set_output_delay -max 1.0 -clock ckdco [get_ports {code[*]}]
set_output_delay -min 0.0 -clock ckdco [get_ports {code[*]}]

if {$digital_top} {
    # host side, on CK_IN
    set host_inputs [get_ports {req wr addr[*] wdata[*]}]
    set_input_delay -max 2.0 -clock ck_in $host_inputs
    set_input_delay -min 0.0 -clock ck_in $host_inputs
    set host_outputs [get_ports {result_a[*] result_b[*] result_sel busy
        c0[*] c1[*] c2[*] c3[*] trim[*] otrim[*] arm en}]
    set_output_delay -max 2.0 -clock ck_in $host_outputs
    set_output_delay -min 0.0 -clock ck_in $host_outputs

    # por_n clears at once and is released through a synchroniser on CK_IN;
    # the counters' copy is released while ckdco is stopped. A bound of one
    # CK_IN period, and no hold or removal check.
    set_input_delay 0.0 -clock ck_in [get_ports por_n]
    set_max_delay 10.0 -ignore_clock_latency -from [get_ports por_n]
    set_false_path -hold -from [get_ports por_n]

    # Between CK_IN and ckdco every signal (en_cnt, the counters' reset,
    # nsamp and the counts) is set while the receiving side ignores it and
    # held until it is used, and done is taken through a synchroniser. One
    # ckdco period bounds each crossing; hold has no meaning here.
    set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ck_in] -to [get_clocks ckdco]
    set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ckdco] -to [get_clocks ck_in]
    set_false_path -hold -from [get_clocks ck_in] -to [get_clocks ckdco]
    set_false_path -hold -from [get_clocks ckdco] -to [get_clocks ck_in]
} else {
    # Both resets, en_cnt and nsamp are set while ckdco is stopped and held
    # through the conversion, so no edge ever meets their change. They keep
    # a bound of one period and no hold or removal check.
    set static_inputs [get_ports {por_n rst_n en_cnt nsamp[*]}]
    set_input_delay 0.0 -clock ckdco $static_inputs
    set_max_delay 5.0 -ignore_clock_latency -from $static_inputs
    set_false_path -hold -from $static_inputs

    # done and the counts are read once the counters hold, asynchronously to
    # ckdco. They keep a bound of one period from the registers' clock and
    # no hold check.
    set read_outputs [get_ports {n_y[*] n_dco[*] done}]
    set_output_delay 0.0 -clock ckdco $read_outputs
    set_max_delay 5.0 -ignore_clock_latency -to $read_outputs
    set_false_path -hold -to $read_outputs
}
