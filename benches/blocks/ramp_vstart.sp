Start level output impedance and supply ripple
* Bias, sink, source, reset and capacitor idle: RST on, sink and source dumping. VDD from {vdd} through
* 1 Ohm with a 50 mV pp 20 MHz square ripple (1 ns edges) that starts with a half-height step at 100 ns,
* so the filters start at their mean; the reference is 10 uA from VDD with 10 MOhm and 0.2 pF beside it.
* Prints VSTART, its output impedance at 10 kHz and 1 MHz, and the peak-to-peak ripple on VSTART, NB and
* PB (relative to VDD) and on RAMP over 1.5 to 2.5 us.

* Supply with ripple
VSUP vs1 0 {vdd}
VRIP vs2 vs1 PULSE(-25m 25m 100n 1n 1n 24n 50n)
VCOMP vs3 vs2 PWL(0 25m 100n 25m 101n 0)
RSUP vs3 vdd 1

* Reference
IREF vdd iref 10u
RREF vdd iref 10meg
CREF vdd iref 0.2p

* Idle switch levels
VRST rst 0 {vdd}
VRSTB rstb 0 0
VDIS dis 0 0
VDISB disb 0 {vdd}
VCHG chg 0 0
VCHGB chgb 0 {vdd}

* Ramp core
XB vdd 0 ng pg nb nc ncd pb pc vstart nt dart_bias
XS vdd 0 iref ng nb nc ncd dis disb ramp ipd dart_sink
XP vdd 0 ipd pg pb pc chg chgb ramp dart_source
XR vdd 0 rst rstb ramp vstart dart_reset
XC ramp 0 dart_cap
CRAMP ramp 0 20f

* Test current for the output impedance
IZ 0 vstart DC 0 AC 1

.control
ac dec 10 10k 1meg
meas ac z10k find vm(vstart) at=10k
meas ac z1meg find vm(vstart) at=1meg
let zout_10k_kohm = z10k/1e3
let zout_1meg_kohm = z1meg/1e3
echo "zout_10k_kohm = $&zout_10k_kohm"
echo "zout_1meg_kohm = $&zout_1meg_kohm"
tran 50p 2.5u 0 0.2n
let pbr = v(vdd)-v(pb)
let pcr = v(vdd)-v(pc)
meas tran vstart_mean avg v(vstart) from=1.5u to=2.5u
meas tran vst_hi max v(vstart) from=1.5u to=2.5u
meas tran vst_lo min v(vstart) from=1.5u to=2.5u
meas tran nb_max max v(nb) from=1.5u to=2.5u
meas tran nb_min min v(nb) from=1.5u to=2.5u
meas tran pb_max max pbr from=1.5u to=2.5u
meas tran pb_min min pbr from=1.5u to=2.5u
meas tran ra_max max v(ramp) from=1.5u to=2.5u
meas tran ra_min min v(ramp) from=1.5u to=2.5u
let vstart_ripple_mv = 1e3*(vst_hi-vst_lo)
let nb_ripple_mv = 1e3*(nb_max-nb_min)
let pb_ripple_mv = 1e3*(pb_max-pb_min)
let ramp_ripple_mv = 1e3*(ra_max-ra_min)
echo "vstart = $&vstart_mean"
echo "vstart_ripple_mv = $&vstart_ripple_mv"
echo "nb_ripple_mv = $&nb_ripple_mv"
echo "pb_ripple_mv = $&pb_ripple_mv"
echo "ramp_ripple_mv = $&ramp_ripple_mv"
wrdata ramp_vstart v(vstart) v(nb) pbr v(vdd)
.endc
.end
