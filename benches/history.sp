Dart-Stretch history bench
.include dart_bench.spice
VVDD vdd_src 0 {vdd}

* Five conversions of 1.5 T - 60 ps, the deepest discharge
* The first starts from the operating point; the others follow back to back. 56 cycles apart, a
* capture comes half a period after DONE for code 48, 3.5 periods after it for code 45, and is
* missed for code 49.
.param dt={1.5*period-60p}
.param k1=32 k2=88 k3=144 k4=200 k5=256
.param tc1={k1*period-dt} tc2={k2*period-dt} tc3={k3*period-dt} tc4={k4*period-dt} tc5={k5*period-dt}
.param width={2*period} tstop={316*period}

* Capture through 50 ohm
VCAP cap_src 0 pwl(0 0
+ {tc1-50p} 0 {tc1+50p} {vdd} {tc1+width} {vdd} {tc1+width+100p} 0
+ {tc2-50p} 0 {tc2+50p} {vdd} {tc2+width} {vdd} {tc2+width+100p} 0
+ {tc3-50p} 0 {tc3+50p} {vdd} {tc3+width} {vdd} {tc3+width+100p} 0
+ {tc4-50p} 0 {tc4+50p} {vdd} {tc4+width} {vdd} {tc4+width+100p} 0
+ {tc5-50p} 0 {tc5+50p} {vdd} {tc5+width} {vdd} {tc5+width+100p} 0)
RCAP cap_src capture 50

* Reset at power-up
VRSTN rstn_src 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd})
RRSTN rstn_src rst_n 50

* tstop: the fifth DONE rises at 310.1 periods at tt, the latest corner
* Steps of 200 ps at most, under the logic's 250 ps d_cosim delay (cells/dart_top.spice): a quarter to a
* third less time than 50 ps steps. Against 50 ps steps and the 100 ps delay the worst shift moved by 4.6 ps
* at most (tt); 50, 45 and 40 ps steps alone move it by 2.1 ps, and 100 ps steps as much as 200 ps
* steps. With reltol=1e-4 it is 6.2 ps at tt with 50 ps steps and 6.3 ps with 200 ps steps.
* At the simulator's default tolerances a crossing moves by some 60 ps rms between runs that differ only
* in their step ceiling (50, 45 or 40 ps), and a shift is two crossings' difference over 32.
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
