Start level recovery after a deep reset
* Bias, sink, source, reset and capacitor with bench pulse sources (100 ps edges through 50 Ohm).
* A capture at 50 ns discharges RAMP for 1.5 T (T = 6.25 ns); at that deepest point DIS goes off and RST
* on at once, as a reset from RST_N does, and RST stays on. The reset switch dumps about 0.3 pC from
* VSTART into RAMP. Prints VSTART's dip, its largest excursion above its idle level afterwards, and the
* time from RST on after which RAMP stays within 1 mV of VSTART and VSTART within 1 mV of its idle
* level, in ns and in periods from the capture; also the follower gate's and node N's largest moves.

.param T=6.25n tr=100p vh={vdd}
.param tc=50n tr1={tc+1.5*T} tstop=1.3u

* Supply and reference
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
IREF vdd iref 10u
RREF vdd iref 10meg
CREF vdd iref 0.2p

* Switch drives
VRST rst_s 0 PWL(0 {vh} {tc} {vh} {tc+tr} 0 {tr1} 0 {tr1+tr} {vh})
VRSTB rstb_s 0 PWL(0 0 {tc} 0 {tc+tr} {vh} {tr1} {vh} {tr1+tr} 0)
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

* Edge times as voltages, for the measurement
VTC ptc 0 {tc}
VTR ptr 0 {tr1}
VPER pper 0 {T}
VEND pend 0 {tstop}

.control
save v(ramp) v(vstart) v(xb.g) v(xb.n) v(ptc) v(ptr) v(pper) v(pend)
tran 20p 1.3u 0 20p
let c0 = v(ptc)[0]
let r1 = v(ptr)[0]
let per = v(pper)[0]
let te = v(pend)[0]-1n
let t0 = c0-1n
meas tran vstart_idle find v(vstart) at=$&t0
meas tran g_idle find v(xb.g) at=$&t0
meas tran n_idle find v(xb.n) at=$&t0
let dv = v(ramp)-v(vstart)
let ds = v(vstart)-vstart_idle
let adv = abs(dv)
let ads = abs(ds)
meas tran vstart_low min v(vstart) from=$&r1 to=$&te
meas tran vstart_high max v(vstart) from=$&r1 to=$&te
meas tran g_low min v(xb.g) from=$&r1 to=$&te
meas tran g_high max v(xb.g) from=$&r1 to=$&te
meas tran n_low min v(xb.n) from=$&r1 to=$&te
meas tran n_high max v(xb.n) from=$&r1 to=$&te
meas tran t_ramp when adv=1m cross=last from=$&r1 to=$&te
meas tran t_vst when ads=1m cross=last from=$&r1 to=$&te
let t_set = t_ramp
if t_vst > t_ramp
  let t_set = t_vst
end
let settle_ns = 1e9*(t_set-r1)
let settle_cycles = (t_set-c0)/per
let vstart_dip_mv = 1e3*(vstart_idle-vstart_low)
let vstart_over_mv = 1e3*(vstart_high-vstart_idle)
let g_dip_mv = 1e3*(g_idle-g_low)
let g_over_mv = 1e3*(g_high-g_idle)
let n_dip_mv = 1e3*(n_idle-n_low)
let n_over_mv = 1e3*(n_high-n_idle)
meas tran ds_end find ds at=$&te
let vstart_end_mv = 1e3*ds_end
echo "vstart = $&vstart_idle"
echo "vstart_dip_mv = $&vstart_dip_mv"
echo "vstart_over_mv = $&vstart_over_mv"
echo "vstart_end_mv = $&vstart_end_mv"
echo "g_dip_mv = $&g_dip_mv"
echo "g_over_mv = $&g_over_mv"
echo "n_dip_mv = $&n_dip_mv"
echo "n_over_mv = $&n_over_mv"
echo "settle_ns = $&settle_ns"
echo "settle_cycles = $&settle_cycles"
wrdata ramp_recovery v(ramp) v(vstart) v(xb.g) v(xb.n)
.endc
.end
