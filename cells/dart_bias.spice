* Ramp bias
* Every branch runs from NB, the filtered reference gate: no feedback amplifier and no self-biased loop.
* Filters of NB and NC are referred to VSS, of PB and PC to VDD, so the mirrors' gate-source voltages hold
* while VDD moves. MOS capacitors are about 7.6 fF/um2.
.subckt dart_bias VDD VSS NG PG NB NC NCD PB PC VSTART NT

* Reference gate decoupling
* 3 pF with the diode's 100 uS closes the reference loop near 5 MHz, well damped
XCNG VSS NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS main gate filter
* 250 kOhm into 3 pF and the sink's ten unit gates, about 7.5 pF: 1.9 us
XRNB NG NB VSS sky130_fd_pr__res_high_po w=0.35 l=250
XCNB VSS NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS main gate filter, referred to VDD
* 400 kOhm into 3.8 pF and the source's output unit gate, about 5.5 pF: 2.2 us
XRPB PG PB VSS sky130_fd_pr__res_high_po w=0.35 l=400
XCPB VDD PB VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Reference sinks from NB
* long devices for little mismatch and drain-voltage dependence; currents at tt
* 2.0 uA for the bias PMOS diode
XNBP BP NB VSS VSS sky130_fd_pr__nfet_01v8 w=10.5 l=10 ad=3.04 as=3.04 pd=21.58 ps=21.58
* 1.45 uA for the PMOS cascode gate
XNPC PCR NB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=5 ad=1.31 as=1.31 pd=9.58 ps=9.58
* 0.4 uA for the start level's replica
XNRP G NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Bias PMOS mirror
* diode at 2 uA, L=8 for little mismatch in the start level's current; gate decoupled to VDD
XPBD BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=8 ad=1.86 as=1.86 pd=13.38 ps=13.38
XCBP VDD BP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS cascode gate
* 10 uA into a narrow long diode: its gate exceeds a cascode's by about 0.25 V, the sink units' drain
* voltage, and tracks it over the corners (0.22 to 0.27 V). The diode node is NCD, which drives the
* sink's switched cascode gates: at 10 uA its 21 kOhm and 2 pF recover from a gate's 45 fC in 40 ns.
XPNC NCD BP VDD VDD sky130_fd_pr__pfet_01v8 w=32.4 l=8 nf=4 ad=4.7 as=7.05 pd=34.4 ps=51.6
XNCD NCD NCD VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=4.7 nf=6 ad=0.37 as=0.42 pd=3.86 ps=4.41
XCNCD VSS NCD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NC for the sink's static cascodes: 100 kOhm into 15 pF, 1.5 us
XRNC NCD NC VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCNC1 VSS NC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCNC2 VSS NC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCNC3 VSS NC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCNC4 VSS NC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCNC5 VSS NC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS cascode gate, referred to VDD
* 1.45 uA into a narrow diode: the source's units keep 0.20 V at ss_cold, 0.25 V at tt
XPCD PCR PCR VDD VDD sky130_fd_pr__pfet_01v8 w=0.56 l=2 ad=0.16 as=0.16 pd=1.7 ps=1.7
* 100 kOhm into 15 pF: 1.5 us; low resistance for the source's RAMP cascode gate, which returns
* about 8 fC to PC at each recharge
XRPC PCR PC VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCPC1 VDD PC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPC2 VDD PC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPC3 VDD PC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPC4 VDD PC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPC5 VDD PC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Comparator tail bias
* 5.0 uA at tt into the fixed diode W=4 L=2; its own filter keeps kickback off NB
XPNT NTR BP VDD VDD sky130_fd_pr__pfet_01v8 w=16.7 l=8 ad=4.84 as=4.84 pd=33.98 ps=33.98
XNTD NTR NTR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 250 kOhm into 3.8 pF: 1 us
XRNT NTR NT VSS sky130_fd_pr__res_high_po w=0.35 l=250
XCNT VSS NT VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Start level
* 5.0 uA into N, 4.6 uA of it through 232 kOhm: N is 1.07 V at tt
XPN N BP VDD VDD sky130_fd_pr__pfet_01v8 w=16.9 l=8 ad=4.90 as=4.90 pd=34.38 ps=34.38
* narrow res_high_po spreads least over the corners (+7% at ss_cold, -9% at ff_hot)
XRV N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=232
* 3 pF on N: the copy's ripple current averages out over 0.7 us
XCN VSS N VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* replica and follower: low-threshold PMOS so the follower's gate stays above VSS at ss_cold,
* n-wells on their sources; the replica runs at a fifth of the follower's current density, so
* VSTART sits about 40 mV over N
XPRP G G N N sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* follower: weak inversion at 22 uA, 1/gm 2.1 to 2.6 kOhm over the corners
XPF VSS G VSTART VSTART sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4
* follower gate decoupling, 11 pF (10 pF at ss_cold, G at 0.64 V)
* The follower couples G to VSTART through about 0.4 pF, against 0.1 pF from G to anything quiet: without
* these, G followed a reset's 25 mV dip of VSTART, the follower stayed on, and VSTART came back only as fast
* as the replica could recharge G, then overshot 4 mV for 200 ns. With them G moves under 1 mV, the
* follower turns down and its current source recharges VSTART; the replica's 85 kOhm sets 1 us on G.
XCG1 VSS G VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCG2 VSS G VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCG3 VSS G VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCG4 VSS G VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* follower current 22 uA
XPIF VSTART BP VDD VDD sky130_fd_pr__pfet_01v8 w=75 l=8 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.24
* 12 pF on VSTART: a reset from the deepest RAMP moves it 27 mV
XCV1 VSS VSTART VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCV2 VSS VSTART VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCV3 VSS VSTART VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCV4 VSS VSTART VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Wire loads
CW_N N VSS 3f
CW_G G VSS 3f
CW_BP BP VSS 5f
CW_NC NC VSS 5f
CW_PC PC VSS 5f
CW_VSTART VSTART VSS 5f
.ends dart_bias
