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
* 20 MHz square with 1 ns edges, from 9 cycles before the first capture. Its first step is half
* height, so the filters start at their mean. meas.ripple sets ripple_pp to 50m in one run and to 0
* in the other, which keeps the same sources and breakpoints with the supply held at {vdd}.
.param ripple_start={(k1-9)*period}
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

* Time points every half picosecond around each capture and E0 edge
* adc_bridge takes an edge at the time point where it finds it, so the steps there must be short
.param lead=60p teeth=200
VCOMB1 comb1 0 pulse(0 1 {tc1-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB2 comb2 comb1 pulse(0 1 {k1*period-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB3 comb3 comb2 pulse(0 1 {tc2-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB4 comb4 comb3 pulse(0 1 {k2*period-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB5 comb5 comb4 pulse(0 1 {tc3-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB6 comb6 comb5 pulse(0 1 {k3*period-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB7 comb7 comb6 pulse(0 1 {tc4-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB8 comb8 comb7 pulse(0 1 {k4*period-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB9 comb9 comb8 pulse(0 1 {tc5-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB10 comb10 comb9 pulse(0 1 {k5*period-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB11 comb11 comb10 pulse(0 1 {tc6-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB12 comb12 comb11 pulse(0 1 {k6*period-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB13 comb13 comb12 pulse(0 1 {tc7-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB14 comb14 comb13 pulse(0 1 {k7*period-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB15 comb15 comb14 pulse(0 1 {tc8-lead} 0.5p 0.5p 0.5p 2p {teeth})
VCOMB16 comb16 comb15 pulse(0 1 {k8*period-lead} 0.5p 0.5p 0.5p 2p {teeth})
RCOMB comb16 0 1k

.tran 20p {tstop} 0 20p
.control
set wr_singlescale
set wr_vecnames
save cap_src clk_src done ovf unf stop code5 code4 code3 code2 code1 code0 v(xdut.ramp) v(xdut.vstart) vdd_src
run
let ramp = v(xdut.ramp)
let vstart = v(xdut.vstart)
wrdata waves.txt cap_src clk_src done ovf unf stop code5 code4 code3 code2 code1 code0 ramp vstart vdd_src
.endc
.end
