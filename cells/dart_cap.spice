* Ramp capacitor
.subckt dart_cap RAMP VSS
* 0.75 pF at tt: 2 fF/um2 MIM over (w + 0.15) x (l + 0.15) um, the kit's edge allowance
XC1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
.ends dart_cap
