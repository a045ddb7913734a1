# Review status

The status of each finding of the design reviews (see the design review document: sections "Design review", "Review of the first whole circuit" and "Review of the changes", and the plan's review of the built specification, R17 to R22), with the bench, test or run that shows it mended. "CI run" below is `bash .ci/run` on a clean clone of commit 9598eee, whose figures the README and the datasheet give; it simulates the five drawn blocks from their extracted layouts. "Logic bench" is the sign-off bench logic (benches/logic/dart_logic_bench.sv through meas/logic.py): the control logic and the gate latch's function inside the real-number model, at the plan's nominal parameters, in Icarus.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | bridge thresholds and delays | code bench: codes within 0.77 LSB of 32 dt/T at every corner, one count per clock (CI run); logic bench, edges and rounding cases | mended |
| R2 | one-phase capacitance on RAMP | stretch bench: 31.55 to 31.74 over the corners, 31.36 to 32.38 over 30 mismatch samples (CI run); the block stretch bench's mid-phase slope ratio, 31.65 against a current ratio of 31.96 at tt, puts about 7 fF more on RAMP while discharging, over the 2.5 fF budget; the model fits the discharge's and the recharge's capacitance apart, as lines in RAMP's level, and its stretch factor agrees with the transistors' within 0.25 to 0.55% over the corners (model_agreement, CI run) | mended in structure, budget exceeded |
| R3 | VSTART generator and headroom | block benches: VSTART 0.99 to 1.18 V over the three corners and 0.91 to 1.29 V over the crossing runs, with every block's limits met there (docs/crossings.md) | mended |
| R4 | comparator timing and overflow | logic bench, overflow case: DONE at most 62.5 cycles after CAPTURE with the comparator stuck low; with IREF open the transistor circuit overflows and is idle 62.75 cycles after the capture at every corner (iref_open rows, CI run) | mended |
| R5 | reset counted from CAPTURE | reset bench, both cases counted from CAPTURE: idle 55.2 to 56.2 cycles over the three corners (CI run) | mended |
| R6 | ends of the range | code bench, 0.5 T + 60 ps to 1.5 T - 60 ps | mended |
| R7 | crossing window | tests/test_meas.py: a known crossing, and a missing one that fails | mended |
| R8 | floor of the code | recharge starts half a period after E0; logic bench, rounding case (codes 16 to 48 equal round(32 dt/T) on the model at its nominal parameters); code bench: the codes' mean offset against 32 dt/T is +0.29 LSB at tt (CI run) | mended |
| R9 | ripple paths | ripple bench, worst of eight phases against a ripple-free run: 3.7 ps at tt, 13.1 ps at ss_cold, 10.1 ps at ff_hot (CI run) | mended |
| R10 | missing reference | iref_open bench: with the reference open the conversion ends with OVF, code 56, at every corner (CI run); logic bench, stuck_high case (UNF) and iref_open case (the model with IREF at zero ends with OVF, DONE 62.5 cycles after CAPTURE at most) | mended |
| R11 | bridge event timing | no bridge lies in the path of the interval's edges any more (R12), so the benches' picosecond comb and the check of the logic's input events were dropped | superseded by R12 |
| R12 | interval edges through the logic's delays and bridges | gate latch of kit cells in the edge path (dart_edge); tests/test_netlist.py: every switch control of the sink, source and reset switch is driven by a kit cell, none by a bridge, and the sink's and reset switch's controls are reached from both receivers through kit cells alone; code and ripple rows at every corner (CI run) | mended |
| R13 | ripple measured against the run's first conversion | ripple bench runs its sequence twice, with and without the ripple, and takes the shift conversion by conversion; its edges fall half a period off the clock, so two phases have an edge inside the interval; tests/test_meas.py, a history-only input gives no shift | mended |
| R13b | history | history row: 9.4 ps at tt, 4.4 ps at ss_cold, 9.1 ps at ff_hot against 20 ps (CI run); the cascode gates' charge now comes from NCD, not the filtered NC | mended |
| R14 | captures across DONE's rise | the gate latch alone takes a capture, one falling-edge flop samples it, MISS is formed in the clock domain; logic bench, sweep (0.05 ns steps), late and burst cases (each capture converted or flagged, never both, never neither) | mended in the logic |
| R15 | E0's boundary shifted by the sampling path (superseded by R17) | the logic's clock passes a replica of the gate latch's set path: the boundary lies within 15 ps of the falling edge at the three corners (stretch runs at tt, ss_cold and ff_hot with the latch and clock nodes saved); the code bench's capture 60 ps before a falling edge converts at the expected E0 at every corner (CI run); in the routed logic the clock tree moves the boundary by d = -0.58 ns at the flow's slow corner and -0.18 ns at its fast one (flow bench, CI run on commit dce17a1), so intervals ran from 0.5 T + d to 1.5 T + d; R17 moved the sampling flop into the edge path, and the boundary row now holds it | superseded by R17 |
| R16 | discharge started on the cascode gate's slow rise | the sink is steered by its two cascodes' gates, which cross at the same point of the edges at both ends of the interval; code bench: offset +0.29 LSB at tt (CI run), from -1.1 LSB | mended |
| C1 | which edge was E0 | STOP output; logic bench, falling case: captures from 50 ps before to 50 ps after a falling edge, each capture time rebuilt from the edge at which the timer saw STOP and from CODE, within 0.05 ns of the true time (limit one LSB) | mended in the logic |
| C2 | one flop takes CMP | rtl/dart_ctrl.sv; logic bench, rounding case with the comparator's delay at 0.2 to 3.0 ns; the flow's constraints time CMP's arrival, the comparator's clock and decision included, against the falling edge that samples it, and the routed logic meets them (flow_setup +0.15 ns, CI run) | mended |
| C3 | recovery after RST_N | 24-cycle recovery after a synchronised release; reset bench converts at the first DONE: its crossing moves 0.03 to 0.04 LSB over the three corners (reset_recovery row, CI run) | mended |
| F1 | capture set the latch late near DONE's rise | the logic drops a capture that found the held enable low; logic bench, late case | mended in the logic; no transistor run sweeps a capture across accept's rise yet |
| F2 | no ripple edge inside the interval | ripple bench with edges half a period off the clock; edge path on VDDT: 13.1 ps at ss_cold (CI run), from 92.9 ps | mended |
| F3 | RST_N release not synchronised | two-flop synchroniser; logic bench, reset case | mended |
| R17 | E0's boundary set by the routed logic's clock tree, then by the sampling flop's window | A kit flop (dfrtp_1) in the edge path beside the gate latch samples the latch node on the replica's clock through an inverter and a buffer; its sample, held from the rising edge, is both the latch's clear enable and SEEN; the receivers, the latch and the logic clock reach the logic through buffers of their own. Boundary bench (captures swept across a falling edge in 5 ps steps): -2.5 ps at tt, -7.5 ps at ss_cold and -2.5 ps at ff_hot (boundary row, CI run), and -7.5 to +12.5 ps at four of the five crossing corners but beyond -40 ps at ss_hot_1v62 (crossing report, open in signoff/pending); short bench: captures 20 ps either side of a falling edge convert as 0.5 T and 1.5 T with no flag at every corner (boundary_sides row, CI run); the whole circuit converts captures across the boundary in 4 ps steps against the edge that STOP names (boundary_codes rows); planted fault seen_samples_buffered_gate (the flop wired to the buffered GATE) caught by the boundary row | mended |
| R18 | EN as a clock gate with a wake from its edge | the plan's part 5, next issue | planned |
| R19 | the reference pin takes current in standby | the plan's part 5, next issue | planned |
| R20 | a x64 stretch breaks the idle row | the plan's part 6: decisions at both clock edges of the x32 recharge | planned |
| R21 | CI's CPU time spent before parts 4 to 6 | .ci/run prints its CPU time (user + sys); 218.2 CPU-minutes in the CI run on commit 2c5b0f3 (39 minutes on 8 cores), with the kit's cells simulated from their extracted layouts and the codes bench across E0's boundary at ss_cold | not met: 38 CPU-minutes over the limit of 180 (signoff/pending) |
| R22 | the circuit only ever started from its operating point | the plan's part 5, next issue (start from a supply ramp, bias-ready flag) | planned |
| F4 | SEEN settles late near the boundary | SEEN is the clear's enable as its hold latch keeps it, which the logic reads too, so a late sample moves both to the next edge. The boundary_codes rows convert captures across the boundary on the whole circuit | resolved |
