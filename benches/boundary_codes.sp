Dart-Stretch bench of the codes across E0's boundary
.include dart_bench.spice
VVDD vdd_src 0 {vdd}

* Captures in 4 ps steps across the boundary, each converted to the end
* The command bench (meas/boundary_codes.py) sets count and first from the boundary bench's sweep of the
* analog macro: capture i (from 0) comes first + 4 ps i from the falling edge before edge 28 + 58 i, so
* the whole circuit converts every capture of the span where SEEN's or the latch's decision changes,
* 4 ps beyond it on each side. 58 periods apart, a capture comes two periods after DONE for code 48. The
* deck holds up to eight captures; those past count come after the end.
.param step=4p spacing=58 k0=28
.param tstop={(k0+spacing*count-2)*period}
.param tc0={(k0-0.5)*period+first}
.param tc1={count > 1 ? (k0+spacing-0.5)*period+first+step : 2*tstop+1*period}
.param tc2={count > 2 ? (k0+2*spacing-0.5)*period+first+2*step : 2*tstop+2*period}
.param tc3={count > 3 ? (k0+3*spacing-0.5)*period+first+3*step : 2*tstop+3*period}
.param tc4={count > 4 ? (k0+4*spacing-0.5)*period+first+4*step : 2*tstop+4*period}
.param tc5={count > 5 ? (k0+5*spacing-0.5)*period+first+5*step : 2*tstop+5*period}
.param tc6={count > 6 ? (k0+6*spacing-0.5)*period+first+6*step : 2*tstop+6*period}
.param tc7={count > 7 ? (k0+7*spacing-0.5)*period+first+7*step : 2*tstop+7*period}
.param width={period}

* Capture through 50 ohm
VCAP cap_src 0 pwl(0 0
+ {tc0-50p} 0 {tc0+50p} {vdd} {tc0+width} {vdd} {tc0+width+100p} 0
+ {tc1-50p} 0 {tc1+50p} {vdd} {tc1+width} {vdd} {tc1+width+100p} 0
+ {tc2-50p} 0 {tc2+50p} {vdd} {tc2+width} {vdd} {tc2+width+100p} 0
+ {tc3-50p} 0 {tc3+50p} {vdd} {tc3+width} {vdd} {tc3+width+100p} 0
+ {tc4-50p} 0 {tc4+50p} {vdd} {tc4+width} {vdd} {tc4+width+100p} 0
+ {tc5-50p} 0 {tc5+50p} {vdd} {tc5+width} {vdd} {tc5+width+100p} 0
+ {tc6-50p} 0 {tc6+50p} {vdd} {tc6+width} {vdd} {tc6+width+100p} 0
+ {tc7-50p} 0 {tc7+50p} {vdd} {tc7+width} {vdd} {tc7+width+100p} 0)
RCAP cap_src capture 50

* Reset at power-up
VRSTN rstn_src 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd})
RRSTN rstn_src rst_n 50

* The boundary bench's tolerances, so that both find the boundary at one place; steps of 200 ps at most,
* as in the other whole-circuit benches (50 ps steps gave the same codes at tt for a fifth more time)
.options trtol=1 reltol=1e-4
.tran 50p {tstop} 0 200p
.control
set wr_singlescale
set wr_vecnames
save cap_src clk_src done ovf unf miss stop code5 code4 code3 code2 code1 code0
run
wrdata waves.txt cap_src clk_src done ovf unf miss stop code5 code4 code3 code2 code1 code0
.endc
.end
