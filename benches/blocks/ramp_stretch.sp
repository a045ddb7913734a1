Ramp stretch factor
* Bias, sink, source, reset and capacitor with bench pulse sources (100 ps edges through 50 Ohm,
* complements from sources of the same kind). Five conversions back to back, T = 6.25 ns: w (1.0 T, from
* the idle operating point), a (0.6 T), b (1.4 T), c (0.6 T, after b) and d (1.0 T). At capture RST goes
* off and DIS on, at E0 DIS off and CHG on; CHG goes off and RST on at the falling clock edge after the
* first rising edge that finds RAMP above VSTART, as the control logic does, and RST holds 6 T.
* Prints the stretch factor from the interpolated times at which RAMP crosses back over VSTART in a and
* b, VSTART at idle, the depth of a and b, the crossing shift of c against a (the conversion before) and
* of w against d (a start from long idle) in ps, the ratio of the mid-phase slopes, and RAMP's settling
* to within 1 mV of VSTART after the reset that ends b.

.param T=6.25n tr=100p vh={vdd}
* Conversion times
.param tcw=20n tew={tcw+1.0*T} toffw={tew+(floor(32*1.0)+1.5)*T}
.param tc1={toffw+6*T} te1={tc1+0.6*T} toff1={te1+(floor(32*0.6)+1.5)*T}
.param tc2={toff1+6*T} te2={tc2+1.4*T} toff2={te2+(floor(32*1.4)+1.5)*T}
.param tc3={toff2+6*T} te3={tc3+0.6*T} toff3={te3+(floor(32*0.6)+1.5)*T}
.param tc4={toff3+6*T} te4={tc4+1.0*T} toff4={te4+(floor(32*1.0)+1.5)*T}
.param tend={toff4+6*T}

* Supply and reference
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
IREF vdd iref 10u
RREF vdd iref 10meg
CREF vdd iref 0.2p

* Switch drives: true and complement
VRST rst_s 0 PWL(0 {vh} {tcw} {vh} {tcw+tr} 0 {toffw} 0 {toffw+tr} {vh} {tc1} {vh} {tc1+tr} 0 {toff1} 0 {toff1+tr} {vh} {tc2} {vh} {tc2+tr} 0 {toff2} 0 {toff2+tr} {vh} {tc3} {vh} {tc3+tr} 0 {toff3} 0 {toff3+tr} {vh} {tc4} {vh} {tc4+tr} 0 {toff4} 0 {toff4+tr} {vh})
VRSTB rstb_s 0 PWL(0 0 {tcw} 0 {tcw+tr} {vh} {toffw} {vh} {toffw+tr} 0 {tc1} 0 {tc1+tr} {vh} {toff1} {vh} {toff1+tr} 0 {tc2} 0 {tc2+tr} {vh} {toff2} {vh} {toff2+tr} 0 {tc3} 0 {tc3+tr} {vh} {toff3} {vh} {toff3+tr} 0 {tc4} 0 {tc4+tr} {vh} {toff4} {vh} {toff4+tr} 0)
VDIS dis_s 0 PWL(0 0 {tcw} 0 {tcw+tr} {vh} {tew} {vh} {tew+tr} 0 {tc1} 0 {tc1+tr} {vh} {te1} {vh} {te1+tr} 0 {tc2} 0 {tc2+tr} {vh} {te2} {vh} {te2+tr} 0 {tc3} 0 {tc3+tr} {vh} {te3} {vh} {te3+tr} 0 {tc4} 0 {tc4+tr} {vh} {te4} {vh} {te4+tr} 0)
VDISB disb_s 0 PWL(0 {vh} {tcw} {vh} {tcw+tr} 0 {tew} 0 {tew+tr} {vh} {tc1} {vh} {tc1+tr} 0 {te1} 0 {te1+tr} {vh} {tc2} {vh} {tc2+tr} 0 {te2} 0 {te2+tr} {vh} {tc3} {vh} {tc3+tr} 0 {te3} 0 {te3+tr} {vh} {tc4} {vh} {tc4+tr} 0 {te4} 0 {te4+tr} {vh})
VCHG chg_s 0 PWL(0 0 {tew} 0 {tew+tr} {vh} {toffw} {vh} {toffw+tr} 0 {te1} 0 {te1+tr} {vh} {toff1} {vh} {toff1+tr} 0 {te2} 0 {te2+tr} {vh} {toff2} {vh} {toff2+tr} 0 {te3} 0 {te3+tr} {vh} {toff3} {vh} {toff3+tr} 0 {te4} 0 {te4+tr} {vh} {toff4} {vh} {toff4+tr} 0)
VCHGB chgb_s 0 PWL(0 {vh} {tew} {vh} {tew+tr} 0 {toffw} 0 {toffw+tr} {vh} {te1} {vh} {te1+tr} 0 {toff1} 0 {toff1+tr} {vh} {te2} {vh} {te2+tr} 0 {toff2} 0 {toff2+tr} {vh} {te3} {vh} {te3+tr} 0 {toff3} 0 {toff3+tr} {vh} {te4} {vh} {te4+tr} 0 {toff4} 0 {toff4+tr} {vh})
RRST rst_s rst 50
RRSTB rstb_s rstb 50
RDIS dis_s dis 50
RDISB disb_s disb 50
RCHG chg_s chg 50
RCHGB chgb_s chgb 50

* Ramp core
XB vdd 0 ng pg nb nc ncd pb pc vstart nt dart_bias
XS vdd 0 iref ng nb nc ncd dis disb ramp ipd dart_sink
XP vdd 0 ipd pg pb pc chg chgb ramp dart_source
XR vdd 0 rst rstb ramp vstart dart_reset
XC ramp 0 dart_cap
* RAMP's route in the top level
CRAMP ramp 0 20f

* Edge times as voltages, for the measurement
VTC1 ptc1 0 {tc1}
VTC2 ptc2 0 {tc2}
VTC3 ptc3 0 {tc3}
VTEW ptew 0 {tew}
VTE1 pte1 0 {te1}
VTE2 pte2 0 {te2}
VTE3 pte3 0 {te3}
VTE4 pte4 0 {te4}
VTOF2 ptof2 0 {toff2}
VPER pper 0 {T}

* 20 ps steps at most; the sources' corners are breakpoints
.tran 2p {tend} 0 20p
.control
run
* Edge times
let c1 = v(ptc1)[0]
let c2 = v(ptc2)[0]
let c3 = v(ptc3)[0]
let ew = v(ptew)[0]
let e1 = v(pte1)[0]
let e2 = v(pte2)[0]
let e3 = v(pte3)[0]
let e4 = v(pte4)[0]
let o2 = v(ptof2)[0]
let per = v(pper)[0]
let dv = v(ramp)-v(vstart)
let adv = abs(dv)
* Idle level and depths
let t0 = c1-1n
meas tran vstart_idle find v(vstart) at=$&t0
let t1 = e1+2n
meas tran ramp_min1 min v(ramp) from=$&e1 to=$&t1
let t1 = e2+2n
meas tran ramp_min2 min v(ramp) from=$&e2 to=$&t1
let depth1_mv = 1e3*(vstart_idle-ramp_min1)
let depth2_mv = 1e3*(vstart_idle-ramp_min2)
* Crossings, first rising one after E0 + T
let t1 = ew+per
meas tran txw when dv=0 rise=1 from=$&t1
let t1 = e1+per
meas tran tx1 when dv=0 rise=1 from=$&t1
let t1 = e2+per
meas tran tx2 when dv=0 rise=1 from=$&t1
let t1 = e3+per
meas tran tx3 when dv=0 rise=1 from=$&t1
let t1 = e4+per
meas tran tx4 when dv=0 rise=1 from=$&t1
let stretch = ((tx2-e2)-(tx1-e1))/((e2-c2)-(e1-c1))
let repeat_ps = 1e12*((tx3-e3)-(tx1-e1))
let first_ps = 1e12*((txw-ew)-(tx4-e4))
* Mid-phase slopes of b
let t1 = c2+2n
meas tran vd_a find v(ramp) at=$&t1
let t1 = c2+7n
meas tran vd_b find v(ramp) at=$&t1
let t1 = e2+50n
meas tran vc_a find v(ramp) at=$&t1
let t1 = e2+250n
meas tran vc_b find v(ramp) at=$&t1
let slope_ratio = ((vd_a-vd_b)/5n)/((vc_b-vc_a)/200n)
* Settling after the reset that ends b
let t1 = c3-1n
meas tran t_set2 when adv=1m cross=last from=$&o2 to=$&t1
let settle_ns = 1e9*(t_set2-o2)
echo "stretch = $&stretch"
echo "vstart = $&vstart_idle"
echo "depth1_mv = $&depth1_mv"
echo "depth2_mv = $&depth2_mv"
echo "repeat_ps = $&repeat_ps"
echo "first_ps = $&first_ps"
echo "slope_ratio = $&slope_ratio"
echo "settle_ns = $&settle_ns"
wrdata ramp_stretch v(ramp) v(vstart)
.endc
.end
