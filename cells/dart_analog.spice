* Dart-Stretch analog macro
* The seven analog blocks and the wiring between them: the edge path, the ramp core (bias, sink, source,
* reset switch, capacitor) and the comparator. The control logic outside it reads CLK_LOGIC, CAPTURE_RX,
* RST_N_RX, GATE, ACCEPT_HELD, SEEN and CMP, and drives ACCEPT, HOLD and CHG.
.subckt dart_analog VDD VSS IREF CLK CAPTURE RST_N ACCEPT HOLD CHG CLK_LOGIC CAPTURE_RX RST_N_RX GATE
+ ACCEPT_HELD SEEN CMP

* Edge path
* Receivers, gate latch, E0's sampling flop, logic clock, switch drivers and the comparator's SR latch
XEDGE VDD VSS CLK CAPTURE RST_N ACCEPT HOLD CHG outp outn CLK_LOGIC CAPTURE_RX RST_N_RX GATE ACCEPT_HELD
+ SEEN CMP clk_latch dis_g dis_b_g rst_g rst_b_g chg_g chg_b_g dart_edge

* Ramp core
XSINK VDD VSS IREF ng nb nc ncd dis_g dis_b_g ramp ipd dart_sink
XSOURCE VDD VSS ipd pg pb pc chg_g chg_b_g ramp dart_source
XBIAS VDD VSS ng pg nb nc ncd pb pc vstart nt dart_bias
XRESET VDD VSS rst_g rst_b_g ramp vstart dart_reset
XCAP ramp VSS dart_cap

* Comparator
XLATCH VDD VSS ramp vstart clk_latch nt outp outn dart_latch

* Wire loads between blocks
* about 0.1 fF per um of route, until the macro is drawn
CWLAT clk_latch VSS 15f
CWRAMP ramp VSS 20f
CWVSTART vstart VSS 20f
CWOUTP outp VSS 3f
CWOUTN outn VSS 3f
CWCMP CMP VSS 3f
CWCLKL CLK_LOGIC VSS 3f
CWDIS dis_g VSS 10f
CWDISB dis_b_g VSS 10f
CWCHG chg_g VSS 10f
CWCHGB chg_b_g VSS 10f
CWRSTG rst_g VSS 10f
CWRSTB rst_b_g VSS 10f
CWNB nb VSS 10f
CWNC nc VSS 10f
CWNCD ncd VSS 10f
CWPB pb VSS 10f
CWPC pc VSS 10f
CWNT nt VSS 10f
CWIPD ipd VSS 10f
.ends dart_analog
