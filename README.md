# Dart-Stretch

Dart-Stretch is a time-stretching interpolator for the capture timer of a SKY130 microcontroller. It measures the interval between an asynchronous capture edge and the clock edge E0 that ends it, 0.5 to 1.5 periods of a 160 MHz clock, and returns it as a 6-bit code in steps of 1/32 of a period (195 ps). The timer appends the code to its coarse count. The design is at transistor level on sky130A, with its control logic in SystemVerilog run inside ngspice through d_cosim. The sink, source, reset switch, capacitor and comparator are drawn in Magic from the kit's device generators, and the sign-off runs simulate their extracted layouts. The [datasheet](docs/datasheet.md) gives the pins, the conversion and its timing, and the figures at every corner.

A 40 uA sink discharges a 0.75 pF MIM capacitor (RAMP) from the start level VSTART for the interval, and a 1.25 uA source recharges it. The recharge takes 32 times as long as the discharge, and the logic counts the clock edges until a comparator finds RAMP back above VSTART. The code rests on the ratio of two mirrors fed from one reference and on one comparator threshold. The capacitor, the sink, its filtered gates and VSTART are all referred to VSS, and the source's gates are filtered to VDD, so the ramp does not follow the supply bounce of the CPU core beside it.

The two edges that bound the interval never pass through the logic, and neither does the decision of which clock edge is E0. The edge path (dart_edge) holds every kit cell of the analog side at transistor level: a gate latch of sky130_fd_sc_hd cells, set by the capture receiver through a gate that the logic opens and cleared by the clock receiver at E0, steers the sink's 40 uA between RAMP and VDD by the gates of two cascodes that share the mirror's drain, and a kit flop beside it samples the latch at the falling clock edge. That sample, held from the rising edge on, is both the latch's clear enable at E0 and the SEEN that the logic reads, so the two never decide E0 differently. The analog macro (dart_analog) joins the edge path to the ramp core and the comparator; the top level (dart_top) adds the logic and the output drivers.

## Block diagram

                      +------------------- dart_bias --------------------+
    NG (diode gate) ->| C to VSS; R -> NB, NC, filtered to VSS; NCD      |
    PG (diode gate) ->| R -> PB, PC, filtered to VDD                     |
                      | VSTART = I * R, PMOS follower with replica; NT   |
                      +-----+----------------+------------+--------------+
                  NB,NC,NCD |           PB,PC|      VSTART|NT
    IREF --> dart_sink <----+                v            |
             40 uA, cascode gates steered   dart_source: 1.25 uA, steered by CHG
             by DIS/DISB
                  +------------------ RAMP ----+---- dart_cap: 0.75 pF MIM to VSS
                                      +-- dart_reset (RST) -- VSTART
                                      +-- INP  dart_latch  INN -- VSTART;  CLK, NT
                                               preamplifier + StrongARM -> SR latch -> CMP
    CAPTURE -> hd receiver -+-> gate latch (hd cells): set by CAPTURE when accepted, cleared by E0
    CLK ----> hd receiver --+      when SEEN is high -> DIS/DISB, RST, through hd drivers (all on VDDT)
                                   SEEN: a kit flop's sample of the latch at the falling edge, held
    CLK, RST_N, CMP, gate, held accept, SEEN --> d_cosim: rtl/dart_ctrl.sv -> accept, RST hold, CHG
                                                              +-> CODE[5:0] OVF UNF DONE MISS STOP

## Results

Each figure below comes from the CI run named under the table, at each corner of the specification (tt; ss_cold at 1.62 V and -40 C with high R and C; ff_hot at 1.98 V and 85 C with low R and C). The five drawn blocks (sink, source, reset switch, capacitor, comparator) are simulated from their extracted layouts, capacitance only. dart_bias, the kit's hd cells and the top level's wiring are simulated from their schematics with estimated wire loads, which is why the sign-off command labels the rows "on the schematic". The [datasheet](docs/datasheet.md) gives the same figures with their sources, and its plots.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| convert_typical, convert: raw code error | at most 3 LSB (tt), 7 LSB | 0.69 LSB | 0.69 LSB | 0.77 LSB | met |
| code_error: error after a two-point fit | at most 1.5 LSB | 0.67 LSB | 0.67 LSB | 0.51 LSB | met |
| stretch: stretch factor | 30.4 to 33.6 | 31.70 | 31.74 | 31.55 | met |
| stretch_mismatch: 30 fixed-seed samples at tt | 30.4 to 33.6 | 31.21 to 32.24 | | | met |
| ripple_shift: worst of eight ripple phases, against a ripple-free run | at most 98 ps | 7.0 ps | 15.5 ps | 7.2 ps | met |
| ripple_shift_goal (stretch row) | at most 49 ps | 7.0 ps | 15.5 ps | 7.2 ps | met |
| reset_idle: capture to idle, longest case | at most 64 cycles | 56.2 | 55.2 | 56.2 | met |
| supply_current | at most 200 uA | 194.8 uA | | | met |
| model_agreement: the model's stretch factor against the transistors' | at most 1% | 0.42% | 0.28% | 0.54% | met |
| dnl (stretch row): 2000 intervals on the model | at most 0.3 LSB | 0.067 LSB | 0.050 LSB | 0.063 LSB | met |
| reset_recovery (project row): conversion at the first DONE after RST_N | at most 0.5 LSB | 0.05 LSB | 0.03 LSB | 0.04 LSB | met |
| history (project row): back-to-back against the first from idle, input-referred | at most 20 ps | 7.1 ps | 4.0 ps | 10.4 ps | met |
| boundary (project row): E0's boundary from the falling edge at CLK, captures swept in 5 ps steps | -30 to +30 ps | -2.5 ps | -7.5 ps | -2.5 ps | met |
| boundary_codes, boundary_codes_flags (project rows): captures in 4 ps steps across the boundary, each converted on the whole circuit, raw code error against the edge that STOP names | at most 7 LSB, no flag | 0.05 LSB, 0 of 4 flagged | 0.95 LSB, 0 of 4 flagged | 0.99 LSB, 0 of 4 flagged | met; CI runs ss_cold, `make boundary-codes` every corner |
| boundary_sides (project row): captures 20 ps before and after a falling edge, raw code error, no flag | at most 7 LSB | 0.10 LSB (codes 16, 48) | 0.90 LSB (16, 47) | 0.90 LSB (17, 48) | met |
| iref_open_flagged, iref_open_idle (project rows): a conversion with IREF open | flagged, idle within 64 cycles | OVF, 62.75 | OVF, 62.75 | OVF, 62.75 | met |
| logic_bench, logic_reset: failures and unknown outputs of the logic bench around the model (Icarus) | 0 | 0, 0 | | | met |
| flow_routed, flow_setup, flow_hold: the logic through the stock OpenROAD flow | 0 violations, slack of at least 0 | 0, +0.15 ns, +0.16 ns | | | met, worst of the flow's slow and fast corners with a 5% derate |
| core_stretch_sink, _source, _reset, _cap, _latch (drawn core) | 30.4 to 33.6 | 31.70 | 31.74 | 31.55 | met; DRC clean and LVS matched for all five blocks; core_stretch_bias and core_stretch_edge pending until those blocks are drawn |

Run: `bash .ci/run` with an empty HOME on a clean clone of commit 2c5b0f3, 39 minutes on 8 cores and 218.2 CPU-minutes (user + sys, as .ci/run prints it), over the project's limit of 180 (signoff/pending). Every row of signoff/dart.toml was met, and it ended SIGNOFF FAIL on one item alone: the planted fault seen_samples_buffered_gate, whose patch no longer applied to the edge path. Its patch was made again for the edge path as it stands on commit 6eb5b2a. signoff/dart_core.toml ended SIGNOFF OPEN, whose two open rows are those of the blocks not drawn yet (dart_bias and dart_edge, listed in signoff/pending with signoff/dart_analog.toml). The other planted faults were caught: the OVF driver copied from the UNF line, a sink unit left as a dummy in the layout script, the sink's output drains wired to the diode row (LVS) and the overflow stopping one edge late in the logic. The crossing runs are outside CI, and [the crossing report](docs/crossings.md) gives them (E0's boundary -7.5 to +12.5 ps at four of the five crossing corners, and beyond -40 ps at ss_hot_1v62).

Every whole-circuit and block run simulates the kit's sky130_fd_sc_hd cells from their own layouts in the kit's GDS, extracted with junction areas and wiring capacitance by the sign-off command; the kit's SPICE netlists have neither. The per-bench split of the CPU time of that run was not recorded.

![Codes of seven intervals at the three corners](docs/plots/transfer.png)

The plot (docs/plots/transfer.png, written by `make datasheet` from that run) shows the codes against round(32 dt/T). The codes' offset, the mean of code less 32 dt/T over the seven intervals, is +0.29 LSB at tt (-0.29 at ss_cold, +0.43 at ff_hot), and the stretch factor is 1% under 32. A two-point fit removes both.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 10 uA reference current, flowing into the pin |
| CLK | input | 160 MHz clock |
| CAPTURE | input | capture edge, rising |
| RST_N | input | asynchronous reset, active low |
| CODE5 to CODE0 | output | fine code, valid while DONE is high |
| OVF | output | no comparator flip by E56: CODE is 56 |
| UNF | output | a flip before E8: the reference is missing |
| DONE | output | idle and ready for a capture, once the bias has settled after power-up (see RST_N in the datasheet); falls at a capture edge |
| MISS | output | the last capture was not converted (it came while busy, or beside another); set or cleared two to three clock cycles after the capture |
| STOP | output | high from E0 to E1: the timer's first rising edge that sees it high is E1, and CODE belongs to E0 |

## Conversion

In idle RST holds RAMP at VSTART and DONE is high. A rising CAPTURE sets the gate latch, which opens RST and starts the discharge at once. E0 is the first rising clock edge after the first falling edge that finds the latch set, so the interval lies between 0.5 and 1.5 periods. At E0 the latch is cleared, the discharge stops and STOP rises for one cycle, and the recharge starts half a period later, which puts the code's systematic offset at +0.5 LSB. The comparator decides at every rising edge, and one flop takes its answer on the falling edge after. The conversion stops at the rising edge after the first edge that found RAMP above VSTART, with CODE the number of edges that found it below, and RST is then on for 4 cycles before DONE rises. With no flip by E56 it stops at E57 with OVF and CODE 56. A capture that the latch does not take is flagged by MISS, and so is one that sets the latch before the latch's held enable has reached it (a capture within a few hundred picoseconds of DONE's rise): the logic drops that conversion at E0, with no STOP and no new code. RST_N low puts the switches in their idle state at once and blocks the latch; its release reaches the logic through a two-flop synchroniser, and the logic holds DONE low for 24 cycles after it while VSTART recovers.

The receivers, the gate latch and the switch drivers run from VDDT, VDD through 810 Ohm into 50 pF, so a supply step inside the interval hardly moves its edges.

The flop that samples the latch is a kit flop (dfrtp_1) beside the latch in the edge path. Its clock passes a replica of the latch's set path and then an inverter and a buffer, which stand for the flop's setup time, and it takes D straight from the latch node, so the boundary between one E0 and the next lies within 7.5 ps of the falling clock edge at the three corners and within 12.5 ps at four of the five crossing corners (boundary bench); at ss_hot_1v62 it lies beyond -40 ps, which stays open in signoff/pending. It is set by the edge path's transistors alone, not by the routed logic's clock tree: the receivers, the latch and the logic clock reach the logic through buffers of their own, so the logic's load moves none of them. A latch holds the flop's sample from each rising clock edge, and that held sample is both the enable of the gate latch's clear and SEEN, which the logic reads at the same edge, so the discharge and STOP never end at different edges. The flop itself blocks the latch's set gate once it has seen the latch set, and holds the reset switch open from the falling edge before E0 to the one after it, by which time the logic's hold has taken over. A capture near the boundary may be taken at either side of it, and STOP tells the timer which edge was E0.

## Documents

| document | contents |
|---|---|
| [docs/datasheet.md](docs/datasheet.md) | the datasheet: pins, operating conditions, conversion timing, figures at every corner, plots |
| [docs/design_review.rst](docs/design_review.rst) | the design reviews: each failing case, its severity, its fix and the run that covers it |
| [docs/review.md](docs/review.md) | the review table: the status of each finding and the run that shows it |
| [docs/failures.md](docs/failures.md) | the design failures, each with its cause and fix |
| [docs/crossings.md](docs/crossings.md) | the block benches at the crossing corners |

## Commands

| command | what it does |
|---|---|
| `make demo` | converts seven intervals from 0.5 to 1.5 periods with the whole interpolator at tt (about 6 minutes on one core, with the simulated time printed every 20 s), prints interval, code and flags, and writes build/transfer.png |
| `make datasheet` | remakes the datasheet's plots in docs/plots/ from the last `signoff run signoff/dart.toml` (build/signoff/dart/); it fails if any input is missing |
| `make check` | the tests: builds the logic from source, runs pytest (measurements, the netlist's switch drivers, the logic), draws the core (`make layout`), then `signoff run` on every configuration in signoff/ (the core's beside the whole circuit's, its log printed after), and prints signoff/pending; it fails on SIGNOFF FAIL or ERROR. pytest runs on every core (`PYTEST_WORKERS=1` for one) |
| `make logic-test` | runs the control logic's self-checking bench around the model in Icarus, as the sign-off bench logic does, and prints its failures and unknown outputs (a few seconds) |
| `make layout` | draws dart_sink, dart_source, dart_reset, dart_cap and dart_latch with Magic from layout/dart_core.tcl into build/layout/ |
| `make layout-plots` | remakes the pictures of the drawn blocks in docs/layout/ |
| `make flow` | runs the control logic through the kit's stock OpenROAD flow (flow/run.sh, sky130hd, slow and fast corners, about 2 minutes on 2 threads) into build/flow/, and prints the flow bench's figures: route violations, and the worst setup and hold slack at each corner |
| `make crossings` | runs each block's shortest block bench and the boundary bench at the crossing corners and holds them to their limits (outside CI; results in docs/crossings.md) |

`.ci/run` installs what the checks use and runs `make check`.

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog (libvvp), the sky130A kit under PDK_ROOT, Magic (with the kit's device generators) and KLayout for the drawn core, OpenROAD and Yosys for the logic's flow (the stock OpenROAD-flow-scripts under FLOW_HOME), Python 3 with numpy, scipy, matplotlib, pytest and pytest-xdist, and `signoff`, the sign-off command of this machine, which runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

While designing, run one bench at one corner with `signoff sim signoff/dart.toml BENCH --corner tt --samples 0`. The block benches in benches/blocks/ run the same way through benches/blocks/blocks.toml.

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: the blocks dart_edge, dart_sink, dart_source, dart_bias, dart_reset, dart_cap and dart_latch, the analog macro dart_analog that joins them, and the top level dart_top |
| rtl/ | dart_ctrl.sv, the conversion control |
| model/ | dart_model.sv, the real-number model of the interpolator around the control logic; dart_gate.sv, the function of the gate latch, its sampling flop and SEEN; nominal.params, the plan's nominal parameters |
| layout/ | dart_core.tcl, the Magic script that draws the five core blocks |
| benches/ | the ngspice decks of the sign-off rows, blocks/ for the block benches and the crossing runs, model/ for the model bench's decks and its conversion bench, and logic/ for the control logic's self-checking bench around the model |
| meas/ | the Python measurements behind the benches' figures, the ripple bench's two runs, the model bench, the datasheet's plots and the demo's progress lines |
| tests/ | pytest tests of the measurements, the model, the top-level netlist and the logic bench, the planted faults (faults/), and test inputs that tests/synthetic.py writes (cases/) |
| flow/ | run.sh, config.mk (the stock flow's settings), constraint.sdc and timing.tcl (the routed logic timed one corner at a time) |
| signoff/ | dart.limits.toml and dart_core.limits.toml (the locked limits), dart.toml, dart_core.toml, pending |
| docs/ | datasheet and its plots, design review, review status, design failures, crossing runs, pictures of the drawn blocks |
