Dart-Stretch supply bench
.include dart_bench.spice
VVDD vdd_src 0 {vdd}

* Four conversions of 0.5 T + 60 ps back to back, the highest rate
.param dt={period/2+60p}
.param k1=32 k2=60 k3=88 k4=116
.param tc1={k1*period-dt} tc2={k2*period-dt} tc3={k3*period-dt} tc4={k4*period-dt}
.param width={2*period} tstop={142*period}

* Capture through 50 ohm
VCAP cap_src 0 pwl(0 0
+ {tc1-50p} 0 {tc1+50p} {vdd} {tc1+width} {vdd} {tc1+width+100p} 0
+ {tc2-50p} 0 {tc2+50p} {vdd} {tc2+width} {vdd} {tc2+width+100p} 0
+ {tc3-50p} 0 {tc3+50p} {vdd} {tc3+width} {vdd} {tc3+width+100p} 0
+ {tc4-50p} 0 {tc4+50p} {vdd} {tc4+width} {vdd} {tc4+width+100p} 0)
RCAP cap_src capture 50

* Reset at power-up
VRSTN rstn_src 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd})
RRSTN rstn_src rst_n 50

* tstop: the fourth DONE rises at 139.1 periods
* Steps of 200 ps at most, under the logic's 250 ps d_cosim delay (cells/dart_top.spice): a quarter to a
* third less time than 50 ps steps. Against 50 ps steps and the 100 ps delay the mean current moved by
* 0.03 uA.
.tran 50p {tstop} 0 200p
.control
set wr_singlescale
set wr_vecnames
save cap_src clk_src done ovf unf stop code5 code4 code3 code2 code1 code0 i(vvdd)
run
let i_vdd = -i(vvdd)
wrdata waves.txt cap_src clk_src done ovf unf stop code5 code4 code3 code2 code1 code0 i_vdd
.endc
.end
