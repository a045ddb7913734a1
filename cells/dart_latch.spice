* Comparator
* Preamplifier with cascodes on the reference, then a StrongARM latch reset high, buffered.
* INP above INN at the rising CLK edge: OUTN falls, OUTP stays high; INP below: OUTP falls.
* Both outputs are high while CLK is low.
* Junctions are single-finger estimates (diffusion 0.29 um long).
.subckt dart_latch VDD VSS INP INN CLK NT OUTP OUTN

* tail: four copies of the 5 uA bias unit, 20 uA
* separate instances of the bias diode's W and L, so the current is its ratio, 4
XT1 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT4 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, four units a side for a common-centroid array
* W 20 L 1 a side: near weak inversion at 10 uA (gm/Id about 19) for gain and noise,
* and 20 um2 for 1.0 mV sigma of pair offset
XIP1 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIP2 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIP3 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIP4 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN2 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN3 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN4 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascodes, gates on INN
* The gates sit on the reference, not on VDD, so the input drains follow VSS: the StrongARM's
* kick and the supply's ripple reach INP only through the cascodes (0.4 fF from VDD to INP).
* Low threshold, W 10 L 0.5: V_GS 0.08 to 0.11 V below the input pair's, which keeps the input
* pair just saturated from INN 0.96 to 1.21 V at every corner; W 20 halves the bandwidth
XCN PN INN XN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP PP INN XP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads
* 50 kOhm at tt (w 0.69 l 105.25): 0.5 V drop at 10 uA, gain 8.6 (tt), 10.8 (ss_cold), 6.9 (ff_hot);
* the StrongARM's input common mode stays near 1 V at ss_cold 1.62 V
* The kit's generator draws high-po only in fixed widths: 0.69 um, at the length that Magic
* extracts from the drawn four-bar snake.
XRN VDD PN VSS sky130_fd_pr__res_high_po_0p69 l=105.25
XRP VDD PP VSS sky130_fd_pr__res_high_po_0p69 l=105.25

* output band limit, MOS capacitors to VSS
* W 1.5 L 1: about 12 fF in inversion (PP and PN stay above 0.9 V near balance); bandwidth
* 114 to 156 MHz, which keeps most of the cascodes' noise above 100 MHz out, and soaks up
* the StrongARM's kick
XKN VSS PN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XKP VSS PP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* StrongARM tail, on when CLK is high
* W 2 L 0.15: 10 uV decided in 1.6 ns at ss_cold within 15 uA at 160 MHz
XMT S CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM input pair: PP rises with INP and drives the OUTN side
* W 2 L 0.3: the kit's mismatch grows steeply towards L 0.15; 9 mV sigma here,
* 1.0 mV behind the preamplifier at tt; wider costs StrongARM current and kick
XM1 DN PP S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 DP PN S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair, NMOS
* W 1.5 L 0.3: regeneration into the buffers' input; L 0.3 for mismatch, as above
XM3 AN AP DN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 AP AN DP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cross-coupled pair, PMOS
* W 1.5: holds the losing side high; its mismatch reaches the input 40 (ff_hot) to 150 (tt) times smaller
XM5 AN AP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 AP AN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset switches, on when CLK is low
* W 0.5: precharge well within half a period, small load on CLK
XR1 AN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2 AP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR4 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffers, two inverters a side
* The SR latch's nand2 inputs load their driver by an amount that depends on the state held;
* straight on AN and AP that made the latch keep its last answer at 10 uV. The buffers load
* AN and AP alike at every decision.
* minimum inverters: each drives one inverter, or one nand2 input and its route
XBN1 BN AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN2 BN AN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBN3 OUTN BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN4 OUTN BN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBP1 BP AP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP2 BP AP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBP3 OUTP BP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP4 OUTP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends dart_latch
