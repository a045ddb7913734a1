# Review status

The status of each finding of the design reviews (see the design review, docs/design_review.rst: sections "Design review", "Review of the first whole circuit" and "Review of the changes"), with the bench, test or run that shows it mended. "CI run" below is `bash .ci/run` on a clean clone of commit c729a09, whose figures the README gives; it simulates the five drawn blocks from their extracted layouts. A finding whose evidence waits for a part not yet built says so; that part is on the pending list (signoff/pending).

| id | finding | shown by | status |
|---|---|---|---|
| R1 | bridge thresholds and delays | code bench: codes within 0.77 LSB of 32 dt/T at every corner, one count per clock (CI run); tests/test_ctrl.py, edges case | mended |
| R2 | one-phase capacitance on RAMP | stretch bench: 31.54 to 31.74 over the corners, 31.39 to 32.28 over 30 mismatch samples (CI run); the block stretch bench's mid-phase slope ratio, 31.65 against a current ratio of 31.96 at tt, puts about 7 fF more on RAMP while discharging, over the 2.5 fF budget | mended in structure, budget exceeded; the model's two capacitances wait for the model |
| R3 | VSTART generator and headroom | block benches: VSTART 0.99 to 1.18 V over the three corners and 0.91 to 1.29 V over the crossing runs, with every block's limits met there (docs/crossings.md) | mended |
| R4 | comparator timing and overflow | tests/test_ctrl.py: DONE at most 62.5 cycles after CAPTURE on overflow; with IREF open the transistor circuit overflows and is idle 62.75 cycles after the capture at every corner (iref_open rows, CI run) | mended |
| R5 | reset counted from CAPTURE | reset bench, both cases counted from CAPTURE: idle 55.2 to 56.2 cycles over the three corners (CI run) | mended |
| R6 | ends of the range | code bench, 0.5 T + 60 ps to 1.5 T - 60 ps | mended |
| R7 | crossing window | tests/test_meas.py: a known crossing, and a missing one that fails | mended |
| R8 | floor of the code | recharge starts half a period after E0; tests/test_ctrl.py rounding case; code bench: the codes' mean offset against 32 dt/T is +0.29 LSB at tt (CI run) | mended |
| R9 | ripple paths | ripple bench, worst of eight phases against a ripple-free run: 5.3 ps at tt, 12.3 ps at ss_cold, 7.0 ps at ff_hot (CI run) | mended |
| R10 | missing reference | iref_open bench: with the reference open the conversion ends with OVF, code 56, at every corner (CI run); tests/test_ctrl.py, stuck_high case | mended; the logic bench around the model waits for the model |
| R11 | bridge event timing | no bridge lies in the path of the interval's edges any more (R12), so the benches' picosecond comb and the check of the logic's input events were dropped | superseded by R12 |
| R12 | interval edges through the logic's delays and bridges | gate latch of kit cells in the top level; tests/test_netlist.py: every switch control of the sink, source and reset switch is driven by a kit cell, none by a bridge, and the sink's and reset switch's controls are reached from both receivers through kit cells alone; code and ripple rows at every corner (CI run) | mended |
| R13 | ripple measured against the run's first conversion | ripple bench runs its sequence twice, with and without the ripple, and takes the shift conversion by conversion; its edges fall half a period off the clock, so two phases have an edge inside the interval; tests/test_meas.py, a history-only input gives no shift | mended |
| R13b | history | history row: 4.6 ps at tt, 6.5 ps at ss_cold, 11.9 ps at ff_hot against 20 ps (CI run); the cascode gates' charge now comes from NCD, not the filtered NC | mended |
| R14 | captures across DONE's rise | the gate latch alone takes a capture, one falling-edge flop samples it, MISS is formed in the clock domain; tests/test_ctrl.py, sweep, late and burst cases (each capture converted or flagged, never both, never neither) | mended in the logic; the logic bench around the model waits for the model |
| R15 | E0's boundary shifted by the sampling path | the logic's clock passes a replica of the gate latch's set path: the boundary lies within 15 ps of the falling edge at the three corners (stretch runs at tt, ss_cold and ff_hot with the latch and clock nodes saved); the code bench's capture 60 ps before a falling edge converts at the expected E0 at every corner (CI run) | mended in the circuit; the flow's report of d waits for the flow |
| R16 | discharge started on the cascode gate's slow rise | the sink is steered by its two cascodes' gates, which cross at the same point of the edges at both ends of the interval; code bench: offset +0.29 LSB at tt (CI run), from -1.1 LSB | mended |
| C1 | which edge was E0 | STOP output; tests/test_ctrl.py edges case with captures on both sides of a falling edge | mended in the logic; the logic bench around the model waits for the model |
| C2 | one flop takes CMP | rtl/dart_ctrl.sv; tests/test_ctrl.py | mended in the logic; the flow's arrival constraint waits for the flow |
| C3 | recovery after RST_N | 24-cycle recovery after a synchronised release; reset bench converts at the first DONE: its crossing moves 0.01 to 0.05 LSB over the three corners (reset_recovery row, CI run) | mended |
| F1 | capture set the latch late near DONE's rise | the logic drops a capture that found the held enable low; tests/test_ctrl.py, late case | mended in the logic; no transistor run sweeps a capture across accept's rise yet |
| F2 | no ripple edge inside the interval | ripple bench with edges half a period off the clock; edge path on VDDT: 12.3 ps at ss_cold (CI run), from 92.9 ps | mended |
| F3 | RST_N release not synchronised | two-flop synchroniser; tests/test_ctrl.py, reset case | mended |
