Dart-Stretch reset bench
.include dart_bench.spice
VVDD vdd_src 0 {vdd}

* Three conversions of 1.5 T - 60 ps, the longest
* the second is cut by RST_N low for one cycle at the bottom of its discharge, just before E0;
* the third is captured half a cycle after DONE rises at the end of the recovery
.param dt={1.5*period-60p}
.param k1=32 k2=96 k3=123
.param tc1={k1*period-dt} tc2={k2*period-dt} tc3={k3*period-dt}
.param reset_at={k2*period-200p}
.param width={2*period} tstop={180*period}

* Capture through 50 ohm
VCAP cap_src 0 pwl(0 0
+ {tc1-50p} 0 {tc1+50p} {vdd} {tc1+width} {vdd} {tc1+width+100p} 0
+ {tc2-50p} 0 {tc2+50p} {vdd} {tc2+width} {vdd} {tc2+width+100p} 0
+ {tc3-50p} 0 {tc3+50p} {vdd} {tc3+width} {vdd} {tc3+width+100p} 0)
RCAP cap_src capture 50

* Reset at power-up, and one cycle low in the second conversion
VRSTN rstn_src 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd}
+ {reset_at-50p} {vdd} {reset_at+50p} 0 {reset_at+period-50p} 0 {reset_at+period+50p} {vdd})
RRSTN rstn_src rst_n 50

* tstop: the third DONE rises at 177.1 periods at tt and ff_hot, the latest corners
* Steps of 200 ps at most, under the logic's 250 ps d_cosim delay (cells/dart_top.spice): a quarter to a
* third less time than 50 ps steps. Against 50 ps steps and the 100 ps delay the idle cycles were the same
* at the three corners and the recovery error moved by 0.031 LSB at most, 45 ps steps by 0.012 LSB.
.tran 50p {tstop} 0 200p
.control
set wr_singlescale
set wr_vecnames
save cap_src clk_src rstn_src done ovf unf stop code5 code4 code3 code2 code1 code0 v(xdut.xanalog.ramp) v(xdut.xanalog.vstart) v(xdut.xanalog.rst_g)
run
let ramp = v(xdut.xanalog.ramp)
let vstart = v(xdut.xanalog.vstart)
let rst = v(xdut.xanalog.rst_g)
wrdata waves.txt cap_src clk_src rstn_src done ovf unf stop code5 code4 code3 code2 code1 code0 ramp vstart rst
.endc
.end
