Comparator delay, supply current and kickback
* dart_latch with its real loads: SR latch of two hd nand2, CLK from an hd clkbuf_4.
* Delay: CLK rising (buffer output, vdd/2) to CMP crossing vdd/2, both polarities,
* INP stepped at each falling edge so that CMP toggles at the edge measured.
* Kickback: INP held by 0.75 pF through 1 MOhm, INN by 10 pF through 3 kOhm, on two more devices.
* Supply: the device's VDD alone, CLK low (the preamplifier), then over 8 clocked cycles.

.param vstart=1.1

* supplies: the latch apart from the logic
VDD vdd 0 {vdd}
VMEAS vdd vddl 0
VMEASK1 vdd vddk1 0
VMEASK2 vdd vddk2 0

* tail bias: the 5 uA diode unit, one for each device
* A shared NT carried the overload step of one device into the kickback of the others.
IBIAS vdd nt 5u
XNT nt nt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
IBIAS1 vdd nt1 5u
XNT1 nt1 nt1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
IBIAS2 vdd nt2 5u
XNT2 nt2 nt2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference: source follower of about 3 kOhm, 10 pF to VSS
VSTART vs 0 {vstart}
RSTART vs inn 3k
CSTART inn 0 10p

* clock: 100 ps edges through 50 Ohm into clkbuf_4, first rising edge at 10 ns
* One source feeds the three devices' buffers, each through its own 50 Ohm.
* Width 3.02 ns, not 3.025 ns: the exact half period stalls ngspice 45 at the second falling edge
* (time step too small), so each falling edge comes 5 ps early.
VCK ckin 0 pulse(0 {vdd} 10n 100p 100p 3.02n 6.25n)
RCK ckin cka 50
XCKBUF cka 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* input, changed 3.25 ns after each rising edge (source time), for edges 0 to 10:
*   edge   0     1     2     3     4     5     6     7        8     9     10
*   INP   -10u  +10u  -10u  +10m  -10m  +10m  -0.5  -0.4896  +10m  +10m  -10m
* Edge 7 is the ramp one cycle after the overload (10.4 mV higher). Before edge 8 INP steps
* 0.5 V up in 100 ps, which no ramp does; edge 8 is reported, not required; edge 9 must be right.
* A 10 uV decision needs the preamplifier settled to a few uV: about 9 ns after a 10 mV step
* (time constant 1.2 to 1.4 ns), so the 10 uV pair comes first, after a 10 uV step only.
VIN inp inn pwl(0 -10u
+ 13.3n -10u 13.4n 10u
+ 19.55n 10u 19.65n -10u
+ 25.8n -10u 25.9n 10m
+ 32.05n 10m 32.15n -10m
+ 38.3n -10m 38.4n 10m
+ 44.55n 10m 44.65n -0.5
+ 50.8n -0.5 50.9n -0.4896
+ 57.05n -0.4896 57.15n 10m
+ 69.55n 10m 69.65n -10m)

* device and its SR latch: CMP high means INP was above INN
* CLK pin current, for its input capacitance
VCLKM ck ckd 0
XDUT vddl 0 inp inn ckd nt outp outn dart_latch
XSR1 outn cmpb 0 0 vdd vdd cmp sky130_fd_sc_hd__nand2_1
XSR2 outp cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__nand2_1
CWCMP cmp 0 2f

* kickback: 1 mV above, and 0.5 V below the reference
VKS1 ks1 0 {vstart+1m}
RK1 ks1 kinp1 1meg
CK1 kinp1 0 0.75p
RKN1 vs kinn1 3k
CKN1 kinn1 0 10p
RCK1 ckin cka1 50
XCKBUF1 cka1 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
XK1 vddk1 0 kinp1 kinn1 ck1 nt1 koutp1 koutn1 dart_latch
XKSR1 koutn1 kcmpb1 0 0 vdd vdd kcmp1 sky130_fd_sc_hd__nand2_1
XKSR2 koutp1 kcmp1 0 0 vdd vdd kcmpb1 sky130_fd_sc_hd__nand2_1

VKS2 ks2 0 {vstart-0.5}
RK2 ks2 kinp2 1meg
CK2 kinp2 0 0.75p
RKN2 vs kinn2 3k
CKN2 kinn2 0 10p
RCK2 ckin cka2 50
XCKBUF2 cka2 0 0 vdd vdd ck2 sky130_fd_sc_hd__clkbuf_4
XK2 vddk2 0 kinp2 kinn2 ck2 nt2 koutp2 koutn2 dart_latch
XKSR1B koutn2 kcmpb2 0 0 vdd vdd kcmp2 sky130_fd_sc_hd__nand2_1
XKSR2B koutp2 kcmp2 0 0 vdd vdd kcmpb2 sky130_fd_sc_hd__nand2_1

.option reltol=1e-4
.tran 2p 78n 0 2p

.control
set noaskquit
run
let half = v(vdd)[0]/2
let period = 6.25e-9

* delays, in ns; a measure that finds nothing leaves -1 ns
let t_rise_10u = -1e-9
let t_fall_10u = -1e-9
let t_rise_10m = -1e-9
let t_fall_10m = -1e-9
let t_fall_far = -1e-9
let t_rise_step = -1e-9
let t_fall_10m_after = -1e-9
let t_clock_buffer = -1e-9
meas tran t_rise_10u trig v(ck) val=$&half td=15n rise=1 targ v(cmp) val=$&half td=15n rise=1
meas tran t_fall_10u trig v(ck) val=$&half td=21n rise=1 targ v(cmp) val=$&half td=21n fall=1
meas tran t_rise_10m trig v(ck) val=$&half td=27n rise=1 targ v(cmp) val=$&half td=27n rise=1
meas tran t_fall_10m trig v(ck) val=$&half td=34n rise=1 targ v(cmp) val=$&half td=34n fall=1
meas tran t_fall_far trig v(ck) val=$&half td=46n rise=1 targ v(cmp) val=$&half td=46n fall=1
meas tran t_rise_step trig v(ck) val=$&half td=59n rise=1 targ v(cmp) val=$&half td=59n rise=1
meas tran t_fall_10m_after trig v(ck) val=$&half td=71n rise=1 targ v(cmp) val=$&half td=71n fall=1

* clock buffer: CLK pin to the comparator's clock, rising, for the logic's constraints
meas tran t_clock_buffer trig v(cka) val=$&half td=15n rise=1 targ v(ck) val=$&half td=15n rise=1

* decisions: CMP sampled at each falling edge against the expected pattern, edge 8 apart
let ok = 0
compose expect values 0 1 0 1 0 1 0 0 1 1 0
let k = 0
while k < 11
  let ts = 10.05e-9 + k*period + period/2
  meas tran cmp_s find v(cmp) at=$&ts
  let good = (cmp_s gt half) eq (expect[k] gt 0.5)
  if k = 8
    let step_next_edge_right = good
  else
    let ok = ok + good
  end
  let k = k + 1
end

* CLK input capacitance, in fF: charge into the pin over the rising edge 7, over vdd
meas tran q_clk integ i(VCLKM) from=53.7n to=54.7n
let clk_input_cap_ff = q_clk/v(vdd)[0]*1e15

* supply current of the latch, in uA: preamplifier alone while CLK is low, then 8 cycles;
* the StrongARM figure is the clocked average less the static one, buffers included
meas tran i_static avg i(VMEAS) from=2n to=9.5n
meas tran i_clocked avg i(VMEAS) from=10n to=60n
meas tran i_clocked_near avg i(VMEASK1) from=10n to=60n
meas tran i_clocked_far avg i(VMEASK2) from=10n to=60n

* kickback on INP, in mV: peak-to-peak excursion over the clocked cycles,
* and the largest offset from the idle value found just before a compare edge,
* measured against the sources' own levels, for full precision
let dk1 = v(kinp1) - v(ks1)
let dk2 = v(kinp2) - v(ks2)
let dn1 = v(kinn1) - v(vs)
meas tran k1_0 find dk1 at=9.9n
meas tran k1_max max dk1 from=10n to=78n
meas tran k1_min min dk1 from=10n to=78n
meas tran k2_0 find dk2 at=9.9n
meas tran k2_max max dk2 from=10n to=78n
meas tran k2_min min dk2 from=10n to=78n
meas tran n1_0 find dn1 at=9.9n
meas tran n1_max max dn1 from=10n to=78n
meas tran n1_min min dn1 from=10n to=78n
let e1 = 0
let e2 = 0
let e3 = 0
let k = 1
while k < 11
  let ts = 10.05e-9 + k*period - 50e-12
  meas tran a1 find dk1 at=$&ts
  meas tran a2 find dk2 at=$&ts
  meas tran a3 find dn1 at=$&ts
  if abs(a1 - k1_0) > e1
    let e1 = abs(a1 - k1_0)
  end
  if abs(a2 - k2_0) > e2
    let e2 = abs(a2 - k2_0)
  end
  if abs(a3 - n1_0) > e3
    let e3 = abs(a3 - n1_0)
  end
  let k = k + 1
end

let delay_rise_10u_ns = t_rise_10u*1e9
let delay_fall_10u_ns = t_fall_10u*1e9
let delay_rise_10m_ns = t_rise_10m*1e9
let delay_fall_10m_ns = t_fall_10m*1e9
let delay_fall_far_ns = t_fall_far*1e9
let delay_rise_step_ns = t_rise_step*1e9
let delay_fall_10m_after_ns = t_fall_10m_after*1e9
let clock_buffer_delay_ns = t_clock_buffer*1e9
let decisions_right = ok
let preamp_static_ua = abs(i_static)*1e6
let supply_160mhz_ua = abs(i_clocked)*1e6
let strongarm_160mhz_ua = abs(i_clocked - i_static)*1e6
let supply_160mhz_near_ua = abs(i_clocked_near)*1e6
let supply_160mhz_far_ua = abs(i_clocked_far)*1e6
let kick_near_peak_mv = (k1_max - k1_min)*1e3
let kick_near_edge_mv = e1*1e3
let kick_far_peak_mv = (k2_max - k2_min)*1e3
let kick_far_edge_mv = e2*1e3
let kick_inn_peak_mv = (n1_max - n1_min)*1e3
let kick_inn_edge_mv = e3*1e3
print delay_rise_10u_ns delay_fall_10u_ns delay_rise_10m_ns delay_fall_10m_ns
print delay_fall_far_ns delay_rise_step_ns delay_fall_10m_after_ns clock_buffer_delay_ns
print decisions_right step_next_edge_right clk_input_cap_ff
print preamp_static_ua supply_160mhz_ua strongarm_160mhz_ua supply_160mhz_near_ua supply_160mhz_far_ua
print kick_near_peak_mv kick_near_edge_mv kick_far_peak_mv kick_far_edge_mv
print kick_inn_peak_mv kick_inn_edge_mv
wrdata latch_delay.txt v(ck) v(cmp) v(outp) v(outn) v(xdut.pp) v(xdut.pn) v(xdut.xp) v(xdut.xn) v(xdut.tail) v(inp) v(kinp1) v(kinn1)
.endc
.end
