Dart-Stretch shortest interval bench
.include dart_bench.spice
VVDD vdd_src 0 {vdd}

* Clock high for 0.64 ns more than half a period
* The routed logic takes a capture at a falling edge up to |d| after it (d = -0.58 ns at the flow's slow
* corner), while the logic runs with no delay here. Moving the falling edge later by 0.64 ns gives the
* same shortest interval, 0.5 T + d, to a capture 60 ps before that edge.
* This replaces the fixture's clock_high, since ngspice takes a parameter's last definition; the post
* script fails if the interval it finds is not under half a period.
.param clock_high={period/2+0.64n}

* One capture 60 ps before the falling edge after edge k1
.param k1=32
.param tc1={k1*period+clock_high-60p}
.param width={2*period} tstop={62*period}

* Capture through 50 ohm
VCAP cap_src 0 pwl(0 0 {tc1-50p} 0 {tc1+50p} {vdd} {tc1+width} {vdd} {tc1+width+100p} 0)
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
