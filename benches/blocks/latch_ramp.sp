Comparator threshold against a rising ramp
* The threshold that matters in a conversion: INP rises at the recharge slope, 1.667 mV/ns,
* and the comparator decides at every rising edge. The INP - INN met at the edge where it
* first decides high is found by bisection (16 steps, 0.6 uV) over -20 to +20 mV.
* It holds the static offset, the preamplifier's lag (slope times its time constant) and
* the memory of the decisions before (all low). Edge 3 (source time 28.8 ns) is the one judged;
* edges 0 to 2 see the ramp 31 to 10 mV lower, as in a conversion.

.param vstart=1.1
.param vid=0
.param slope=1.6667e6

VDD vdd 0 {vdd}

* tail bias: the 5 uA diode unit
IBIAS vdd nt 5u
XNT nt nt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference, 3 kOhm and 10 pF as in the top level
VSTART vs 0 {vstart}
RSTART vs inn 3k
CSTART inn 0 10p

* ramp, stiff, crossing INN + vid at edge 3
VIN inp inn pwl(0 {vid-slope*28.8n} 32n {vid+slope*3.2n})

* clock: 100 ps edges through 50 Ohm into clkbuf_4, first rising edge at 10 ns
VCK ckin 0 pulse(0 {vdd} 10n 100p 100p 3.02n 6.25n)
RCK ckin cka 50
XCKBUF cka 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4

XDUT vdd 0 inp inn ck nt outp outn dart_latch
XSR1 outn cmpb 0 0 vdd vdd cmp sky130_fd_sc_hd__nand2_1
XSR2 outp cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__nand2_1

.control
set noaskquit
* loop state in shell variables: each tran makes a new plot
* edge 3 is sampled 2.5 ns after it
set lo = -20e-3
set hi = 20e-3
repeat 16
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam vid = $midv
  reset
  tran 5p 31.5n
  let half = v(vdd)[0]/2
  meas tran c find v(outn) at=31.3n
  if c lt half
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end
let offset_ramp_mv = ($lo + $hi)/2*1e3
print offset_ramp_mv
.endc
.end
