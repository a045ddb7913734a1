Dart-Stretch boundary bench
* E0's boundary: how far from a falling clock edge a capture is still taken at that edge.
* The analog macro with no control logic: the logic's outputs are bench sources, ACCEPT high throughout,
* HOLD and CHG low, so the gate latch takes every capture, SEEN samples it at the next falling edge and
* the rising edge after that, E0, clears it. 17 captures, each one period long and three periods and
* 5 ps after the one before, so that capture k comes early + k step from the falling edge at
* (first + 3k + 1/2) T: from 40 ps before the edge to 40 ps after it, past the row's 30 ps either way. One that SEEN takes at that edge is
* cleared at the rising edge half a period later, one that it misses a period after that. The macro's
* outputs to the logic each drive one hd input, as the logic's input buffers do.
.include ../cells/dart_analog.spice
.include ../cells/dart_edge.spice
.param period=6.25n
.param first=4 steps=17 step=5p early=-40p
.param tc0={(first+0.5)*period+early} tstop={(first+3*steps-0.5)*period}

* Supply through 1 ohm; the reference as in the other benches, a mirror output beside the source
VVDD vdd_src 0 {vdd}
RVDD vdd_src vdd 1
IREF vdd iref 10u
RREF vdd iref 10Meg
CREF vdd iref 0.2p

* Clock through 50 ohm
* 100 ps edges, rising through vdd/2 at every multiple of the period, falling half a period later
VCLK clk_src 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
RCLK clk_src clk 50

* Captures through 50 ohm, 100 ps edges
VCAP cap_src 0 pulse(0 {vdd} {tc0-50p} 100p 100p {period-100p} {3*period+step})
RCAP cap_src capture 50

* RST_N low for two periods from the start; the logic's outputs
VRSTN rstn_src 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd})
RRSTN rstn_src rst_n 50
VACCEPT accept 0 pwl(0 0 {3*period} 0 {3*period+50p} {vdd})
VHOLD hold 0 0
VCHG chg 0 0

* Device under test
XDUT vdd 0 iref clk capture rst_n accept hold chg clk_logic capture_rx rst_n_rx gate accept_held seen cmp
+ dart_analog
XLCLK clk_logic 0 0 vdd vdd load_clk sky130_fd_sc_hd__inv_1
XLCAP capture_rx 0 0 vdd vdd load_cap sky130_fd_sc_hd__inv_1
XLRST rst_n_rx 0 0 vdd vdd load_rst sky130_fd_sc_hd__inv_1
XLGATE gate 0 0 vdd vdd load_gate sky130_fd_sc_hd__inv_1
XLHELD accept_held 0 0 vdd vdd load_held sky130_fd_sc_hd__inv_1
XLSEEN seen 0 0 vdd vdd load_seen sky130_fd_sc_hd__inv_1
XLCMP cmp 0 0 vdd vdd load_cmp sky130_fd_sc_hd__inv_1

* 50 ps steps at most, as in the other benches, with tighter tolerances than ngspice's own: with its
* defaults (trtol=7, reltol=1e-3) the boundary came out 10 ps early at tt, against 37.5 ps with these or
* with 20 ps steps (D straight from the latch); they double the run's time.
.options trtol=1 reltol=1e-4
* KLU, ngspice's other matrix solver: a sixth less time than its default, with the same figures
.options klu
.tran 50p {tstop} 0 50p
.control
set wr_singlescale
set wr_vecnames
save cap_src clk_src gate seen
run
wrdata waves.txt cap_src clk_src gate seen
.endc
.end
