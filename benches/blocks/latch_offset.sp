Comparator offset
* Input offset of dart_latch: the INP - INN at which one decision from rest flips,
* found by bisection over -20 to +20 mV (16 steps, 0.6 uV). Each trial starts from the
* operating point with CLK low, so the preamplifier is settled, and makes one decision.
* Run with mismatch samples for the spread; without, it shows the systematic offset.
* The preamplifier's own offset (its output balanced at DC) is printed beside it.

.param vstart=1.1
.param vid=0

VDD vdd 0 {vdd}

* tail bias: the 5 uA diode unit
IBIAS vdd nt 5u
XNT nt nt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stiff reference, input offset by vid
VSTART inn 0 {vstart}
VIN inp inn dc {vid}

* one rising edge at 2 ns: 100 ps edges through 50 Ohm into clkbuf_4
VCK ckin 0 pulse(0 {vdd} 2n 100p 100p 3.02n 6.25n)
RCK ckin cka 50
XCKBUF cka 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4

XDUT vdd 0 inp inn ck nt outp outn dart_latch
XSR1 outn cmpb 0 0 vdd vdd cmp sky130_fd_sc_hd__nand2_1
XSR2 outp cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__nand2_1

.control
set noaskquit
* loop state in shell variables: each tran makes a new plot, and vectors stay behind in theirs
* the ends first: low at -20 mV, high at +20 mV
alterparam vid = -20e-3
reset
tran 5p 5n
let half = v(vdd)[0]/2
meas tran c_lo find v(outp) at=4.5n
let e_lo = c_lo lt half
set end_lo = "$&e_lo"
alterparam vid = 20e-3
reset
tran 5p 5n
let half = v(vdd)[0]/2
meas tran c_hi find v(outn) at=4.5n
let e_hi = c_hi lt half
set end_hi = "$&e_hi"
set lo = -20e-3
set hi = 20e-3
repeat 16
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam vid = $midv
  reset
  tran 5p 5n
  let half = v(vdd)[0]/2
  meas tran c find v(outn) at=4.5n
  if c lt half
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end
* the preamplifier's share: its own input offset from two operating points
alterparam vid = 0
reset
op
let d0 = v(xdut.pp) - v(xdut.pn)
set d0v = "$&d0"
alterparam vid = 1e-3
reset
op
let d1 = v(xdut.pp) - v(xdut.pn)
let gain = (d1 - $d0v)/1e-3
let preamp_offset_mv = -$d0v/gain*1e3
let ends_right = $end_lo + $end_hi
let offset_mv = ($lo + $hi)/2*1e3
print ends_right offset_mv preamp_offset_mv
let strongarm_share_mv = offset_mv - preamp_offset_mv
print strongarm_share_mv
.endc
.end
