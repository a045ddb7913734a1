* Dart-Stretch top level
* The analog macro (dart_analog) with the control logic beside it, run in ngspice through d_cosim, and
* the output drivers.
.subckt dart_top VDD VSS IREF CLK CAPTURE RST_N CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OVF UNF DONE MISS STOP

* Analog macro
XANALOG VDD VSS IREF CLK CAPTURE RST_N accept hold chg clk_logic capture_rx rst_n_rx gate accept_held
+ seen cmp dart_analog

* Control logic
* Thresholds at vdd/2 and 10 ps delays: default bridges pass each edge through UNKNOWN and count it twice.
* The logic's 250 ps delay is longer than the 200 ps longest step of the benches, so d_cosim never has to
* cut back a step that Icarus has already run past (ngspice reports a time reversal then).
* No bridge output drives a switch: the logic's outputs only open the latch's set gate, hold the reset
* switch open and start the recharge. The operating point is taken before the logic's first event, with
* every logic output low, which is the idle state: latch clear, reset switch closed, sink dumped.
* The logic reads SEEN, the edge path's held sample of the gate latch, which also clears it at E0. It also reads the
* held enable of the set gate, because a capture just after accept rises can set the latch late, when
* accept_held arrives inside the edge pulse; the logic drops such a capture.
.model dart_receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model dart_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model dart_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dart_ctrl.vvp"] delay=250p
ARECEIVE [clk_logic capture_rx rst_n_rx cmp gate accept_held seen]
+ [clk_d capture_d rst_n_d cmp_d gate_d accept_held_d seen_d] dart_receiver
ALOGIC [clk_d capture_d rst_n_d cmp_d gate_d accept_held_d seen_d]
+ [accept_d hold_d chg_d code5_d code4_d code3_d code2_d code1_d code0_d ovf_d unf_d done_d miss_d stop_d]
+ dart_logic
ADRIVE [accept_d hold_d chg_d code5_d code4_d code3_d code2_d code1_d code0_d ovf_d unf_d done_d miss_d stop_d]
+ [accept hold chg code5_l code4_l code3_l code2_l code1_l code0_l ovf_l unf_l done_l miss_l stop_l]
+ dart_driver

* Output drivers
XDCODE5 code5_l VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_1
XDCODE4 code4_l VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_1
XDCODE3 code3_l VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_1
XDCODE2 code2_l VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_1
XDCODE1 code1_l VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_1
XDCODE0 code0_l VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_1
XDOVF ovf_l VSS VSS VDD VDD OVF sky130_fd_sc_hd__buf_1
XDUNF unf_l VSS VSS VDD VDD UNF sky130_fd_sc_hd__buf_1
XDDONE done_l VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1
XDMISS miss_l VSS VSS VDD VDD MISS sky130_fd_sc_hd__buf_1
XDSTOP stop_l VSS VSS VDD VDD STOP sky130_fd_sc_hd__buf_1
.ends dart_top
