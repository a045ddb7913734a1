# Review status

The status of each finding of the design review (see the design review document, section "Design review"), with the bench, test or run that shows it mended. A finding whose evidence waits for a part not yet built says so; that part is on the pending list (signoff/pending).

| id | finding | shown by | status |
|---|---|---|---|
| R1 | bridge thresholds and delays | code bench: codes within 1.7 LSB of 32 dt/T at tt and 2.5 LSB at every corner, one count per clock (`bash .ci/run` on commit 22c20ce); tests/test_ctrl.py, edge case | mended |
| R2 | one-phase capacitance on RAMP | stretch bench: 31.51 to 32.13 over the corners, 31.32 to 32.30 over 30 mismatch samples (`bash .ci/run` on commit 22c20ce); the block stretch bench shows RAMP carrying 4.2 fF more while discharging, over the 2.5 fF budget | mended in structure, budget exceeded; the model's two capacitances wait for the model |
| R3 | VSTART generator and headroom | block benches: VSTART 0.99 to 1.17 V over the three corners, source current within 0.11% down to V_SD 0.36 V at ss_cold | mended at the three corners; the crossing runs are not run yet |
| R4 | comparator timing and overflow | tests/test_ctrl.py: DONE at most 62.5 cycles after CAPTURE on overflow; comparator delay 1.6 ns at ss_cold (block bench) | mended |
| R5 | reset counted from CAPTURE | reset bench, both cases counted from CAPTURE: idle 54.2 to 55.2 cycles over the three corners (`bash .ci/run` on commit 22c20ce) | mended |
| R6 | ends of the range | code bench, 0.5 T + 60 ps to 1.5 T - 60 ps | mended |
| R7 | crossing window | tests/test_meas.py: a known crossing, and a missing one that fails | mended |
| R8 | floor of the code | recharge starts half a period after E0; tests/test_ctrl.py rounding case: code = round(32 dt/T) with an ideal ramp | mended |
| R9 | ripple paths | ripple bench, worst of eight phases: 16.3 ps at tt, 45.7 ps at ss_cold, 32.6 ps at ff_hot (`bash .ci/run` on commit 22c20ce) | mended on the schematic; the extracted core waits |
| R10 | missing reference | tests/test_ctrl.py: comparator stuck high raises UNF | mended in the logic; the IREF-open transistor run is not run yet |
| R11 | bridge event timing | half-picosecond comb in every timed deck; the post scripts read the logic's input events (eprvcd) and fail one more than 1 ps off its receiver crossing: worst 0.25 ps over the code, stretch and ripple runs (`bash .ci/run` on commit 22c20ce) | mended |
| C1 | which edge was E0 | STOP output; tests/test_ctrl.py edge case with captures on both sides of a falling edge | mended in the logic; the logic bench around the model waits for the model |
| C2 | one flop takes CMP | rtl/dart_ctrl.sv; tests/test_ctrl.py | mended in the logic; the flow's arrival constraint waits for the flow |
| C3 | recovery after RST_N | 24-cycle recovery state; reset bench converts at the first DONE: its crossing moves 0.08 to 0.23 LSB over the three corners (reset_recovery row, `bash .ci/run` on commit 22c20ce) | mended |
