* Dart-Stretch edge path
* Every kit cell of the analog side, at transistor level: the quiet supply VDDT, the three receivers and
* the comparator's clock buffer, the gate latch with its hold latches and pulse gates, the logic clock's
* replica, the switch drivers and the comparator's SR latch. The two edges that bound the interval pass
* through this block alone, never through the logic.
.subckt dart_edge VDD VSS CLK CAPTURE RST_N ACCEPT HOLD CHG OUTP OUTN CLK_LOGIC CAPTURE_RX RST_N_RX GATE
+ ACCEPT_HELD SEEN CMP CLK_LATCH DIS DISB RST RSTB CHGG CHGBG

* Quiet supply of the interval's edge path
* The receivers, the gate latch, the logic clock's replica and the sink and reset drivers run from VDDT:
* VDD through 810 Ohm (tt) into 50 pF (about 40 ns), so a 50 mV step of VDD inside an interval moves
* VDDT by under 11 mV before E0. Run from VDD, these cells moved the edges of the interval by about 1 ps/mV
* at ss_cold, 83 ps of ripple shift for a ripple edge in mid-interval. With their junctions and wiring
* they draw about 70 uA, mostly at the clock's edges, so VDDT sits about 60 mV under VDD.
XRVDDT VDD vddt VSS sky130_fd_pr__res_high_po w=2.85 l=6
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
XRCAP CAPTURE VSS VSS vddt vddt capture_rx_i sky130_fd_sc_hd__clkbuf_2
XRRST RST_N VSS VSS vddt vddt rst_n_rx_i sky130_fd_sc_hd__clkbuf_2
* The comparator's clock, from VDD: the comparator sits on VDD
XRLAT CLK VSS VSS VDD VDD CLK_LATCH sky130_fd_sc_hd__clkbuf_4

* Comparator's SR latch
XSRP OUTN cmp_b VSS VSS VDD VDD CMP sky130_fd_sc_hd__nand2_1
XSRN OUTP CMP VSS VSS VDD VDD cmp_b sky130_fd_sc_hd__nand2_1

* Gate latch
* The two edges that bound the interval never pass through the logic. The capture receiver sets the latch
* through a gate that the logic opens while it accepts a capture, and the clock receiver clears it through
* a gate that seen_i opens at the falling edge before E0; the latch turns DIS on and RST off at the capture
* and DIS off at E0. Both edges pass through equal receivers, holding latches, pulse gates and latch
* halves.
* Each gate's enable is held from the receiver's rising edge until its fall, so an enable that rises just
* after a capture edge cannot take that capture late. The hold passes the enable 0.2 to 0.8 ns late, so
* one that rose just before the edge can still set the latch late: the logic reads ACCEPT_HELD at the
* capture edge and drops such a conversion as a miss.
* The clear's enable, held from the rising edge at clk_rx, is also the SEEN that the logic reads at E0,
* so the latch's clear and the logic's start take one decision even when seen_i settles late.
XHCAP ACCEPT capture_rx_i VSS VSS vddt vddt ACCEPT_HELD sky130_fd_sc_hd__dlxtn_1
XHCLK seen_i clk_rx VSS VSS vddt vddt e0_enable_held sky130_fd_sc_hd__dlxtn_1
* Each receiver's edge passes its gate for a delay buffer's time only (0.5 to 1 ns), so a CAPTURE that
* is already high when the logic starts to accept is not taken, and a clock edge clears the latch once.
XCAPD1 capture_rx_i VSS VSS vddt vddt capture_late sky130_fd_sc_hd__clkdlybuf4s50_1
XCAPD2 capture_late VSS VSS vddt vddt capture_late_b sky130_fd_sc_hd__clkinv_1
XCLKD1 clk_rx VSS VSS vddt vddt clk_late sky130_fd_sc_hd__clkdlybuf4s50_1
XCLKD2 clk_late VSS VSS vddt vddt clk_late_b sky130_fd_sc_hd__clkinv_1
XGSET capture_rx_i capture_late_b ACCEPT_HELD set_allow VSS VSS vddt vddt set_b sky130_fd_sc_hd__nand4_1
XGCLR clk_rx clk_late_b e0_enable_held vddt VSS VSS vddt vddt clear_b sky130_fd_sc_hd__nand4_1
* RST_N clears the latch and blocks its set gate, so no capture sets it while RST_N is low; the other
* half and the clear gate have VDDT in the same inputs for equal delays
XLSET set_b gate_b vddt VSS VSS vddt vddt gate_i sky130_fd_sc_hd__nand3_2
XLCLR clear_b gate_i rst_n_rx_i VSS VSS vddt vddt gate_b sky130_fd_sc_hd__nand3_2

* Logic clock
* A replica of the latch's set path, the same two cells with the same loads, times the sample of the latch
* below to a capture at the falling clock edge itself (R15). The clock edges that the logic sees lag the
* receiver by the same delay.
XCLKR1 clk_rx vddt vddt vddt VSS VSS vddt vddt clk_replica_b sky130_fd_sc_hd__nand4_1
XCLKR2 clk_replica_b vddt vddt VSS VSS vddt vddt clk_logic_i sky130_fd_sc_hd__nand3_2
* The replica's falling edge passes the rise of the first cell and the fall of the second, the set path
* the other two: two extra inputs on the first cell's output even them out. The loads copy the set path's
* fan-out at its inputs only; their other inputs hold their outputs still, so they draw no switching
* current.
XCLKL0 clk_replica_b VSS vddt VSS VSS vddt vddt clk_load0 sky130_fd_sc_hd__nand3_1
XCLKL5 clk_replica_b VSS vddt VSS VSS vddt vddt clk_load5 sky130_fd_sc_hd__nand3_1
XCLKL1 clk_logic_i VSS vddt VSS VSS vddt vddt clk_load1 sky130_fd_sc_hd__nand3_2
XCLKL2 clk_logic_i VSS VSS vddt vddt clk_seen_b sky130_fd_sc_hd__clkinv_2
XCLKL3 clk_logic_i vddt VSS VSS vddt vddt clk_load3 sky130_fd_sc_hd__nor2_2
XCLKL4 clk_logic_i vddt VSS VSS vddt vddt clk_load4 sky130_fd_sc_hd__or2_2
* the capture receiver gets the replica's input load, so both receivers stay equal
XCAPL capture_rx_i vddt vddt vddt VSS VSS vddt vddt capture_load sky130_fd_sc_hd__nand4_1

* E0's sampling flop
* seen_i samples the gate latch at the rising edge of clk_seen, the replica's falling edge through an
* inverter and a buffer. They stand for the flop's setup time (80 ps at tt, 200 ps at ss_cold), so the
* boundary lies within 10 ps of the falling edge at CLK at the three corners. A positive-edge flop
* decides within 60 ps of D's balance point and settles 0.8 ns after its clock at ss_cold, where a
* negative-edge kit flop slows down over 300 ps of D's arrival. RST_N clears it.
XSEEN clk_seen gate_i rst_n_rx_i VSS VSS vddt vddt seen_i sky130_fd_sc_hd__dfrtp_1
XSEENCK clk_seen_b VSS VSS vddt vddt clk_seen sky130_fd_sc_hd__buf_1
* seen_i blocks the set gate, so no later capture sets the latch again before E0 clears it
XRSTI rst_n_rx_i VSS VSS vddt vddt rst_rx_b sky130_fd_sc_hd__inv_1
XSETEN seen_i rst_rx_b VSS VSS vddt vddt set_allow sky130_fd_sc_hd__nor2_1
* seen_i, or the logic's conversion in progress, holds the reset switch open from the falling edge before
* E0 to the stopping edge
XHOLD seen_i HOLD VSS VSS vddt vddt hold_any sky130_fd_sc_hd__or2_1

* Switch drivers
* At each change the latch output that moves first is the one that turns a sink cascode on, so the
* sink's two cascodes overlap and never leave its drain floating.
XDDIS gate_b VSS VSS vddt vddt DIS sky130_fd_sc_hd__clkinv_2
XDDISB gate_i VSS VSS vddt vddt DISB sky130_fd_sc_hd__clkinv_2
* The reset switch opens one gate after the latch sets, ahead of the sink's cascodes; the hold keeps it
* open from the falling edge before E0 to the stopping edge.
XDRST gate_i hold_any VSS VSS vddt vddt RST sky130_fd_sc_hd__nor2_2
XDRSTB gate_i hold_any VSS VSS vddt vddt RSTB sky130_fd_sc_hd__or2_2
* Recharge: the logic's CHG, with its complement from an inverter; the source's 0.4 ns gate filters
* make the two switches overlap.
XICHG CHG VSS VSS VDD VDD chg_b sky130_fd_sc_hd__inv_1
XDCHG CHG VSS VSS VDD VDD CHGG sky130_fd_sc_hd__buf_2
XDCHGB chg_b VSS VSS VDD VDD CHGBG sky130_fd_sc_hd__buf_2

* Outputs to the logic
* The receivers, the latch and the logic clock drive the logic through buffers, so the logic's inputs and
* their routes, which the block cannot know, load neither the latch's set path nor the replica that SEEN
* samples it against.
XOCAP capture_rx_i VSS VSS vddt vddt CAPTURE_RX sky130_fd_sc_hd__buf_1
XORST rst_n_rx_i VSS VSS vddt vddt RST_N_RX sky130_fd_sc_hd__buf_1
XOGATE gate_i VSS VSS vddt vddt GATE sky130_fd_sc_hd__buf_1
XOCLK clk_logic_i VSS VSS vddt vddt CLK_LOGIC sky130_fd_sc_hd__buf_2
XOSEEN e0_enable_held VSS VSS vddt vddt SEEN sky130_fd_sc_hd__buf_1

* Estimated wire loads inside the block
* about 0.1 fF per um of route, until the block is drawn
CWCLK clk_rx VSS 5f
CWCAP capture_rx_i VSS 5f
CWRST rst_n_rx_i VSS 5f
CWGATE gate_i VSS 3f
CWGATEB gate_b VSS 3f
CWCLKR clk_replica_b VSS 2f
CWSET set_b VSS 2f
CWCLEAR clear_b VSS 2f
.ends dart_edge
