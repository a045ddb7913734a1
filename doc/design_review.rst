Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification: concrete
cases were worked through the blocks, the sequence and the budgets, and only faults that could be shown
with a failing case were kept. Each was fixed in the plan before design started. A second reading of the
plan added cases C1 to C3. The table gives each case, its severity, the fix and the test or run that
covers it. Its status today is kept in the review table of the documentation (``docs/review.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With adc_bridge's default thresholds every input edge passes through UNKNOWN, which Verilog takes as
       two posedges: a 1.0 T conversion counts twice a clock and overflows near E28.
     - high
     - Every receiver bridge switches at vdd/2, every driver bridge swings 0 to vdd with 50 ps edges,
       all bridge and logic delays are 10 ps, and the logic's precision is 1 ps.
     - code bench (convert_typical); the logic test's one-count-per-edge case
   * - R2
     - The node between a cascode and its switch hangs on RAMP in one phase only, so the stretch reads
       1 to 3% low.
     - high
     - Steering at the mirror drains below split cascodes; the model gets a discharge and a recharge
       capacitance.
     - stretch and stretch_mismatch rows; model_agreement (not built)
   * - R3
     - VSTART had no generator that reaches its range without a feedback amplifier; the PMOS source ran
       out of headroom at ss_cold.
     - high
     - VSTART from a reference copy through res_high_po and a PMOS follower with a matched replica;
       budgets of 0.96 to 1.21 V and 0.36 V for the source.
     - sink and source block benches at the swing's ends; the crossing runs (not run yet)
   * - R4
     - The comparator's answer arrives after the compare edge, and the overflow path took 64.5 cycles.
     - high
     - CMP is sampled on the falling edge after each compare edge; the conversion stops unconditionally
       after E56.
     - reset_idle row; the logic test's overflow case (DONE within 62.5 cycles)
   * - R5
     - The reset bench counted from RST_N's release and left VSTART's recovery out.
     - medium
     - Both reset cases are counted from CAPTURE, with RST_N one cycle wide at the bottom of a 1.5 T
       discharge; VSTART has at least 10 pF behind at most 3 kOhm.
     - reset_idle row
   * - R6
     - The code bench left out both ends of the range, where the sink bends first.
     - medium
     - Seven intervals from 0.5 T + 60 ps to 1.5 T - 60 ps.
     - code bench
   * - R7
     - Idle kickback makes RAMP - VSTART change sign twice a clock, so the first crossing can be an idle
       one.
     - medium
     - The crossing is the first rising one after E0 + T, and its absence fails the measurement.
     - measurement tests
   * - R8
     - The raw-error budget left out the floor of the code.
     - medium
     - The systematic offset is aimed at +0.5 LSB, so the code is the rounded value.
     - convert_typical row
   * - R9
     - The reference's capacitance to VDD and the dumping steering node added ripple paths.
     - medium
     - Bias filters of at least 1 us, NG decoupled to VSS, split cascodes, no net but VSS over the MIM,
       and a ripple source that starts with a half-height step.
     - ripple_shift and ripple_shift_goal rows
   * - R10
     - A missing reference gives a code with DONE high and no flag.
     - medium
     - A flip before E8 raises UNF.
     - the logic test's stuck-comparator case; an IREF-open run (not run yet)
   * - R11
     - adc_bridge queues its event at the current time point, so DIS can switch 5 to 20 ps late.
     - medium
     - Each deck forces time points every picosecond around every CAPTURE and E0 edge.
     - lag check of the code, stretch and ripple post scripts (at most 1 ps between a receiver crossing and the logic's event)
   * - C1
     - Nothing told the timer which clock edge was E0: a capture near a falling edge makes the fine and
       coarse counts disagree by one period, with no flag.
     - high
     - STOP, a registered output high from E0 to E1, tells the timer the edge to which CODE belongs.
     - the logic test's edge case, with captures on both sides of a falling edge; the logic bench
       around the model (not built)
   * - C2
     - An undecided comparator output fed several registers directly, which could then disagree.
     - high
     - CMP is taken by one falling-edge flop only, and the rest of the logic acts on it at the next
       rising edge (62.5 cycles at most for an overflow).
     - the logic test; the flow's arrival constraint on CMP (not built)
   * - C3
     - After RST_N the logic was idle, with DONE high, before VSTART had recovered, so a capture two
       cycles later started about 24 mV low and read 2 LSB high.
     - high
     - RST_N enters a recovery state with RST on and DONE low for 24 cycles after its release.
     - the logic test's reset case; the reset bench converts at the first DONE (reset_recovery row)

Review of the first whole circuit
---------------------------------

The first whole circuit at the typical corner was reviewed by reading its netlists, logic, benches and
measurement scripts, by plotting RAMP, VSTART and the switch gates of its conversions, and by rerunning its
ripple deck with the ripple set to zero. Its findings, and the fix made for each:

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - The two edges that bound the interval passed through the logic's fixed delay and its bridges, and
       each switch complement came from an inverting bridge, so the supply dependence of the real path and
       the skew of true against complement were never simulated.
     - high
     - A gate latch of kit cells at transistor level, set by the capture receiver and cleared by the clock
       receiver through gates that the logic opens; every complement from a kit cell.
     - netlist test; code and ripple rows at every corner
   * - R13
     - The ripple figure compared each rippled conversion with the first conversion of the same run; with
       the ripple set to zero the deck still gave +51 to +26 ps at ss_cold.
     - high
     - The ripple bench runs its sequence with and without the ripple and takes the shift conversion by
       conversion.
     - ripple rows; measurement test with a history-only input
   * - R13b
     - The crossing of a conversion depended on the time since the last one: 51 ps (input-referred) at
       ss_cold between the first conversion from idle and the fifth after it.
     - medium
     - A project row, history, at most 20 ps; the node that carried it (NC, sagged by the cascode gates'
       charge) was cut off by NCD.
     - history row at every corner
   * - R14
     - Two flops took DONE at the capture edge, and the sample of the armed flop fanned out, so a capture
       near DONE's rise could be lost with no flag, or converted and flagged.
     - high
     - The gate latch alone takes a capture; one falling-edge flop samples it; MISS is a capture that the
       latch did not take, formed in the clock domain.
     - logic test's sweep case
   * - R15
     - E0's boundary moves by the sampling path's delay against the clock's: a capture at 0.5 T + 60 ps
       converted as 1.5 T + 60 ps.
     - medium
     - The flop samples the gate latch itself, on a clock that passes a replica of the latch's set path;
       the flow is to report the remaining shift.
     - code bench's first interval at every corner; the flow (not built)
   * - R16
     - The discharge started on the RAMP cascode gate's slow rise, 0.7 ns after the capture receiver, and
       stopped 0.3 ns after E0: codes 1.1 LSB under round(32 dt/T) at tt.
     - medium
     - The sink is steered by its two cascodes' gates, which cross at the same point of their edges at
       both ends of the interval.
     - code bench's offset

Changes made during design
--------------------------

These change the plan. The first three came with the first whole circuit; the rest came with the gate
latch, the corners and the drawn core, and were reviewed as the next section shows. Each is covered by the
run named.

- The RAMP-side cascode of the source has its gate switched with CHG, through a gate resistor, because
  the node under a static cascode crept while its switch was open and moved the first conversion after
  idle by 0.47 LSB (stretch and code benches).
- The recharge starts on the falling edge after E0 rather than at E0. This half period is the +0.5 LSB
  of R8, set by the clock instead of a comparator offset (logic test's rounding case, code bench).
- The logic drives the reset switch through its off state, so the operating point holds RAMP at VSTART.
- The two edges that bound the interval pass through a gate latch of kit cells at transistor level in
  the top level, set by the capture receiver and cleared by the clock receiver (R12), with edge pulses of
  a clock delay buffer and enables held by latches while the receiver is high; every switch complement
  comes from a kit cell, and no bridge drives a switch (netlist test, code and ripple benches).
- The sink is steered by the gates of its two cascodes, which share the output units' drain, instead of
  by switches at that drain: the drain then carries 40 uA at all times, and the discharge starts and stops
  where the two gates cross, on equal edges at both ends of the interval (R16; code bench).
- The sink's cascode gates are driven from NCD, the unfiltered diode node of NC's generator (10 uA), a new
  port of dart_bias and dart_sink, because
  their charge sagged the filtered NC and moved a back-to-back conversion by up to 51 ps (history bench).
- The logic's clock passes a replica of the gate latch's set path, so the falling-edge sample of the latch
  puts E0's boundary at the falling clock edge itself (R15; code bench's first interval).
- The logic counts captures in Gray code, classifies them two rising edges later, and flags as MISS every
  capture that the gate latch did not take (R14; logic test's sweep, miss and burst cases).
- The reset switch uses low-threshold devices, because VSTART falls to 0.91 V with slow transistors,
  cold, and low-resistance poly, where the standard devices gave 18 kOhm (crossing runs).
- The receivers, the gate latch, the logic clock's replica and the sink and reset drivers run from VDDT,
  VDD through 2.4 kOhm into 50 pF, so a ripple edge inside the interval no longer moves its edges (F2 below;
  ripple bench).
- The logic takes the gate latch's held enable (accept_held) as an input and drops a capture that set the
  latch before that enable had reached it, flagging it as a miss (F1 below; logic test's late case).
- RST_N's release reaches the logic through a two-flop synchroniser, and RST_N also blocks the gate
  latch's set gate (F3 below; logic test's reset case).

Review of the changes
---------------------

The changes above from the gate latch on were reviewed on the circuit, by a reviewer who had no part in
them and read the specification, the plan and a description of the changes, then ran block and
whole-circuit simulations of the schematics of its own (captures swept against accept, a supply step
inside the interval, the sink's steering at thirteen corners, NCD's recovery, the replica against the set
path at twelve corners). It reported three faults, each with its failing case. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The gate latch's hold of accept (a dlxtn) passes accept 230 ps (tt) to 400 ps (ss_cold) late, so
       a capture just after accept rose set the latch when the held enable arrived: the discharge started
       up to 0.39 ns late and the code read up to 1.65 LSB low, with no flag (ss_cold, a capture 49 ps
       before DONE's rise).
     - medium
     - The logic samples the held enable at each capture edge that finds the latch clear and drops a
       conversion whose capture did not find it high: no code, MISS raised. The interval's path is not
       lengthened.
     - logic test's late case (captures swept across accept's rise in 0.02 ns steps, with the hold
       latch's delay in the gate model)
   * - F2
     - The ripple bench's edges all fell on clock edges, so none fell inside the interval. With an edge
       in mid-interval the shift was 87.5 ps at ss_cold on the schematic (92.9 ps on the extracted core)
       against 98 ps: the receivers, latch and drivers, run from VDD, moved the interval's edges by about
       1 ps/mV.
     - medium
     - The bench's ripple moves half a period off the clock, so two of its eight phases put an edge in
       mid-interval; the edge path runs from VDDT (VDD through 2.4 kOhm into 50 pF).
     - ripple_shift and ripple_shift_goal rows (10.6 ps at ss_cold on the extracted core)
   * - F3
     - RST_N's release was not synchronised, so the 24-cycle recovery count could split at the first
       edge and DONE rise before VSTART had recovered (found by reading; Icarus cannot show it).
     - low
     - A two-flop synchroniser releases the logic's reset; the counted part is 22 cycles, so DONE still
       comes 24 rising edges after the release.
     - logic test's reset case; reset bench
