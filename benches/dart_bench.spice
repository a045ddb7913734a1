* Dart-Stretch bench fixture
.include ../cells/dart_top.spice
.include ../cells/dart_analog.spice
.include ../cells/dart_bias.spice
.include ../cells/dart_edge.spice
.param period=6.25n

* KLU, ngspice's other matrix solver: the stretch bench at tt ran in a sixth less time with it, and gave a
* factor 0.016% off the default solver's (a run's numerical scatter)
.options klu

* Supply through 1 ohm
* each deck feeds vdd_src
RVDD vdd_src vdd 1

* Reference current
* a mirror output on the same rail: 10 MOhm and 0.2 pF beside the source
.param reference_current=10u
IREF vdd iref {reference_current}
RREF vdd iref 10Meg
CREF vdd iref 0.2p

* Clock through 50 ohm
* 100 ps edges, rising through vdd/2 at every multiple of the period, high for clock_high between the
* midpoints of its edges
.param clock_high={period/2}
VCLK clk_src 0 pulse(0 {vdd} {period-50p} 100p 100p {clock_high-100p} {period})
RCLK clk_src clk 50

* Device under test
XDUT vdd 0 iref clk capture rst_n code5 code4 code3 code2 code1 code0 ovf unf done miss stop dart_top

* Output loads
* one hd input on each output
XLCODE5 code5 0 0 vdd vdd load5 sky130_fd_sc_hd__inv_1
XLCODE4 code4 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
XLCODE3 code3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
XLCODE2 code2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
XLCODE1 code1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
XLCODE0 code0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
XLOVF ovf 0 0 vdd vdd loadovf sky130_fd_sc_hd__inv_1
XLUNF unf 0 0 vdd vdd loadunf sky130_fd_sc_hd__inv_1
XLDONE done 0 0 vdd vdd loaddone sky130_fd_sc_hd__inv_1
XLMISS miss 0 0 vdd vdd loadmiss sky130_fd_sc_hd__inv_1
XLSTOP stop 0 0 vdd vdd loadstop sky130_fd_sc_hd__inv_1
