Dart-Stretch code bench
.include dart_bench.spice
VVDD vdd_src 0 {vdd}

* Seven intervals from 0.5 T + 60 ps to 1.5 T - 60 ps
* E0 of conversion i is edge k_i, so the capture edge lies dt_i before it
.param spacing={(period-120p)/6}
.param dt1={period/2+60p} dt2={dt1+spacing} dt3={dt1+2*spacing} dt4={dt1+3*spacing}
.param dt5={dt1+4*spacing} dt6={dt1+5*spacing} dt7={dt1+6*spacing}
.param k1=32 k2=63 k3=99 k4=140 k5=186 k6=238 k7=295
.param tc1={k1*period-dt1} tc2={k2*period-dt2} tc3={k3*period-dt3} tc4={k4*period-dt4}
.param tc5={k5*period-dt5} tc6={k6*period-dt6} tc7={k7*period-dt7}
.param width={2*period} tstop={350*period}

* Capture through 50 ohm
VCAP cap_src 0 pwl(0 0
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

* tstop: the seventh DONE rises at 349.1 periods at tt and ff_hot (code 48), 348.2 at ss_cold (47)
* Steps of 200 ps at most, under the logic's 250 ps d_cosim delay (cells/dart_top.spice): a quarter to a
* third less time than 50 ps steps. Against 50 ps steps and the 100 ps delay the codes were the same at tt
* and ff_hot; at ss_cold the second conversion, on a code boundary, gave 21 for 22, as it does with 45 ps
* steps.
.tran 50p {tstop} 0 200p

* Run into waves.raw and load it back
* ngspice writes a raw file point by point while it runs, so meas.progress can show the simulated time
* (make demo); loaded back, the waveforms are the same numbers as those kept in memory.
.control
set wr_singlescale
set wr_vecnames
save cap_src clk_src done ovf unf stop code5 code4 code3 code2 code1 code0 v(xdut.xanalog.ramp) v(xdut.xanalog.vstart)
run waves.raw
load waves.raw
let ramp = v(xdut.xanalog.ramp)
let vstart = v(xdut.xanalog.vstart)
wrdata waves.txt cap_src clk_src done ovf unf stop code5 code4 code3 code2 code1 code0 ramp vstart
.endc
.end
