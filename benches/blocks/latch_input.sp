Comparator input capacitance and supply coupling
* Small-signal, CLK held low (reset), an estimate of what the clocked average will be:
* the capacitance INP presents to the ramp, at balance and 0.5 V below INN, and the
* capacitance from VDD into INP (INP held), which adds to the ramp's ripple coupling.
* Read at 10 MHz from the imaginary part of the current.

.param vstart=1.1
.param below=0

VDD vdd 0 dc {vdd} ac 0

* tail bias: the 5 uA diode unit
IBIAS vdd nt 5u
XNT nt nt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CNT nt 0 100p

* stiff reference, INP from a source whose current is read
VSTART inn 0 {vstart}
VIN inp inn dc {-below} ac 1

VCK ck 0 0
XDUT vdd 0 inp inn ck nt outp outn dart_latch
XSR1 outn cmpb 0 0 vdd vdd cmp sky130_fd_sc_hd__nand2_1
XSR2 outp cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__nand2_1

.control
set noaskquit
let w = 2*pi*1e7
* INP driven: capacitance into INP
ac lin 1 10meg 10meg
let inp_cap_balance_ff = abs(imag(i(VIN)))/w*1e15
* VDD driven, INP held: current from VDD into INP
alter VIN acmag = 0
alter VDD acmag = 1
ac lin 1 10meg 10meg
let vdd_to_inp_cap_ff = abs(imag(i(VIN)))/w*1e15
* the same 0.5 V below
alterparam below = 0.5
reset
alter VIN acmag = 1
alter VDD acmag = 0
ac lin 1 10meg 10meg
let inp_cap_below_ff = abs(imag(i(VIN)))/w*1e15
alter VIN acmag = 0
alter VDD acmag = 1
ac lin 1 10meg 10meg
let vdd_to_inp_cap_below_ff = abs(imag(i(VIN)))/w*1e15
let inp_cap_ff = ac1.inp_cap_balance_ff
let vdd_inp_cap_ff = ac2.vdd_to_inp_cap_ff
let inp_cap_below_ff = ac3.inp_cap_below_ff
let vdd_inp_cap_below_ff = vdd_to_inp_cap_below_ff
print inp_cap_ff vdd_inp_cap_ff inp_cap_below_ff vdd_inp_cap_below_ff
.endc
.end
