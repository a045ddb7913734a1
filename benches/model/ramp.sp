Ramp with its comparator for the model
* Bias, sink, source, reset, capacitor and the clocked comparator with its SR latch, switched by bench
* pulse sources (100 ps edges through 50 Ohm, complements from sources of the same kind) as the logic
* does: RST off and DIS on at the capture, DIS off at E0, CHG on at the falling edge after E0 and off,
* with RST on, two and a half periods after the crossing is due. The clock rises at every multiple of
* T. Three conversions: a (1.0 T) from the idle operating point, b (1.4 T), c (1.0 T) back to back.
* The edge times come from the model bench as parameters: tca tea toffa, tcb teb toffb, tcc tec toffc,
* tend. Writes RAMP and VSTART.

.param T=6.25n tr=100p vh={vdd}

* Supply and reference
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
IREF vdd iref 10u
RREF vdd iref 10meg
CREF vdd iref 0.2p

* Clock, as the top level's comparator receives it
VCLK clk_s 0 pulse(0 {vh} {T-tr/2} {tr} {tr} {T/2-tr} {T})
RCLK clk_s clk 50
XCKBUF clk 0 0 vdd vdd clk_latch sky130_fd_sc_hd__clkbuf_4

* Switch drives: true and complement
VRST rst_s 0 PWL(0 {vh} {tca} {vh} {tca+tr} 0 {toffa} 0 {toffa+tr} {vh} {tcb} {vh} {tcb+tr} 0 {toffb} 0 {toffb+tr} {vh} {tcc} {vh} {tcc+tr} 0 {toffc} 0 {toffc+tr} {vh})
VRSTB rstb_s 0 PWL(0 0 {tca} 0 {tca+tr} {vh} {toffa} {vh} {toffa+tr} 0 {tcb} 0 {tcb+tr} {vh} {toffb} {vh} {toffb+tr} 0 {tcc} 0 {tcc+tr} {vh} {toffc} {vh} {toffc+tr} 0)
VDIS dis_s 0 PWL(0 0 {tca} 0 {tca+tr} {vh} {tea} {vh} {tea+tr} 0 {tcb} 0 {tcb+tr} {vh} {teb} {vh} {teb+tr} 0 {tcc} 0 {tcc+tr} {vh} {tec} {vh} {tec+tr} 0)
VDISB disb_s 0 PWL(0 {vh} {tca} {vh} {tca+tr} 0 {tea} 0 {tea+tr} {vh} {tcb} {vh} {tcb+tr} 0 {teb} 0 {teb+tr} {vh} {tcc} {vh} {tcc+tr} 0 {tec} 0 {tec+tr} {vh})
VCHG chg_s 0 PWL(0 0 {tea+T/2} 0 {tea+T/2+tr} {vh} {toffa} {vh} {toffa+tr} 0 {teb+T/2} 0 {teb+T/2+tr} {vh} {toffb} {vh} {toffb+tr} 0 {tec+T/2} 0 {tec+T/2+tr} {vh} {toffc} {vh} {toffc+tr} 0)
VCHGB chgb_s 0 PWL(0 {vh} {tea+T/2} {vh} {tea+T/2+tr} 0 {toffa} 0 {toffa+tr} {vh} {teb+T/2} {vh} {teb+T/2+tr} 0 {toffb} 0 {toffb+tr} {vh} {tec+T/2} {vh} {tec+T/2+tr} 0 {toffc} 0 {toffc+tr} {vh})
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
* RAMP's and VSTART's routes in the top level
CRAMP ramp 0 20f
CVSTART vstart 0 20f

* Comparator and SR latch
XLATCH vdd 0 ramp vstart clk_latch nt outp outn dart_latch
XSRP outn cmp_b 0 0 vdd vdd cmp sky130_fd_sc_hd__nand2_1
XSRN outp cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__nand2_1

* 20 ps steps at most; the sources' corners are breakpoints
.tran 20p {tend} 0 20p
.control
set wr_singlescale
set wr_vecnames
save ramp vstart
run
wrdata ramp.txt v(ramp) v(vstart)
.endc
.end
