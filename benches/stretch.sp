Dart-Stretch stretch bench
.include dart_bench.spice
VVDD vdd_src 0 {vdd}

* Intervals of 0.6 T and 1.4 T, E0 at edges k1 and k2
* The run is as long as its two conversions need. DONE first rises 25.2 periods from the start (RST_N's
* release at 2 periods, then the logic's recovery), and capture 1 at 27.4 T comes 2.2 periods after it.
* Capture 2 comes 6.5 periods after the first conversion's DONE (54.1 T), the spacing of the 121-period
* run before: 2.5 periods after it, the filters' memory of the first conversion moved the second crossing by
* about -100 ps at tt and ff_hot, 0.1% of the factor. The second DONE rises at 113.1 T (code 45), and the
* run ends at 117 T, 2 periods after a DONE one code later, as a mismatch sample may give; the post script
* needs DONE to rise after each conversion. Each time is the latest of the three corners. The model bench
* runs this deck as its whole circuit.
.param dt1={0.6*period} dt2={1.4*period}
.param k1=28 k2=62
.param tc1={k1*period-dt1} tc2={k2*period-dt2}
.param width={2*period} tstop={117*period}

* Capture through 50 ohm
VCAP cap_src 0 pwl(0 0
+ {tc1-50p} 0 {tc1+50p} {vdd} {tc1+width} {vdd} {tc1+width+100p} 0
+ {tc2-50p} 0 {tc2+50p} {vdd} {tc2+width} {vdd} {tc2+width+100p} 0)
RCAP cap_src capture 50

* Reset at power-up
VRSTN rstn_src 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd})
RRSTN rstn_src rst_n 50

* Steps of 200 ps at most, under the logic's 250 ps d_cosim delay (cells/dart_top.spice): a quarter to a
* third less time than 50 ps steps. Against 50 ps steps and the 100 ps delay the factor moved by 0.03 at
* most (ss_cold), 0.1%; 50, 45 and 40 ps steps alone move it by 0.02. Steps of 300 ps, with a 400 ps
* delay, saved little more and moved the worst ripple shift by 5 ps.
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
