Comparator delay for the model
* dart_latch with its SR latch of two hd nand2 and CLK from an hd clkbuf_4, as in the top level. INP steps
* 3.25 ns after each rising edge to 50 mV above or below INN, well past the threshold at every corner, so
* that CMP toggles at each edge. Prints the delay from CLK rising (buffer output, vdd/2) to CMP crossing
* vdd/2, rising and falling, in ns, at the fourth and fifth edges.

.param vstart=1.1

* Supply and tail bias: the 5 uA diode unit
VDD vdd 0 {vdd}
IBIAS vdd nt 5u
XNT nt nt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reference: a source follower of about 3 kOhm, 10 pF to VSS
VSTART vs 0 {vstart}
RSTART vs inn 3k
CSTART inn 0 10p

* Clock: 100 ps edges through 50 Ohm, first rising edge at 10 ns
* 3.02 ns high: an exact half period stalls ngspice 45 at the falling edge
VCK ckin 0 pulse(0 {vdd} 10n 100p 100p 3.02n 6.25n)
RCK ckin cka 50
XCKBUF cka 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* Input: below, above, below, above, below at edges 0 to 4
* An ideal step source: the figure is the decision's delay at 50 mV, which RAMP's own source impedance
* does not change; the kickback is the comparator bench's.
VIN inp inn pwl(0 -50m 19.55n -50m 19.65n 50m 25.8n 50m 25.9n -50m 32.05n -50m 32.15n 50m 38.3n 50m 38.4n -50m)

* Device and its SR latch: CMP high means INP was above INN
XDUT vdd 0 inp inn ck nt outp outn dart_latch
XSR1 outn cmpb 0 0 vdd vdd cmp sky130_fd_sc_hd__nand2_1
XSR2 outp cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__nand2_1
CWCMP cmp 0 3f

.tran 2p 47n 0 10p
.control
run
let half = v(vdd)[0]/2
meas tran t_rise trig v(ck) val=$&half td=34n rise=1 targ v(cmp) val=$&half td=34n rise=1
meas tran t_fall trig v(ck) val=$&half td=40n rise=1 targ v(cmp) val=$&half td=40n fall=1
let delay_rise_ns = t_rise*1e9
let delay_fall_ns = t_fall*1e9
print delay_rise_ns delay_fall_ns
.endc
.end
