# Crossing runs

Each block's shortest block bench, and the boundary bench of the edge path (the sign-off bench of E0's boundary row, whose limit the crossing runs hold too), run once at the crossings of the specification's ranges that the three
sign-off corners leave out: slow transistors hot at low supply, fast transistors hot at low supply, fast
transistors cold at high supply, and the poly resistors and capacitors against the transistors (slow and
cold with low resistance, fast and hot with high resistance). `make crossings` runs them, holds each to its
limit (the block's budget, and the cases that failed here once), and writes the table below. These runs are
outside CI. They simulate the blocks' schematics, with the kit's cells from their extracted layouts, not the drawn blocks' layouts.

## Failures met and mended

Two cases failed in the first crossing run (commit 5cedad6), and both were mended before the run below:

- At ss_cold_rc_low, VSTART fell to 0.91 V and the reset switch's resistance rose to 18.2 kOhm against its
  2 kOhm budget: RAMP would have been left tens of millivolts off VSTART after the reset cycles. The switch
  now uses low-threshold devices (1.46 kOhm there). The limit stays in the crossing runs as a row.
- At ff_hot_rc_high, VSTART rose to 1.29 V, above the 1.25 V top of the current bench's sweep, so that bench
  could not measure the currents at VSTART. The sweep now reaches 1.35 V.

VSTART spans 0.91 to 1.29 V over the crossings, against the plan's 0.96 to 1.21 V over the three corners.
Every block still meets its limits over that span.

## The miss at ss_hot_1v62

At ss_hot_1v62 (slow transistors, 85 C, 1.62 V) every capture of the boundary bench's sweep, from 40 ps before the falling edge to 40 ps after it, was taken a period later, so E0's boundary lies more than 40 ps before the edge there. The inverter and buffer that stand for the sampling flop's setup time do not track it at that crossing. A capture 40 ps before a falling edge then converts as 1.5 T + 40 ps, about code 55, one below the overflow. It stays open in signoff/pending.

## The run

Made on commit 6eb5b2a by benches/blocks/crossings.py, the script of `make crossings`, run four at a time; each run is `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER --samples 0 --out OUT`. Figures are as the benches print them.

| corner | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_hot_1v62 | ss | 1.62 | 85 | typical |
| ff_hot_1v62 | ff | 1.62 | 85 | typical |
| ff_cold_1v98 | ff | 1.98 | -40 | typical |
| ss_cold_rc_low | ss | 1.62 | -40 | low |
| ff_hot_rc_high | ff | 1.98 | 85 | high |

## ramp_currents (sink and source)

| figure | ss_hot_1v62 | ff_hot_1v62 | ff_cold_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| vstart | 1.1018 | 1.1168 | 1.1126 | 0.90906 | 1.2913 |
| bias_ua | 44.804 | 44.481 | 45.948 | 44.792 | 45.428 |
| supply_ua | 106.66 | 106.36 | 108.01 | 106.61 | 107.53 |
| nt | 0.6852 | 0.64996 | 0.71171 | 0.74381 | 0.65185 |
| nt_ua | 4.9194 | 4.8772 | 5.0367 | 4.9015 | 4.9892 |
| id_at | 4.0407e-05 | 4.0423e-05 | 4.0543e-05 | 4.0376e-05 | 4.0572e-05 |
| id_ua | 40.407 | 40.423 | 40.543 | 40.376 | 40.572 |
| id_spread_pct | 0.13144 | 0.15138 | 0.17304 | 0.12762 | 0.14758 |
| ic_at | 1.2631e-06 | 1.2639e-06 | 1.2699e-06 | 1.2634e-06 | 1.2693e-06 |
| ic_ua | 1.2631 | 1.2639 | 1.2699 | 1.2634 | 1.2693 |
| ic_spread_pct | 0.19967 | 0.19648 | 0.092421 | 0.10931 | 0.065438 |
| ratio | 31.99 | 31.984 | 31.926 | 31.958 | 31.965 |
| source_top | 1.235 | 1.235 | 1.35 | 1.235 | 1.35 |

## ramp_vstart (bias)

| figure | ss_hot_1v62 | ff_hot_1v62 | ff_cold_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| z10k | 2576.5 | 2651.6 | 2142.6 | 2142 | 2596.9 |
| z1meg | 2597.8 | 2665.7 | 2169.4 | 2255.5 | 2609.6 |
| zout_10k_kohm | 2.5765 | 2.6516 | 2.1426 | 2.142 | 2.5969 |
| zout_1meg_kohm | 2.5978 | 2.6657 | 2.1694 | 2.2555 | 2.6096 |
| vstart_mean | 1.104 | 1.1191 | 1.1149 | 0.91222 | 1.2933 |
| vst_hi | 1.1041 | 1.1192 | 1.1149 | 0.91234 | 1.2934 |
| vst_lo | 1.1039 | 1.119 | 1.1148 | 0.91212 | 1.2933 |
| nb_max | 0.63311 | 0.60255 | 0.66604 | 0.69638 | 0.60276 |
| nb_min | 0.633 | 0.60245 | 0.66597 | 0.69613 | 0.60271 |
| pb_max | 1.0597 | 1.0395 | 1.2242 | 1.2439 | 1.0398 |
| pb_min | 1.0596 | 1.0394 | 1.2241 | 1.2438 | 1.0397 |
| ra_max | 1.1041 | 1.1192 | 1.1149 | 0.91234 | 1.2934 |
| ra_min | 1.1039 | 1.119 | 1.1148 | 0.91212 | 1.2933 |
| vstart | 1.104 | 1.1191 | 1.1149 | 0.91222 | 1.2933 |
| vstart_ripple_mv | 0.181 | 0.18 | 0.104 | 0.2237 | 0.113 |
| nb_ripple_mv | 0.1109 | 0.1013 | 0.0648 | 0.2521 | 0.0573 |
| pb_ripple_mv | 0.101 | 0.097 | 0.094 | 0.078 | 0.114 |
| ramp_ripple_mv | 0.181 | 0.18 | 0.104 | 0.2212 | 0.113 |

## ramp_reset (reset)

| figure | ss_hot_1v62 | ff_hot_1v62 | ff_cold_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| ron_kohm | 0.92215 | 0.71514 | 0.43661 | 1.4595 | 0.54289 |
| vstart_idle | 1.1041 | 1.1191 | 1.1149 | 0.91245 | 1.2933 |
| ramp_low | 0.67197 | 0.68977..0.68977 | 0.68076..0.68076 | 0.41999..0.41999 | 0.90466..0.90466 |
| vstart_low | 1.0784 | 1.0932 | 1.089 | 0.88771 | 1.2674 |
| t_ramp | 6.4655e-08 | 6.3201e-08 | 6.1478e-08 | 6.7763e-08 | 6.2313e-08 |
| t_vst | 1.8707e-07 | 1.9038e-07 | 1.6696e-07 | 1.678e-07 | 1.8911e-07 |
| inj | -0.0019557 | -0.0023258 | -0.0025011 | -0.0018043 | -0.0026635 |
| vstart | 1.1041 | 1.1191 | 1.1149 | 0.91245 | 1.2933 |
| vstart_dip_mv | 25.64 | 25.923 | 25.881 | 24.738 | 25.944 |
| settle_ns | 127.7 | 131.01 | 107.58 | 108.42 | 129.74 |
| reset_cycles | 21.932 | 22.461 | 18.713 | 18.848 | 22.258 |
| inject_mv | -1.9557 | -2.3258 | -2.5011 | -1.8043 | -2.6635 |

## latch_offset (latch)

| figure | ss_hot_1v62 | ff_hot_1v62 | ff_cold_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| c_lo | 2.5182e-06 | 5.1077e-05 | 1.7569e-07 | 1.7577e-07 | 7.7786e-05 |
| c_hi | 2.5223e-06 | 4.7102e-05 | 6.7255e-08 | 1.0789e-07 | 7.7784e-05 |
| c | 2.5197e-06..1.62 | 4.7102e-05..1.62 | 6.8244e-08..1.98 | 0.75458..1.62 | 8.3069e-05..1.98 |
| ends_right | 2 | 2 | 2 | 2 | 2 |
| offset_mv | 0.00030517 | 0.00030517 | 0.00030517 | -0.00030517 | -0.00030517 |
| preamp_offset_mv | -0 | -0 | -0 | -0 | -0 |
| strongarm_share_mv | 0.00030517 | 0.00030517 | 0.00030517 | -0.00030517 | -0.00030517 |

## boundary (edge path)

| figure | ss_hot_1v62 | ff_hot_1v62 | ff_cold_1v98 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| offset_ps | -42.5 | -7.5 | 12.5 | -7.5 | 2.5 |
| window_ps | 0 | 0 | 0 | 0 | 0 |
| seen_settle_ps | 2342.2 | 1675.7 | 1099.5 | 3321.8 | 1189.2 |

## Limits

| bench | figure | least | most |
|---|---|---|---|
| ramp_currents | id_spread_pct | None | 1.0 |
| ramp_currents | ic_spread_pct | None | 1.0 |
| ramp_currents | ratio | 30.4 | 33.6 |
| ramp_vstart | vstart_ripple_mv | None | 0.5 |
| ramp_vstart | zout_1meg_kohm | None | 3.0 |
| ramp_reset | ron_kohm | None | 2.0 |
| ramp_reset | reset_cycles | None | 64.0 |
| latch_offset | ends_right | 2.0 | None |
| boundary | offset_ps | -30.0 | 30.0 |

Missed: boundary at ss_hot_1v62: offset_ps = -42.5, outside -30.0 to 30.0
