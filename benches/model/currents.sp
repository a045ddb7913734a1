Ramp currents for the model
* Sink and source biased by dart_bias as in the top level, each into its own voltage source on RAMP,
* steered to RAMP. Writes the discharge current id and the recharge current ic against RAMP's level
* (0.30 to 1.45 V, past every VSTART and every swing) to currents.txt, and prints VSTART.

* Supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 10u
RREF vdd iref 10meg
CREF vdd iref 0.2p

* Steering: sink to RAMP, source to RAMP
VDIS dis 0 {vdd}
VDISB disb 0 0
VCHG chg 0 {vdd}
VCHGB chgb 0 0

* Device under test
XB vdd 0 ng pg nb nc ncd pb pc vstart nt dart_bias
XS vdd 0 iref ng nb nc ncd dis disb rs ipd dart_sink
XP vdd 0 ipd pg pb pc chg chgb rc dart_source
VRS rs 0 1.0
VRC rc 0 1.0

.control
set wr_singlescale
set wr_vecnames
op
let vstart = v(vstart)
print vstart

* Each output swept while the other holds 1.0 V
dc VRS 0.30 1.45 0.01
let ramp = v(rs)
let id = -i(vrs)
wrdata sink.txt ramp id
dc VRC 0.30 1.45 0.01
let ramp = v(rc)
let ic = i(vrc)
wrdata source.txt ramp ic
.endc
.end
