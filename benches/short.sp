Dart-Stretch bench of the captures beside a falling clock edge
.include dart_bench.spice
VVDD vdd_src 0 {vdd}

* Two captures, 20 ps either side of a falling clock edge
* E0's boundary lies within 30 ps of the falling edge at CLK, so the first, 20 ps before the falling edge
* before edge k1, is taken there and converts the shortest interval, 0.5 T + 20 ps; the second, 20 ps
* after the falling edge before edge k2 - 1, is taken at the next one and converts the longest,
* 1.5 T - 20 ps. DONE first rises about 25 periods after the start (RST_N's release and the logic's
* recovery), and the first conversion is idle again about 24 periods after its capture.
.param k1=28 k2=55
.param tc1={(k1-0.5)*period-20p} tc2={(k2-1.5)*period+20p}
.param width={period} tstop={112*period}

* Capture through 50 ohm
VCAP cap_src 0 pwl(0 0
+ {tc1-50p} 0 {tc1+50p} {vdd} {tc1+width} {vdd} {tc1+width+100p} 0
+ {tc2-50p} 0 {tc2+50p} {vdd} {tc2+width} {vdd} {tc2+width+100p} 0)
RCAP cap_src capture 50

* Reset at power-up
VRSTN rstn_src 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd})
RRSTN rstn_src rst_n 50

* 200 ps steps at most, as in the other whole-circuit benches, below the logic's 250 ps delay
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
