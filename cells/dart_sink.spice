* Ramp sink
* NMOS array of twelve 5 uA units: diode 2, output 8 (40 uA), copy 2 (10 uA). Every leg stacks main
* units, a switch and a cascode at the same density, so each main unit sees the same drain voltage,
* about 0.25 V (NC is made for it in dart_bias).
.subckt dart_sink VDD VSS IREF NG NB NC DIS DISB RAMP IPD

* Reference to diode gate
* No DC current flows in it; it damps the diode loop against the reference pin's capacitance
XRG IREF NG VSS sky130_fd_pr__res_high_po w=0.35 l=20

* Diode leg
* main units: L=5 for 0.39 mV of threshold mismatch (0.4% of current) each; W=15 for a 0.15 V
* overdrive, saturated at 0.25 V; two fingers share the drain
XMD1 XD NG VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMD2 XD NG VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
* always-on switch: a quarter of the output switch for the same drop at 10 uA
XSD YD VDD XD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode: a quarter of the output cascode, same density, so XD sits at the outputs' drain voltage
XCD IREF NC YD VSS sky130_fd_pr__nfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Output units
XMO1 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO2 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO3 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO4 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO5 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO6 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO7 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMO8 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16

* Steering at the mirror drain
* switches: 4 um for about 6 mV at 40 uA, minimum length for little charge
XSR YR SR X VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSV YV SV X VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch gates through 50 kOhm: about 0.4 ns, so the RAMP cascode is off before YR is let go,
* and the two switches overlap at the change, keeping X from collapsing
XRSR DIS SR VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRSV DISB SV VSS sky130_fd_pr__res_high_po w=0.35 l=50
* split cascodes: weak inversion at 40 uA, saturated 0.15 V above the switch at RAMP 0.40 V; L=0.35
* for gain (about 20) against little gate charge; RAMP sees the same drain in both phases
XCR RAMP GR YR VSS sky130_fd_pr__nfet_01v8 w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=29.16 ps=58.32
XCV VDD NC YV VSS sky130_fd_pr__nfet_01v8 w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=29.16 ps=58.32

* RAMP cascode gate: NC while discharging, VSS otherwise
* A floating YR would creep up for as long as the cascode stays on, drawing a charge from RAMP that
* depends on the time since the last conversion. Held hard off, the cascode leaves YR at the mirror
* drain's level, where the next discharge finds it.
* pass gate: low-threshold PMOS with its n-well on NC passes NC at ss_cold, where the NMOS is weak
XGRN GR DIS NC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGRP GR DISB NC NC sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down: fast, ahead of the switch gate's 0.4 ns
XGRD GR DISB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Copy leg
XMC1 XC NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XMC2 XC NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
XSC YC VDD XC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCC IPD NC YC VSS sky130_fd_pr__nfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Wire loads
CW_IREF IREF VSS 5f
CW_X X VSS 8f
CW_GR GR VSS 2f
CW_XD XD VSS 4f
CW_XC XC VSS 4f
CW_RAMP RAMP VSS 3f
CW_IPD IPD VSS 10f
.ends dart_sink
