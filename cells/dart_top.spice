* Dart-Stretch top level
.subckt dart_top VDD VSS IREF CLK CAPTURE RST_N CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OVF UNF DONE MISS STOP

* Input receivers
* CLK and CAPTURE go through the same cell and load, so the discharge starts and ends with equal delays.
* A clock buffer keeps its rise and fall delays within 21 ps of each other at ss_cold (buf_2: 62 ps),
* so a capture 60 ps from a falling clock edge still falls on the right side of it.
XRCLK CLK VSS VSS VDD VDD clk_rx sky130_fd_sc_hd__clkbuf_2
XRCAP CAPTURE VSS VSS VDD VDD capture_rx sky130_fd_sc_hd__clkbuf_2
XRRST RST_N VSS VSS VDD VDD rst_n_rx sky130_fd_sc_hd__clkbuf_2
XRLAT CLK VSS VSS VDD VDD clk_latch sky130_fd_sc_hd__clkbuf_4

* Ramp core
XSINK VDD VSS IREF ng nb nc dis_g dis_b_g ramp ipd dart_sink
XSOURCE VDD VSS ipd pg pb pc chg_g chg_b_g ramp dart_source
XBIAS VDD VSS ng pg nb nc pb pc vstart nt dart_bias
XRESET VDD VSS rst_g rst_b_g ramp vstart dart_reset
XCAP ramp VSS dart_cap

* Comparator and SR latch
XLATCH VDD VSS ramp vstart clk_latch nt outp outn dart_latch
XSRP outn cmp_b VSS VSS VDD VDD cmp sky130_fd_sc_hd__nand2_1
XSRN outp cmp VSS VSS VDD VDD cmp_b sky130_fd_sc_hd__nand2_1

* Control logic
* Thresholds at vdd/2 and 10 ps delays: default bridges pass each edge through UNKNOWN and count it twice.
* The logic's 50 ps delay is longer than the 20 ps longest step of the benches, so d_cosim never has to
* cut back a step that Icarus has already run past (ngspice reports a time reversal then).
* Each switch complement comes from an inverting bridge on the same logic signal, so both edges of a pair
* leave together. The operating point is taken before the logic's first event, with every logic output
* low: the switches are then in their idle state, the reset switch closed.
.model dart_receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model dart_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model dart_driver_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=50p t_fall=50p
.model dart_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dart_ctrl.vvp"] delay=50p
ARECEIVE [clk_rx capture_rx rst_n_rx cmp] [clk_d capture_d rst_n_d cmp_d] dart_receiver
ALOGIC [clk_d capture_d rst_n_d cmp_d]
+ [dis_d chg_d rst_off_d code5_d code4_d code3_d code2_d code1_d code0_d ovf_d unf_d done_d miss_d stop_d] dart_logic
ADRIVE [dis_d chg_d rst_off_d code5_d code4_d code3_d code2_d code1_d code0_d ovf_d unf_d done_d miss_d stop_d]
+ [dis chg rst_b code5_l code4_l code3_l code2_l code1_l code0_l ovf_l unf_l done_l miss_l stop_l] dart_driver
ADRIVEB [dis_d chg_d rst_off_d] [dis_b chg_b rst] dart_driver_inverted

* Switch drivers
* true and complement through equal cells, so both edges of a switch pair line up
XDDIS dis VSS VSS VDD VDD dis_g sky130_fd_sc_hd__buf_2
XDDISB dis_b VSS VSS VDD VDD dis_b_g sky130_fd_sc_hd__buf_2
XDCHG chg VSS VSS VDD VDD chg_g sky130_fd_sc_hd__buf_2
XDCHGB chg_b VSS VSS VDD VDD chg_b_g sky130_fd_sc_hd__buf_2
XDRST rst VSS VSS VDD VDD rst_g sky130_fd_sc_hd__buf_2
XDRSTB rst_b VSS VSS VDD VDD rst_b_g sky130_fd_sc_hd__buf_2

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

* Wire loads between blocks
* about 0.1 fF per um of route
CWCLK clk_rx VSS 5f
CWCAP capture_rx VSS 5f
CWRST rst_n_rx VSS 5f
CWLAT clk_latch VSS 15f
CWRAMP ramp VSS 20f
CWVSTART vstart VSS 20f
CWOUTP outp VSS 3f
CWOUTN outn VSS 3f
CWCMP cmp VSS 3f
CWDIS dis_g VSS 10f
CWDISB dis_b_g VSS 10f
CWCHG chg_g VSS 10f
CWCHGB chg_b_g VSS 10f
CWRSTG rst_g VSS 10f
CWRSTB rst_b_g VSS 10f
CWNB nb VSS 10f
CWNC nc VSS 10f
CWPB pb VSS 10f
CWPC pc VSS 10f
CWNT nt VSS 10f
CWIPD ipd VSS 10f
.ends dart_top
