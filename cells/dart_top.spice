* Dart-Stretch top level
.subckt dart_top VDD VSS IREF CLK CAPTURE RST_N CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OVF UNF DONE MISS STOP

* Quiet supply of the interval's edge path
* The receivers, the gate latch, the logic clock's replica and the sink and reset drivers run from VDDT:
* VDD through 2.4 kOhm (tt) into 50 pF (about 120 ns), so a 50 mV step of VDD inside an interval moves
* VDDT by under 4 mV before E0. Run from VDD, these cells moved the edges of the interval by about 1 ps/mV
* at ss_cold, 83 ps of ripple shift for a ripple edge in mid-interval. They draw about 15 uA, mostly at the
* clock's edges, so VDDT sits about 35 mV under VDD at ss_cold.
XRVDDT VDD vddt VSS sky130_fd_pr__res_high_po w=0.69 l=4
XCVDDT1 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT2 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT3 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT4 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT5 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT6 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT7 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT8 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT9 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT10 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT11 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT12 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT13 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT14 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVDDT15 VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Input receivers
* CLK and CAPTURE go through the same cell and load, so the discharge starts and ends with equal delays.
* A clock buffer keeps its rise and fall delays within 21 ps of each other at ss_cold (buf_2: 62 ps),
* so a capture 60 ps from a falling clock edge still falls on the right side of it.
XRCLK CLK VSS VSS vddt vddt clk_rx sky130_fd_sc_hd__clkbuf_2
XRCAP CAPTURE VSS VSS vddt vddt capture_rx sky130_fd_sc_hd__clkbuf_2
XRRST RST_N VSS VSS vddt vddt rst_n_rx sky130_fd_sc_hd__clkbuf_2
XRLAT CLK VSS VSS VDD VDD clk_latch sky130_fd_sc_hd__clkbuf_4

* Ramp core
XSINK VDD VSS IREF ng nb nc ncd dis_g dis_b_g ramp ipd dart_sink
XSOURCE VDD VSS ipd pg pb pc chg_g chg_b_g ramp dart_source
XBIAS VDD VSS ng pg nb nc ncd pb pc vstart nt dart_bias
XRESET VDD VSS rst_g rst_b_g ramp vstart dart_reset
XCAP ramp VSS dart_cap

* Comparator and SR latch
XLATCH VDD VSS ramp vstart clk_latch nt outp outn dart_latch
XSRP outn cmp_b VSS VSS VDD VDD cmp sky130_fd_sc_hd__nand2_1
XSRN outp cmp VSS VSS VDD VDD cmp_b sky130_fd_sc_hd__nand2_1

* Gate latch
* The two edges that bound the interval never pass through the logic. The capture receiver sets the latch
* through a gate that the logic opens while it accepts a capture, and the clock receiver clears it through
* a gate that the logic opens at the falling edge before E0; the latch turns DIS on and RST off at the
* capture and DIS off at E0. Both edges pass through equal receivers, holding latches, pulse gates and
* latch halves.
* Each gate's enable is held from the receiver's rising edge until its fall, so an enable that rises just
* after a capture edge cannot take that capture late. The hold passes the enable 0.2 to 0.4 ns late, so
* one that rose just before the edge can still set the latch late: the logic reads accept_held at the
* capture edge and drops such a conversion as a miss.
XHCAP accept capture_rx VSS VSS vddt vddt accept_held sky130_fd_sc_hd__dlxtn_1
XHCLK e0_enable clk_rx VSS VSS vddt vddt e0_enable_held sky130_fd_sc_hd__dlxtn_1
* Each receiver's edge passes its gate for a delay buffer's time only (0.5 to 1 ns), so a CAPTURE that
* is already high when the logic starts to accept is not taken, and a clock edge clears the latch once.
XCAPD1 capture_rx VSS VSS vddt vddt capture_late sky130_fd_sc_hd__clkdlybuf4s50_1
XCAPD2 capture_late VSS VSS vddt vddt capture_late_b sky130_fd_sc_hd__clkinv_1
XCLKD1 clk_rx VSS VSS vddt vddt clk_late sky130_fd_sc_hd__clkdlybuf4s50_1
XCLKD2 clk_late VSS VSS vddt vddt clk_late_b sky130_fd_sc_hd__clkinv_1
XGSET capture_rx capture_late_b accept_held rst_n_rx VSS VSS vddt vddt set_b sky130_fd_sc_hd__nand4_1
XGCLR clk_rx clk_late_b e0_enable_held vddt VSS VSS vddt vddt clear_b sky130_fd_sc_hd__nand4_1
* RST_N clears the latch and blocks its set gate, so no capture sets it while RST_N is low; the other
* half and the clear gate have VDDT in the same inputs for equal delays
XLSET set_b gate_b vddt VSS VSS vddt vddt gate sky130_fd_sc_hd__nand3_2
XLCLR clear_b gate rst_n_rx VSS VSS vddt vddt gate_b sky130_fd_sc_hd__nand3_2

* Logic clock
* A replica of the latch's set path, the same two cells with the same loads, so the logic's falling-edge
* sample of the latch finds a capture that came up to the falling clock edge itself: E0's boundary stays
* at the falling edge (R15). The clock edges that the logic sees lag the receiver by the same delay.
XCLKR1 clk_rx vddt vddt vddt VSS VSS vddt vddt clk_replica_b sky130_fd_sc_hd__nand4_1
XCLKR2 clk_replica_b vddt vddt VSS VSS vddt vddt clk_logic sky130_fd_sc_hd__nand3_2
* The replica's falling edge passes the rise of the first cell and the fall of the second, the set path
* the other two: two extra inputs on the first cell's output even them out (within 15 ps at the three
* corners).
XCLKL0 clk_replica_b vddt vddt VSS VSS vddt vddt clk_load0 sky130_fd_sc_hd__nand3_1
XCLKL5 clk_replica_b vddt vddt VSS VSS vddt vddt clk_load5 sky130_fd_sc_hd__nand3_1
XCLKL1 clk_logic vddt vddt VSS VSS vddt vddt clk_load1 sky130_fd_sc_hd__nand3_2
XCLKL2 clk_logic VSS VSS vddt vddt clk_load2 sky130_fd_sc_hd__clkinv_2
XCLKL3 clk_logic VSS VSS VSS vddt vddt clk_load3 sky130_fd_sc_hd__nor2_2
XCLKL4 clk_logic VSS VSS VSS vddt vddt clk_load4 sky130_fd_sc_hd__or2_2
* the capture receiver gets the replica's input load, so both receivers stay equal
XCAPL capture_rx vddt vddt vddt VSS VSS vddt vddt capture_load sky130_fd_sc_hd__nand4_1

* Switch drivers
* At each change the latch output that moves first is the one that turns a sink cascode on, so the
* sink's two cascodes overlap and never leave its drain floating.
XDDIS gate_b VSS VSS vddt vddt dis_g sky130_fd_sc_hd__clkinv_2
XDDISB gate VSS VSS vddt vddt dis_b_g sky130_fd_sc_hd__clkinv_2
* The reset switch opens one gate after the latch sets, ahead of the sink's cascodes; the logic's hold
* keeps it open from the falling edge before E0 to the stopping edge.
XDRST gate hold VSS VSS vddt vddt rst_g sky130_fd_sc_hd__nor2_2
XDRSTB gate hold VSS VSS vddt vddt rst_b_g sky130_fd_sc_hd__or2_2
* Recharge: the logic's CHG, with its complement from an inverter; the source's 0.4 ns gate filters
* make the two switches overlap.
XICHG chg VSS VSS VDD VDD chg_b sky130_fd_sc_hd__inv_1
XDCHG chg VSS VSS VDD VDD chg_g sky130_fd_sc_hd__buf_2
XDCHGB chg_b VSS VSS VDD VDD chg_b_g sky130_fd_sc_hd__buf_2

* Control logic
* Thresholds at vdd/2 and 10 ps delays: default bridges pass each edge through UNKNOWN and count it twice.
* The logic's 100 ps delay is longer than the 50 ps longest step of the benches, so d_cosim never has to
* cut back a step that Icarus has already run past (ngspice reports a time reversal then).
* No bridge output drives a switch: the logic's outputs only open the latch's gates, hold the reset
* switch open and start the recharge. The operating point is taken before the logic's first event, with
* every logic output low, which is the idle state: latch clear, reset switch closed, sink dumped.
* The logic also reads the held enable of the set gate, because a capture just after accept rises can
* set the latch late, when accept_held arrives inside the edge pulse; the logic drops such a capture.
.model dart_receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model dart_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model dart_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dart_ctrl.vvp"] delay=100p
ARECEIVE [clk_logic capture_rx rst_n_rx cmp gate accept_held] [clk_d capture_d rst_n_d cmp_d gate_d accept_held_d]
+ dart_receiver
ALOGIC [clk_d capture_d rst_n_d cmp_d gate_d accept_held_d]
+ [accept_d e0_enable_d hold_d chg_d code5_d code4_d code3_d code2_d code1_d code0_d ovf_d unf_d done_d miss_d stop_d]
+ dart_logic
ADRIVE [accept_d e0_enable_d hold_d chg_d code5_d code4_d code3_d code2_d code1_d code0_d ovf_d unf_d done_d miss_d stop_d]
+ [accept e0_enable hold chg code5_l code4_l code3_l code2_l code1_l code0_l ovf_l unf_l done_l miss_l stop_l]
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
CWGATE gate VSS 3f
CWGATEB gate_b VSS 3f
CWCLKL clk_logic VSS 3f
CWCLKR clk_replica_b VSS 2f
CWSET set_b VSS 2f
CWCLEAR clear_b VSS 2f
CWDIS dis_g VSS 10f
CWDISB dis_b_g VSS 10f
CWCHG chg_g VSS 10f
CWCHGB chg_b_g VSS 10f
CWRSTG rst_g VSS 10f
CWRSTB rst_b_g VSS 10f
CWNB nb VSS 10f
CWNC nc VSS 10f
CWNCD ncd VSS 10f
CWPB pb VSS 10f
CWPC pc VSS 10f
CWNT nt VSS 10f
CWIPD ipd VSS 10f
.ends dart_top
