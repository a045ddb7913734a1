Ramp currents over the swing
* Sink and source biased by dart_bias, each into its own voltage source on RAMP.
* The supply sits 25 mV under {vdd}, the trough of the supply ripple. The sink is swept over RAMP
* 0.40 to 1.35 V, past the highest VSTART (1.29 V with fast transistors and high-resistance poly); the
* source from 0.40 V up to 0.36 V under the supply, or 1.35 V if lower.
* Prints VSTART; the comparator tail bias NT and its diode's current nt_ua; the bias current bias_ua; the
* supply current of the three cells with the reference, the sink's 40 uA counted as if dumped to VDD,
* supply_ua; the discharge current id_ua, the recharge current ic_ua and their ratio at VSTART; and each
* current's variation over its swing (largest less smallest, over the value at VSTART) in %.

* Supply and reference
VDD vdd 0 {vdd-0.025}
VDDB vddb 0 {vdd-0.025}
IREF vdd iref 10u
RREF vdd iref 10meg
CREF vdd iref 0.2p

* Steering: sink to RAMP, source to RAMP
VDIS dis 0 {vdd-0.025}
VDISB disb 0 0
VCHG chg 0 {vdd-0.025}
VCHGB chgb 0 0

* Device under test
XB vddb 0 ng pg nb nc ncd pb pc vstart nt dart_bias
XS vdd 0 iref ng nb nc ncd dis disb rs ipd dart_sink
XP vdd 0 ipd pg pb pc chg chgb rc dart_source
VRS rs 0 1.0
VRC rc 0 1.0

.control
op
let vst = v(vstart)
let vtop = v(vdd)-0.36
if vtop > 1.35
  let vtop = 1.35
end
echo "vstart = $&vst"
let bias_ua = -1e6*i(vddb)
let supply_ua = 1e6*(-i(vdd)-i(vddb)-i(vrs))
echo "bias_ua = $&bias_ua"
echo "supply_ua = $&supply_ua"
let nt = v(nt)
let nt_ua = 1e6*@m.xb.xntd.msky130_fd_pr__nfet_01v8[id]
echo "nt = $&nt"
echo "nt_ua = $&nt_ua"
print v(ng) v(nb) v(nc) v(pg) v(pb) v(pc) v(nt) v(xb.n) v(xb.g) v(xb.bp) v(xs.x) v(xs.xd) v(xs.xc) v(ipd) v(xp.x) v(xp.xd)
set vs = $&vst
set vt = $&vtop
dc VRS 0.40 1.35 0.005
let id = -i(vrs)
meas dc id_at find id at=$vs
let id_spread = 100*(vecmax(id)-vecmin(id))/id_at
let id_ua = 1e6*id_at
echo "id_ua = $&id_ua"
echo "id_spread_pct = $&id_spread"
set ida = $&id_at
dc VRC 0.40 $vt 0.005
let ic = i(vrc)
meas dc ic_at find ic at=$vs
let ic_spread = 100*(vecmax(ic)-vecmin(ic))/ic_at
let ic_ua = 1e6*ic_at
let ratio = $ida/ic_at
echo "ic_ua = $&ic_ua"
echo "ic_spread_pct = $&ic_spread"
echo "ratio = $&ratio"
echo "source_top = $vt"
.endc
.end
