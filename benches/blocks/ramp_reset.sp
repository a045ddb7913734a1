Ramp reset settling and charge injection
* Bias, sink, source, reset and capacitor with bench pulse sources (100 ps edges through 50 Ohm).
* A capture at 50 ns discharges RAMP for 1.5 T (T = 6.25 ns); at that deepest point DIS goes off and RST
* on at once, as a reset from RST_N does. Then RST goes off alone, to see its charge injection, and on
* again after 3 T. Prints the reset switch's resistance at VSTART, VSTART's dip, the time from RST on
* until RAMP is within 1 mV of VSTART and VSTART within 1 mV of its idle level, that time counted in
* periods from the capture, and the step that RST's release leaves on RAMP.

.param T=6.25n tr=100p vh={vdd}
.param tc=50n tr1={tc+1.5*T} ti={tr1+30*T} tb={ti+3*T}

* Supply and reference
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
IREF vdd iref 10u
RREF vdd iref 10meg
CREF vdd iref 0.2p

* Switch drives
VRST rst_s 0 PWL(0 {vh} {tc} {vh} {tc+tr} 0 {tr1} 0 {tr1+tr} {vh} {ti} {vh} {ti+tr} 0 {tb} 0 {tb+tr} {vh})
VRSTB rstb_s 0 PWL(0 0 {tc} 0 {tc+tr} {vh} {tr1} {vh} {tr1+tr} 0 {ti} 0 {ti+tr} {vh} {tb} {vh} {tb+tr} 0)
VDIS dis_s 0 PWL(0 0 {tc} 0 {tc+tr} {vh} {tr1} {vh} {tr1+tr} 0)
VDISB disb_s 0 PWL(0 {vh} {tc} {vh} {tc+tr} 0 {tr1} 0 {tr1+tr} {vh})
VCHG chg_s 0 0
VCHGB chgb_s 0 {vh}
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
CRAMP ramp 0 20f
* Test current for the switch resistance
IRON 0 ramp 0

* Edge times as voltages, for the measurement
VTC ptc 0 {tc}
VTR ptr 0 {tr1}
VTI pti 0 {ti}
VPER pper 0 {T}

.control
op
let v0 = v(ramp)-v(vstart)
set v0s = $&v0
alter IRON = 1u
op
let ron = (v(ramp)-v(vstart)-$v0s)/1u
let ron_kohm = ron/1e3
echo "ron_kohm = $&ron_kohm"
alter IRON = 0
tran 2p 305n 0 20p
let c0 = v(ptc)[0]
let r1 = v(ptr)[0]
let i0 = v(pti)[0]
let per = v(pper)[0]
let t0 = c0-1n
meas tran vstart_idle find v(vstart) at=$&t0
let dv = v(ramp)-v(vstart)
let ds = v(vstart)-vstart_idle
meas tran ramp_low min v(ramp) from=$&c0 to=$&i0
meas tran vstart_low min v(vstart) from=$&r1 to=$&i0
let t1 = i0-1n
meas tran t_ramp when dv=-1m cross=last from=$&r1 to=$&t1
meas tran t_vst when ds=-1m cross=last from=$&r1 to=$&t1
let t_set = t_ramp
if t_vst > t_ramp
  let t_set = t_vst
end
let settle_ns = 1e9*(t_set-r1)
let reset_cycles = (t_set-c0)/per
let vstart_dip_mv = 1e3*(vstart_idle-vstart_low)
let t2 = i0+3*per-0.2n
meas tran inj find dv at=$&t2
let inject_mv = 1e3*inj
echo "vstart = $&vstart_idle"
echo "ramp_low = $&ramp_low"
echo "vstart_dip_mv = $&vstart_dip_mv"
echo "settle_ns = $&settle_ns"
echo "reset_cycles = $&reset_cycles"
echo "inject_mv = $&inject_mv"
wrdata ramp_reset v(ramp) v(vstart)
.endc
.end
