* Ramp sink
* NMOS array of twelve 5 uA units: diode 2, output 8 (40 uA), copy 2 (10 uA). The output is steered by
* the gates of two cascodes that share the output units' drain, so that drain carries 40 uA at all times
* and sits at the same voltage before, during and after a discharge. Every leg stacks main units and a
* cascode at the same density, so each main unit sees the same drain voltage, about 0.25 V (NC is made
* for it in dart_bias).
.subckt dart_sink VDD VSS IREF NG NB NC NCD DIS DISB RAMP IPD

* Reference to diode gate
* No DC current flows in it; it damps the diode loop against the reference pin's capacitance
XRG IREF NG VSS sky130_fd_pr__res_high_po w=0.35 l=20

* Diode leg
* main units: L=5 for 0.39 mV of threshold mismatch (0.4% of current) each; W=15 for a 0.15 V
* overdrive, saturated at 0.25 V; two fingers share the drain
XMD1 XD NG VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMD2 XD NG VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
* cascode: a quarter of an output cascode, same density, so XD sits at the output units' drain voltage
XCD IREF NC XD VSS sky130_fd_pr__nfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Output units
XMO1 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO2 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO3 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO4 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO5 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO6 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO7 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO8 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16

* Steering cascodes
* weak inversion at 40 uA, saturated at RAMP 0.40 V; L=0.35 for gain (about 20) against little gate
* charge. RAMP sees the drain of the same device in both phases.
XCR RAMP GR X VSS sky130_fd_pr__nfet_01v8 w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=29.16 ps=58.32
XCV VDD GV X VSS sky130_fd_pr__nfet_01v8 w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=29.16 ps=58.32

* Cascode gate drivers
* Inverters whose high level is NCD, the unfiltered twin of NC: a cascode conducts with its gate at NCD
* and is off at VSS. DIS and DISB overlap at each change, so one gate rises before the other falls and
* the drain never collapses; the current moves where the two gates cross, at the same point of the
* edges at the start and at the stop.
* Each gate takes about 45 fC at each rise. Drawn from the filtered NC, that charge sagged NC, and with it
* the output units' drain, by 20 mV over five conversions, and the crossing moved 45 ps (input-referred).
* NCD recovers within 0.1 us, so each conversion finds it settled.
* PMOS: low threshold with its n-well on NCD, for a V_SG of NCD alone (0.94 to 1.02 V)
* NMOS: narrow and long, so a gate falls about as fast as the other rises
XGRP GR DISB NCD NCD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGRN GR DISB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGVP GV DIS NCD NCD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGVN GV DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Copy leg
XMC1 XC NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMC2 XC NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XCC IPD NC XC VSS sky130_fd_pr__nfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends dart_sink
