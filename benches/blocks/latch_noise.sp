Comparator preamplifier noise
* Input-referred noise of the preamplifier, an estimate: .noise of the differential output
* PP - PN with CLK held low (StrongARM in reset, its input pair as the load), divided by
* the low-frequency gain. The StrongARM's own noise is a sampled-noise quantity that .noise
* does not give; devices are silent in transient, so this is the only noise figure.
* Bands: 1 kHz to 10 GHz (flicker included), and 1 MHz to 10 GHz.

.param vstart=1.1

VDD vdd 0 {vdd}

* tail bias: the 5 uA diode unit
IBIAS vdd nt 5u
XNT nt nt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The bias cell filters NT; the bench does the same, so that the bench diode's noise,
* not the comparator's, stays out of the figure.
CNT nt 0 100p

* inputs: a stiff reference, and the input source between INP and INN
VSTART inn 0 {vstart}
VIN inp inn dc 0 ac 1

* clock held low: reset
VCK ck 0 0

XDUT vdd 0 inp inn ck nt outp outn dart_latch
XSR1 outn cmpb 0 0 vdd vdd cmp sky130_fd_sc_hd__nand2_1
XSR2 outp cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__nand2_1

.control
set noaskquit
op
* gain at 10 kHz
ac dec 10 1k 10G
let gdiff = abs(v(xdut.pp) - v(xdut.pn))
meas ac gain_lf find gdiff at=10k
let gn = gdiff/gain_lf
meas ac bandwidth when gn=0.7071
noise v(xdut.pp,xdut.pn) VIN dec 20 1k 10G
setplot noise2
let noise_out_total = onoise_total
setplot noise1
let sd = inoise_spectrum
* 20 points a decade from 1 kHz: 10 kHz is point 20, 1 MHz point 60
let density_10khz = sd[20]
let density_1mhz = sd[60]
let f10k = frequency[20]
let f1m = frequency[60]
noise v(xdut.pp,xdut.pn) VIN dec 20 1meg 10G
setplot noise4
let noise_out_white = onoise_total
let preamp_gain = ac1.gain_lf
let preamp_bandwidth_mhz = ac1.bandwidth/1e6
let noise_rms_mv = noise2.noise_out_total/ac1.gain_lf*1e3
let noise_rms_above_1mhz_mv = noise_out_white/ac1.gain_lf*1e3
let noise_density_1mhz_nv = noise1.density_1mhz*1e9
let noise_density_10khz_nv = noise1.density_10khz*1e9
print noise1.f10k noise1.f1m
print preamp_gain preamp_bandwidth_mhz noise_rms_mv noise_rms_above_1mhz_mv
print noise_density_10khz_nv noise_density_1mhz_nv
.endc
.end
