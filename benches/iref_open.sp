Dart-Stretch IREF-open bench
.include dart_bench.spice
VVDD vdd_src 0 {vdd}

* Reference source open
* its 10 MOhm and 0.2 pF stay, as on a board
.param reference_current=0

* One conversion of 1.0 T
* the run goes on 73 cycles after the capture, past the 64 allowed
.param dt={period}
.param k1=32
.param tc1={k1*period-dt}
.param width={2*period} tstop={104*period}

* Capture through 50 ohm
VCAP cap_src 0 pwl(0 0 {tc1-50p} 0 {tc1+50p} {vdd} {tc1+width} {vdd} {tc1+width+100p} 0)
RCAP cap_src capture 50

* Reset at power-up
VRSTN rstn_src 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd})
RRSTN rstn_src rst_n 50

* Steps of 200 ps at most, under the logic's 250 ps d_cosim delay (cells/dart_top.spice): a quarter to a
* third less time than 50 ps steps. Against 50 ps steps and the 100 ps delay the flag and the idle cycles
* were the same at the three corners.
.tran 50p {tstop} 0 200p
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
