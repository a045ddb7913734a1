# Dart-Stretch datasheet

Dart-Stretch is a time-stretching interpolator for the capture timer of a SKY130 microcontroller. It measures the interval between an asynchronous capture edge and the clock edge E0 that ends it, 0.5 to 1.5 periods of a 160 MHz clock, and returns it as a 6-bit code in steps of 1/32 of the period (T/32 = 195.3 ps). You append the code to the timer's coarse count to get the capture time to 1/32 of a clock period.

A 40 uA sink discharges a 0.75 pF MIM capacitor from the start level VSTART for the interval, and a 1.25 uA source from the same 10 uA reference recharges it, 32 times more slowly. The logic counts the clock edges until a comparator finds the capacitor back at VSTART. The code therefore rests on the ratio of two mirrors and on one comparator threshold, and the capacitor, the sink and VSTART are referred to VSS, so the ramp does not follow the bounce of VDD. The circuit is on sky130A with 1.8 V devices, and its control logic is synthesisable SystemVerilog (rtl/dart_ctrl.sv).

## Pins

The pins are those of the top level, cells/dart_top.spice. Every digital pin swings between VSS and VDD. The sign-off benches load each output with one sky130_fd_sc_hd inv_1 input and drive CLK and CAPTURE through 50 ohm with 100 ps edges.

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply of the analog blocks, the drivers and the logic |
| VSS | supply | 0 V | ground, and the reference of the ramp and of VSTART |
| IREF | input | 10 uA into the pin | reference current, from a current source on VDD |
| CLK | input | CMOS, 160 MHz | the timer's clock, whose rising edges compare and count and whose falling edges set E0 and the start of the recharge |
| CAPTURE | input | CMOS, rising edge | the edge to be timed, taken only while DONE is high |
| RST_N | input | CMOS, active low | asynchronous reset |
| CODE5 to CODE0 | output | CMOS | fine code, CODE5 the most significant bit |
| OVF | output | CMOS, high active | overflow, no comparator flip by E56 (CODE is 56) |
| UNF | output | CMOS, high active | underflow, a comparator flip before E8 (the reference is missing) |
| DONE | output | CMOS, high active | idle, ready for a capture, and CODE valid, once the bias has settled after power-up (see RST_N) |
| MISS | output | CMOS, high active | the last capture was not converted |
| STOP | output | CMOS, high active | high from E0 to E1, so the timer knows which edge was E0 |

## Operating conditions

| condition | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| reference current into IREF | 10 uA |
| clock | 160 MHz (T = 6.25 ns), 50% duty cycle |
| interval from CAPTURE to E0 | 0.5 T - b to 1.5 T - b, set by the circuit itself (the boundary's offset b is given below) |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, slow transistors with high resistance and capacitance) and ff_hot (1.98 V, 85 C, fast transistors with low resistance and capacitance). The benches feed VDD through 1 ohm and IREF from a source with 10 MOhm and 0.2 pF beside it on VDD.

The falling clock edge sets both the boundary between one E0 and the next and the start of the recharge, so a duty cycle other than 50% moves the code range and its offset.

The boundary between one E0 and the next lies within a few picoseconds of the falling edge at the CLK pin at the sign-off corners, and nothing outside the analog macro moves it. A kit flop beside the gate latch in the edge path samples the latch on a replica of the latch's set path, which falls with CLK. Its sample, held from the next rising edge of the clock, is both the latch's clear enable at E0 and the SEEN that the logic reads at E0, so the discharge and STOP always end at the same edge. A capture that comes up to b after a falling edge is still taken at it (b negative: one that comes up to |b| before it is not). The boundary bench, which sweeps a capture across a falling edge in 5 ps steps, gives b = -2.5 ps at tt, -7.5 ps at ss_cold and -2.5 ps at ff_hot (boundary row below, CI run on commit 2c5b0f3), and -7.5 to +12.5 ps at four of the five crossing corners and beyond -40 ps at ss_hot_1v62 (the crossing report; open in signoff/pending). The time that you rebuild from STOP and CODE does not depend on b. Captures 20 ps before and 20 ps after a falling edge convert as 0.5 T + 20 ps and 1.5 T - 20 ps with no flag at every corner (boundary_sides row below), and captures in 4 ps steps across the boundary, each converted to the end on the whole circuit, convert against the edge that STOP names with no flag (boundary_codes rows below).

A capture near the boundary leaves the flop near its balance point, and its sample settles late: SEEN rose at most 3.08 ns after the falling edge at ss_cold in the boundary bench, and the hold closes at the rising edge half a period after it. A sample that settles later than that is held low for both the clear and the logic, so the capture is taken a period later, with the longer interval.

## Conversion

In idle the reset switch holds the ramp at VSTART and DONE is high. The edges below are rising clock edges unless the text says otherwise, and E1, E2 and so on follow E0 one period apart.

| step | when | what happens |
|---|---|---|
| capture | CAPTURE rises while DONE is high | the discharge starts and DONE falls |
| E0 | the first rising edge after the first falling edge that finds the capture taken | the discharge stops and STOP rises |
| recharge | the falling edge after E0 | the recharge starts |
| E1 | E0 + T | STOP falls and the comparator makes its first decision |
| E1 to E56 | every rising edge | the comparator decides, and the logic counts the edges that find the ramp below VSTART |
| stopping edge | the edge after the first one that finds the ramp above VSTART, or E57 | CODE, OVF and UNF are updated and held, and the reset switch closes |
| DONE | 4 rising edges after the stopping edge | DONE rises and a new capture can be taken |

The interval dt lies between 0.5 T - b and 1.5 T - b, and the code is round(32 dt / T) before calibration, 16 at 0.5 T and 48 at 1.5 T. DONE rises at the edge E(CODE + 6), plus the output's delay (about 0.65 ns in the code bench's run at tt on commit 2b2d4b0), so it comes dt + (CODE + 6) T after the capture. With OVF the conversion stops at E57 with CODE 56, and DONE comes dt + 61 T after the capture, at most 62.5 periods. UNF is raised when the comparator flips at E7 or earlier (CODE 6 or less). No interval in the range gives such a code: the lowest, at 0.5 T + 20 ps, is code 16 at tt and ss_cold and 17 at ff_hot in the boundary_sides row (CI run on commit 2c5b0f3), and that row and the convert row fail on any flag. UNF therefore means that the reference is missing or the comparator is stuck.

### Timing that you must meet

- **CAPTURE** is taken only while DONE is high. A capture while DONE is low is not converted and raises MISS, and the conversion in progress goes on. A capture within a few hundred picoseconds of DONE's rise is either converted or dropped with MISS raised, never converted wrongly (the logic's testbench sweeps such captures, no transistor run does). The benches hold CAPTURE high for two clock periods.
- **STOP** is registered at E0 and falls at E1. Sample it on the rising clock edge: the first edge that sees it high is E1, and the conversion belongs to the edge before it. A capture within a few picoseconds of the boundary, b after a falling clock edge, may be taken on either side of it, and STOP tells you which edge was E0.
- **CODE, OVF and UNF** are held from the stopping edge, and valid while DONE is high. They change at the stopping edge of the next conversion, so read them when DONE rises.
- **MISS** is set or cleared two to three clock periods after each capture. Discard the time of a capture that raised MISS, because it has no code of its own.
- **RST_N** low puts the switches in their idle state at once and blocks new captures. Its release is synchronised to CLK by two flops, and DONE stays low for 24 rising clock edges after it while VSTART recovers. The reset bench pulses RST_N low for one clock period. After power-up, DONE does not show that the bias has settled. Conversions started soon after VDD and IREF come up fail, so hold RST_N low until the bias has settled. That time has not been measured.

## Rebuilding the capture time

Let the timer count rising clock edges and take its count N at the first edge that sees STOP high, which is E1. E0 is then edge N - 1, and the capture came dt = CODE T / 32 before it, so the capture time in units of T/32 is

    t_capture = 32 (N - 1) - CODE

Before calibration the code carries the stretch factor's error and a fixed offset. To remove them, convert two known intervals near the ends of the range (the code bench uses 0.5 T + 60 ps and 1.5 T - 60 ps, whose captures lie 60 ps before and after a falling edge, well clear of b at every corner), fit the gain g and intercept b of the codes against 32 dt / T, and use (CODE - b) / g in place of CODE. The IP has no calibration of its own. Discard a conversion that raised OVF, UNF or MISS.

## Figures

The figures below are the sign-off rows of signoff/dart.limits.toml (the specification's limits, locked) and signoff/dart.toml (the project's own rows), as the sign-off command prints them in build/signoff/dart/spec/values.csv. The source tells you what was simulated. Extracted layout means the five drawn blocks (sink, source, reset switch, capacitor, comparator) from their extracted layouts, capacitance only, and the kit's sky130_fd_sc_hd cells from their own layouts in the kit's GDS, extracted with junction areas and wiring capacitance, with the bias, the edge path's and the top level's wiring from their schematics with estimated wire loads. A stretch row is printed and gates nothing.

| row | figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| convert_typical | code.raw_error_lsb | at most 3 LSB, tt only | 0.69 LSB | (tt only) | (tt only) | extracted layout |
| convert | code.raw_error_lsb | at most 7 LSB | 0.69 LSB | 0.69 LSB | 0.77 LSB | extracted layout |
| code_error | code.error_lsb | at most 1.5 LSB | 0.67 LSB | 0.67 LSB | 0.51 LSB | extracted layout |
| stretch | stretch.factor | 30.4 to 33.6 | 31.70 | 31.74 | 31.55 | extracted layout |
| stretch_mismatch | stretch.factor, 30 samples | 30.4 to 33.6, tt only | 31.21 to 32.24 | (tt only) | (tt only) | extracted layout |
| ripple_shift | ripple.shift_ps | at most 98 ps | 7.0 ps | 15.5 ps | 7.2 ps | extracted layout |
| ripple_shift_goal (stretch row) | ripple.shift_ps | at most 49 ps | 7.0 ps | 15.5 ps | 7.2 ps | extracted layout |
| reset_idle | reset.idle_cycles | at most 64 cycles | 56.2 | 55.2 | 56.2 | extracted layout |
| supply_current | supply.idd_ua | at most 200 uA, tt only | 194.8 uA | (tt only) | (tt only) | extracted layout |
| model_agreement | model.stretch_error_pct | at most 1% | 0.42% | 0.28% | 0.54% | model against extracted layout |
| dnl (stretch row) | model.dnl_lsb | at most 0.3 LSB | 0.067 LSB | 0.050 LSB | 0.063 LSB | model |
| reset_recovery | reset.recovery_error_lsb | at most 0.5 LSB | 0.05 LSB | 0.03 LSB | 0.04 LSB | extracted layout |
| history | history.shift_ps | at most 20 ps | 7.1 ps | 4.0 ps | 10.4 ps | extracted layout |
| boundary | boundary.offset_ps, E0's boundary from the falling edge at CLK | -30 to +30 ps | -2.5 ps | -7.5 ps | -2.5 ps | extracted layout |
| boundary_codes | boundary_codes.error_lsb, captures in 4 ps steps across the boundary against the edge that STOP names | at most 7 LSB | 0.05 LSB (-9 to +3 ps) | 0.95 LSB (-14 to -2 ps) | 0.99 LSB (-9 to +3 ps) | extracted layout |
| boundary_codes_flags | boundary_codes.flagged, captures of that sweep with a flag or no conversion | 0 | 0 of 4 | 0 of 4 | 0 of 4 | extracted layout |
| boundary_sides | short.raw_error_lsb, captures 20 ps before and after a falling edge (16.10 and 47.90 LSB) | at most 7 LSB, no flag | 0.10 LSB (codes 16, 48) | 0.90 LSB (16, 47) | 0.90 LSB (17, 48) | extracted layout |
| iref_open_flagged | iref_open.flagged | at least 1 | 1 (OVF) | 1 (OVF) | 1 (OVF) | extracted layout |
| iref_open_idle | iref_open.idle_cycles | at most 64 cycles | 62.75 | 62.75 | 62.75 | extracted layout |
| logic_bench | logic.failures | 0, tt only | 0 | (tt only) | (tt only) | logic in Icarus, around the model |
| logic_reset | logic.unknown_outputs | 0, tt only | 0 | (tt only) | (tt only) | logic in Icarus |
| flow_routed | flow.route_violations | 0, tt only | 0 | (tt only) | (tt only) | routed logic |
| flow_setup | flow.setup_slack_ns | at least 0 ns, tt only | +0.15 ns | (tt only) | (tt only) | routed logic, worst of the slow and fast corners |
| flow_hold | flow.hold_slack_ns | at least 0 ns, tt only | +0.16 ns | (tt only) | (tt only) | routed logic, worst of the slow and fast corners |

The core's own configuration (signoff/dart_core.toml) holds each of the five drawn blocks to DRC and LVS and simulates the stretch bench with that block alone extracted: 31.70 at tt, 31.74 at ss_cold and 31.55 at ff_hot for each of them (core_stretch rows, same limit as stretch). Its rows core_stretch_bias and core_stretch_edge stay open until dart_bias and dart_edge are drawn (signoff/pending).

Further figures of the same run, which no row holds:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| stretch factor of the model | 31.83 | 31.83 | 31.72 | model |
| largest INL of the model's 2000 intervals | 0.041 LSB | 0.037 LSB | 0.032 LSB | model |
| setup slack of the routed logic at the flow's slow / fast corner | | +0.15 ns (slow) | +0.22 ns (fast) | routed logic |
| hold slack at the flow's slow / fast corner | | +0.30 ns (slow) | +0.16 ns (fast) | routed logic |

The flow's corners are its own Liberty corners, ss at 1.60 V and -40 C and ff at 1.95 V and 100 C, with a 5% derate. They are placed in the ss_cold and ff_hot columns only as the nearest simulation corners.

Run: `bash .ci/run` with an empty HOME on a clean clone of commit 2c5b0f3, 39 minutes on 8 cores, 218.2 CPU-minutes. Every row of signoff/dart.toml was met, and it ended SIGNOFF FAIL on one item alone: the planted fault seen_samples_buffered_gate, whose patch no longer applied to the edge path. signoff/dart_core.toml ended SIGNOFF OPEN, with only the rows of the two blocks not drawn yet open.

The raw code error is the largest |CODE - 32 dt / T| over the code bench's seven intervals from 0.5 T + 60 ps to 1.5 T - 60 ps. The error after the fit is taken after the two-point gain and offset fit through the first and last of them. The stretch factor is the change of the ramp's crossing time after E0 over the change of the interval, from conversions at 0.6 T and 1.4 T. The ripple shift is the largest change, over eight ripple phases, of the crossing of a 1.0 T conversion under a 50 mV peak-to-peak 20 MHz square ripple on VDD, against the same conversion of a ripple-free run, divided by 32. The supply current is the mean current of VDD over back-to-back conversions, the reference included.

## Plots

`make datasheet` writes these plots into docs/plots/ with meas/datasheet.py, from the files that the last `signoff run signoff/dart.toml` left in build/signoff/dart/. It stops with an error if any of them is missing. The plots here come from the run named under the figures.

![Codes against the interval at the three corners](plots/transfer.png)

The transfer curve shows the codes of the code bench's seven intervals at each corner over round(32 dt / T), from spec/code/CORNER/waves.txt of the run (extracted layout).

![DNL and INL against code](plots/linearity.png)

DNL and INL from the model's 2000 evenly spaced intervals from 0.5 T to 1.5 T at each corner, from spec/model/CORNER/codes.csv of the run (model). Only the codes whose bins lie wholly inside the range are counted, so the lowest and highest codes seen are left out. A code's DNL is its count over the mean count of those codes, less 1, and a code never seen has a DNL of -1. The INL at each code's upper transition is the cumulative sum of DNL, which is zero at both ends of the codes counted, so it is the end-point fit of the transitions (meas/linearity.py).

![Ripple shift against the ripple phase](plots/ripple.png)

The ripple shift of each of the ripple bench's eight conversions against its phase in the 50 ns ripple period, measured from the last falling ripple edge before the capture, at each corner, from spec/ripple/CORNER/shifts.csv of the run (extracted layout). The dashed lines are the limit and the dotted lines the goal.

![Stretch factor over corners and mismatch](plots/stretch.png)

The stretch factor at the three corners, and over the 30 fixed-seed mismatch samples at tt, from spec/values.csv of the run (extracted layout).

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so no figure above contains noise. The comparator's noise is an estimate from .noise in benches/blocks/latch_noise.sp, which takes the input-referred noise of the preamplifier from 1 kHz to 10 GHz with the StrongARM held in reset. The StrongARM's own sampled noise is not in it.

| corner | at the comparator's input | referred to the interval |
|---|---|---|
| tt | 0.27 mV rms | 0.026 LSB rms (5.0 ps) |
| ss_cold | 0.20 mV rms | 0.019 LSB rms (3.7 ps) |
| ff_hot | 0.34 mV rms | 0.033 LSB rms (6.4 ps) |

Run: `signoff sim benches/blocks/blocks.toml latch_noise --corner CORNER --samples 0` on commit 2b2d4b0, with the comparator from its schematic (noise_rms_mv 0.26564, 0.19503 and 0.34345). The last column refers the noise to the interval through the nominal discharge slope, 40 uA on 0.75 pF, which puts 10.4 mV on the ramp for each LSB of 195.3 ps.

## Layout

The five drawn blocks, from layout/dart_core.tcl (`make layout`, pictures by `make layout-plots`):

| block | picture |
|---|---|
| dart_sink, the 40 uA sink and its steering cascodes | [layout/dart_sink.png](layout/dart_sink.png) |
| dart_source, the 1.25 uA source | [layout/dart_source.png](layout/dart_source.png) |
| dart_reset, the reset switch | [layout/dart_reset.png](layout/dart_reset.png) |
| dart_cap, the 0.75 pF MIM capacitor | [layout/dart_cap.png](layout/dart_cap.png) |
| dart_latch, the comparator | [layout/dart_latch.png](layout/dart_latch.png) |

## Not run

These parts and cases were not simulated, or not in the form that the figures above need. Every part of the design is built, so signoff/pending lists none of them.

- A transistor run with captures swept across DONE's rise. Only the logic's testbench sweeps them.
- Power-up: conversions started soon after the supply comes up fail (see RST_N), and the wait that avoids it has not been measured.
- Noise in transient, and the StrongARM's sampled noise (see Noise).
- Resistance of the drawn blocks' and the kit cells' wiring. Their extraction is capacitance only, and the bias, the edge path's and the top level's wiring are simulated from their schematics with estimated wire loads.
- The codes across E0's boundary at tt and ff_hot in CI. CI runs the boundary_codes bench at ss_cold only, for its cost, and `make boundary-codes` runs it at every corner (the figures above at tt and ff_hot are from `make boundary-codes` on commit 6eb5b2a, whose edge path is that of the CI run).
- The set gate's hold latch at its extracted delay in the logic's testbench. The model and the testbench hold it at 0.4 ns, its D to Q delay at ss_cold from the kit's SPICE netlist, and with the cells' parasitics it is about 0.8 ns. At 0.8 ns the testbench's miss and late cases, whose timings are set for 0.4 ns, fail 9 checks, which were not analysed.
- The routed logic's netlist with its delays. Every transistor run takes the logic from its RTL through d_cosim with a fixed 250 ps delay, and the flow bench times the routed logic at the flow's own Liberty corners only.
- Supply current at ss_cold and ff_hot, and mismatch of any figure but the stretch factor.
- Clock jitter, clock duty cycles other than 50%, and CAPTURE pulses shorter than two clock periods.
- The extracted layouts at the crossings of the operating ranges (slow and fast transistors at the other temperature and supply, passives against transistors). Only each block's shortest bench ran there, on its schematic and outside CI (docs/crossings.md).

Two known limitations are recorded in the [design failure notes](failures.md) and the [review status](review.md). The comparator decides wrongly at the first edge after a 0.5 V step in 100 ps, which only the reset switch can cause, at a time when the logic ignores the comparator. The sink's steering puts about 7 fF more on the ramp while discharging than while recharging, against a budget of 2.5 fF. The block bench of the sink and source gives a slope ratio of 31.65 against a current ratio of 31.96 at tt (review status, R2), and calibration removes this 1% of gain.
