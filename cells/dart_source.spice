* Ramp source
* PMOS array of nine 1.25 uA units: diode 8 (the 10 uA copy), output 1. Every leg stacks main units,
* a switch and a cascode at the same density, so each main unit sees the same drain voltage, 0.20 V
* under VDD at ss_cold and 0.25 V at tt (PC is made for it in dart_bias).
.subckt dart_source VDD VSS IPD PG PB PC CHG CHGB RAMP

* Copy input to diode gate
* No DC current flows in it; it damps the diode loop against the input node
XRG IPD PG VSS sky130_fd_pr__res_high_po w=0.35 l=20

* Diode leg
* main units: L=10 for 0.34 mV of threshold mismatch (0.45% of current) each; W=30 for weak
* inversion, saturated at 0.2 V
XMD1 XD PG VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD2 XD PG VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD3 XD PG VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD4 XD PG VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD5 XD PG VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD6 XD PG VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD7 XD PG VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD8 XD PG VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
* always-on switch: eight output switches for the same drop at 10 uA
XSD YD VSS XD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode: eight output cascodes, same density, so XD sits at the output's drain voltage
XCD IPD PC YD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Output unit
XMO X PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Steering at the mirror drain
* switches: 1 um, a drop under 1 mV at 1.25 uA and little charge
XSR YR SR X VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSV YV SV X VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch gates through 100 kOhm: about 0.4 ns, so the RAMP cascode is off before YR is let go,
* and the two switches overlap at the change
XRSR CHGB SR VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSV CHG SV VSS sky130_fd_pr__res_high_po w=0.35 l=100
* split cascodes: weak inversion at 1.25 uA, 0.15 V across them at the top of the swing at ss_cold;
* small, for little gate charge
XCR RAMP GR YR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCV VSS PC YV VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RAMP cascode gate: PC while charging, VDD otherwise
* A floating YR would creep down for as long as the cascode stays on, feeding RAMP a charge that
* depends on the time since the last recharge. Held hard off, the cascode leaves YR at the mirror
* drain's level, where the next recharge finds it.
XGRN GR CHG PC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up: fast, ahead of the switch gate's 0.4 ns
XGRU GR CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends dart_source
