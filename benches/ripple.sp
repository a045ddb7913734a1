Dart-Stretch ripple bench
.include dart_bench.spice

* Conversions of 1.0 T at each of eight ripple phases
* 41 cycles apart: a conversion ends about 38 cycles after its capture, and 41 is odd, so the
* capture steps one eighth of the 8-cycle ripple period each time and meets every phase once.
.param dt={period}
.param k1=32 k2=73 k3=114 k4=155 k5=196 k6=237 k7=278 k8=319
.param tc1={k1*period-dt} tc2={k2*period-dt} tc3={k3*period-dt} tc4={k4*period-dt}
.param tc5={k5*period-dt} tc6={k6*period-dt} tc7={k7*period-dt} tc8={k8*period-dt}
.param width={2*period} tstop={366*period}

* Supply ripple
* 20 MHz square with 1 ns edges, from 9.5 cycles before the first capture. Its first step is half
* height, so the filters start at their mean. Its edges fall half a period off the clock, so at two
* of the eight phases an edge falls in the middle of the interval, between the capture and E0. meas.ripple sets ripple_pp to 50m in one run and to 0
* in the other, which keeps the same sources and breakpoints with the supply held at {vdd}.
.param ripple_start={(k1-9.5)*period}
VSTEP vdd_src vdd_mid pwl(0 0 {ripple_start} 0 {ripple_start+1n} {ripple_pp/2})
VRIPPLE vdd_mid vdd_dc pulse(0 {-ripple_pp} {ripple_start+25n} 1n 1n 24n 50n)
VVDD vdd_dc 0 {vdd}

* Capture through 50 ohm
VCAP cap_src 0 pwl(0 0
+ {tc1-50p} 0 {tc1+50p} {vdd} {tc1+width} {vdd} {tc1+width+100p} 0
+ {tc2-50p} 0 {tc2+50p} {vdd} {tc2+width} {vdd} {tc2+width+100p} 0
+ {tc3-50p} 0 {tc3+50p} {vdd} {tc3+width} {vdd} {tc3+width+100p} 0
+ {tc4-50p} 0 {tc4+50p} {vdd} {tc4+width} {vdd} {tc4+width+100p} 0
+ {tc5-50p} 0 {tc5+50p} {vdd} {tc5+width} {vdd} {tc5+width+100p} 0
+ {tc6-50p} 0 {tc6+50p} {vdd} {tc6+width} {vdd} {tc6+width+100p} 0
+ {tc7-50p} 0 {tc7+50p} {vdd} {tc7+width} {vdd} {tc7+width+100p} 0
+ {tc8-50p} 0 {tc8+50p} {vdd} {tc8+width} {vdd} {tc8+width+100p} 0)
RCAP cap_src capture 50

* Reset at power-up
VRSTN rstn_src 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd})
RRSTN rstn_src rst_n 50

* tstop: the eighth DONE rises at 357.2 periods at ss_cold, the latest corner
* Steps of 200 ps at most, under the logic's 250 ps d_cosim delay (cells/dart_top.spice): a quarter to a
* third less time than 50 ps steps. Against 50 ps steps and the 100 ps delay the worst shift went from
* 8.7, 9.5 and 6.4 ps to 8.1, 13.8 and 7.3 ps at tt, ss_cold and ff_hot; 50, 45 and 40 ps steps alone give
* 5.6 to 8.7, 9.5 to 12.1 and 6.4 to 13.6 ps.
* At the simulator's default tolerances a crossing moves by some 60 ps rms between runs that differ only
* in their step ceiling (50, 45 or 40 ps), and a shift is two crossings' difference over 32.
.tran 50p {tstop} 0 200p
.control
set wr_singlescale
set wr_vecnames
save cap_src clk_src done ovf unf stop code5 code4 code3 code2 code1 code0 v(xdut.xanalog.ramp) v(xdut.xanalog.vstart) vdd_src
run
let ramp = v(xdut.xanalog.ramp)
let vstart = v(xdut.xanalog.vstart)
wrdata waves.txt cap_src clk_src done ovf unf stop code5 code4 code3 code2 code1 code0 ramp vstart vdd_src
.endc
.end
