Dart-Stretch stretch bench
.include dart_bench.spice
VVDD vdd_src 0 {vdd}

* Intervals of 0.6 T and 1.4 T, E0 at edges k1 and k2
.param dt1={0.6*period} dt2={1.4*period}
.param k1=32 k2=66
.param tc1={k1*period-dt1} tc2={k2*period-dt2}
.param width={2*period} tstop={121*period}

* Capture through 50 ohm
VCAP cap_src 0 pwl(0 0
+ {tc1-50p} 0 {tc1+50p} {vdd} {tc1+width} {vdd} {tc1+width+100p} 0
+ {tc2-50p} 0 {tc2+50p} {vdd} {tc2+width} {vdd} {tc2+width+100p} 0)
RCAP cap_src capture 50

* Reset at power-up
VRSTN rstn_src 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd})
RRSTN rstn_src rst_n 50

.tran 50p {tstop} 0 50p
.control
set wr_singlescale
set wr_vecnames
save cap_src clk_src done ovf unf stop code5 code4 code3 code2 code1 code0 v(xdut.xanalog.ramp) v(xdut.xanalog.vstart)
run
let ramp = v(xdut.xanalog.ramp)
let vstart = v(xdut.xanalog.vstart)
wrdata waves.txt cap_src clk_src done ovf unf stop code5 code4 code3 code2 code1 code0 ramp vstart
.endc
.end
