* Ramp reset switch
* Transmission gate from RAMP to VSTART. The PMOS n-well sits on VSTART: with it on VDD the body
* effect leaves the PMOS nearly off at 1.1 V at ss_cold.
* Low-threshold devices: with slow transistors at -40 C and low-resistance poly, VSTART falls to 0.91 V,
* where the standard PMOS and NMOS gave 18 kOhm together; the low-threshold pair gives 1.5 kOhm there.
.subckt dart_reset VDD VSS RST RSTB RAMP VSTART
* PMOS: 10 um at the low-threshold device's least length, about 0.7 kOhm at 1.1 V at ss_cold
XP RAMP RSTB VSTART VSTART sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS: conducts at tt and ff_hot, where the PMOS alone is weaker at low VSTART
XN RAMP RST VSTART VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS dummy: half the switch, both ends on RAMP, driven the other way; it takes back the channel and
* overlap charge that the switch leaves on RAMP as it opens (-1.5 to -3.2 mV remain, a fixed offset).
* It is on through the whole conversion, so RAMP sees it alike in both phases.
XPD RAMP RST RAMP VSTART sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends dart_reset
