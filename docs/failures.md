# Design failures

Each failure met while designing Dart-Stretch, with its cause and the fix that stands.

## Ramp core

1. **Source's diode leg off.** The PMOS cascode gate was guessed at 0.9 V, but the pfet_01v8 threshold is about 1.0 V at long L, so the diode leg's cascode was off and IPD and PG collapsed to 0 V. Fix: PC from a narrow PMOS diode referred to VDD (V_SG about 1.3 V).
2. **VSTART too soft.** A follower of W=20 L=1 at 15.6 uA, in strong inversion, gave 6.2 kOhm. Fix: weak inversion, W=400 L=0.5 at 22 uA, for 2.1 to 2.6 kOhm.
3. **Follower gate below VSS at ss_cold.** A pfet_01v8 follower needs V_SG of about 1.1 V at a 1.17 V output. Fix: low-threshold replica and follower (gate at 0.55 V at ss_cold).
4. **Reset switch open at ss_cold.** With its n-well on VDD the reset PMOS gave 19 kOhm at 1.1 V. Fix: n-well on VSTART and W=10, for 1.2 kOhm.
5. **First conversion after idle off by 0.47 LSB.** With static cascode gates, the node between an open switch and its RAMP cascode crept in subthreshold for as long as the switch was open, so the charge it later took from RAMP depended on the idle time (stretch 33.07 against a slope ratio of 32.2). Fix: the RAMP cascode's gate is switched off with DIS (CHG).
6. **Switched gates kicked their nodes.** Cascode gate and switch changing together pushed the node under the cascode 0.3 V below VSS, and the gate charge made NC sag 30 mV over five conversions (stretch 31.19). Fix: 50 kOhm (sink) and 100 kOhm (source) in each switch gate, so the cascode is off before its switch opens, and NC and PC filters of 100 kOhm with 15 pF. The sink has since lost its switches (item 11); the source keeps this fix.
7. **Cascode gain against gate charge.** A small RAMP cascode (W=10 L=0.15) left 7 fF more on RAMP while discharging (stretch 31.13); a long one (W=40 L=0.5) drew so much charge from NC that the first conversion after idle moved 3.7 ns. Fix: W=28 L=0.35, about 4 fF, stretch 31.71.
8. **VSTART spread 20 mV sigma.** The bias PMOS mirror at L=4 dominated. Fix: L=8 at twice the width.
9. **Reset release stepped RAMP by +2.6 to +4.7 mV.** A wider NMOS made it worse. Fix: a half-size PMOS dummy driven by RST takes the charge back (-1.2 to -2.4 mV, a fixed offset).
10. **VSTART overshot 4 mV for 200 ns after a reset from the bottom of a discharge.** The follower ties its gate G to VSTART through about 0.4 pF (gate to channel and to its n-well on VSTART), against 0.1 pF from G to anything quiet, so G followed the 25 mV dip and the follower stayed on. VSTART came back only as fast as the 0.4 uA replica recharged G, then overshot. Fix: 11.6 pF of MOS capacitance from G to VSS; G now moves less than 1 mV and the follower's current source recharges VSTART with no overshoot (reset bench, idle 54 cycles at every corner).
11. **Start and stop of the discharge on unequal edges.** The RAMP cascode's gate rose through its pass gate's 0.4 ns RC about 0.7 ns after the capture receiver, and the discharge stopped about 0.3 ns after E0, so the codes sat 1.1 LSB under round(32 dt/T) at tt. Fix: the sink is steered by its two cascodes' gates, driven in opposite directions from the gate latch by inverters whose high level is NCD; the current moves where the two gates cross, at the same point of the edges at both ends of the interval (codes within 1 LSB of 32 dt/T at every corner).
12. **The sink's cascode gates sagged NC.** Each gate takes about 45 fC at each rise. Drawn from the filtered NC (100 kOhm), the charge sagged NC and the output units' drain by 20 mV over five back-to-back conversions, the drain coupled into NB, and a conversion repeated back to back crossed 45 ps (tt) to 51 ps (ss_cold) earlier, input-referred, than the first one from idle. Fix: the drivers take their high level from NCD, the unfiltered diode node of NC's generator, now at 10 uA with 2 pF, which recovers in about 40 ns; the history figure fell to 3.1 to 7.3 ps over the three corners.
13. **Reset switch at 18 kOhm at a crossing corner.** With slow transistors at -40 C and low-resistance poly, VSTART falls to 0.91 V, where neither the standard PMOS nor the NMOS of the reset switch conducted well (crossing run of the reset bench). Fix: low-threshold PMOS, NMOS and dummy, 1.5 kOhm there and 0.47 to 0.75 kOhm at the three corners.

## Comparator

1. **ngspice stalls on a clock edge.** A clock pulse width of exactly half a period less the edges stopped ngspice 45 with "time step too small" at the second falling edge in the block bench. Fix: the block benches use 3.02 ns.
2. **Comparator kept its last answer at 10 uV.** The SR latch's nand2 input capacitance depends on the state it holds, so the StrongARM's outputs were loaded in favour of the last answer. Fix: two minimum inverters a side inside the cell.
3. **Offset 3 mV sigma.** The kit's nfet mismatch at L=0.15 is about twice that at longer L. Fix: L=0.3 for the StrongARM pair and NMOS latch, and 50 kOhm preamplifier loads (gain 7 to 9), for 1.6 mV sigma.
4. **Noise 0.44 mV rms.** The preamplifier's cascodes added noise above 100 MHz. Fix: 12 fF on each preamplifier output, for 0.27 mV rms (a .noise estimate).
5. **StrongARM 17.5 uA at ff_hot.** Fix: smaller pair, latch and buffers, for 13.2 uA.
6. **Kickback read twice too high.** Three devices in the block bench shared one NT diode. Fix: one NT diode a device in the bench, as in the top level.
7. **Recovery from a 0.5 V step in 100 ps.** Not fixed: the edge just after such a step decides wrongly at +10 mV. Only the reset switch moves RAMP that fast, and the logic ignores the comparator then.

## Control logic and top level

1. **ngspice hangs on an upper-case path.** ngspice lowers the case of sim_args, so Icarus could not open the file and ngspice hung. Fix: the sign-off command links the compiled logic into each run folder under a lower-case name.
2. **Two logic instances in one run crash.** Icarus holds one simulation a process. Fix: one dart_top a deck.
3. **d_cosim's own delay of 1 ns.** Fix: delay=10p on the model, like the bridges.
4. **RST_N low from time 0 gives no edge.** Fix: the clocked flops reset on the first clock edge while RST_N is low, and DIS, CHG, RST and DONE are gated by RST_N directly.
5. **VSTART ran 150 mV up over the first microsecond, and the first capture read code 29 at 0.6 T.** d_cosim starts every output low and reports only changes, so at the operating point both steering switches of the sink were open and its mirror drain sat at 0 V; when DISB closed, the drain's step kicked NB through the mirror's gate-drain capacitance, and NB's 1.9 us filter carried the error into every bias current. Fix: the logic gives one signal a switch and inverting bridges make the complements, and the reset switch is driven by its off state, so the operating point is the idle state. The inverting bridges have since gone: every complement now comes from a kit cell, and the operating point is still the idle state (item 11).
6. **The last interval of the code bench read code 16 at ss_cold.** The capture 60 ps after a falling clock edge came before it at the logic: the buf_2 receivers' fall delay exceeded their rise delay by 62 ps at ss_cold. Fix: clock buffers as receivers, within 21 ps; the post scripts now also fail a conversion whose STOP does not follow the bench's own E0.
7. **Time reversal in the Icarus shim at ss_cold.** When Icarus produced an output more than d_cosim's delay (then 10 ps) before the end of an analog step, d_cosim cut the step back past a time Icarus had already run to. Fix: the logic's delay is longer than the benches' longest step (now 250 ps against 200 ps).
8. **A bench ran ten times slower than it should.** The picosecond breakpoint comb was written with an extra argument, which ngspice read as an unlimited number of pulses, so the comb never ended. Fix: the comb's pulse source takes the number of pulses as its eighth argument.
9. **A capture converted while DONE was low.** accept rose at the end of the reset cycles even while a capture from the last cycle before it waited for its classification, so a capture just after was converted with DONE low. The waiting capture then took the converted one's classification (MISS low) and the converted one was flagged. Fix: accept also stays low until every capture that the clock domain has counted is classified. It compares the sampled count, so it never moves at a capture edge, where the gate latch's enable must hold.
10. **Four capture edges in one clock period read as none.** The capture count is a 2-bit Gray code, so four edges between two rising clock edges leave the count where it was: DONE rises during the conversion that the first edge started, and MISS is not raised (five edges read as one). Fix: the count stops three ahead of the classified ones, so a burst never wraps it; every capture past the first of a burst is a miss anyway (burst case of the testbench).
11. **The gate latch did not set.** Three minimum inverters made the capture's edge pulse about 60 ps long, shorter than the latch's own loop, so the latch's output rose half way and fell back. Fix: a clock delay buffer sets a pulse of 0.5 to 1 ns, and each gate's enable is held by a latch from the receiver's edge, so an enable that rises after a capture edge cannot take that capture late.
12. **E0 one period late for a capture 60 ps before a falling edge.** The logic sampled the gate latch at the clock receiver's falling edge, but the latch sets about 0.2 ns (tt) to 0.33 ns (ss_cold) after its capture receiver, so such a capture was seen one falling edge later and converted as 1.5 T + 60 ps (design review finding R15). Fix: the logic's clock passes a replica of the latch's set path (the same two cells with the same loads); the boundary now sits within 5 ps of the falling edge at the three corners.
13. **A capture just after accept rose started its discharge late.** The hold latch passes accept to the set gate 230 ps (tt) to 400 ps (ss_cold) late, so a capture edge that came after accept's rise but before accept_held's found the gate closed, and the latch set when accept_held arrived inside the edge pulse: the discharge started up to 0.39 ns late and the code read up to 1.65 LSB low at ss_cold, with no flag (design review, captures from about 50 ps before to 110 ps after DONE's rise). Fix: the logic reads accept_held through the receiver bridge and records, at each capture edge that finds the latch clear, whether accept_held was already high; E0 drops a capture that found it low, with no STOP, CODE or flag, the reset cycles and MISS (late case of the testbench, whose gate latch model sets late as the cells do). The interval's path is unchanged.
14. **The recovery count could split at RST_N's release.** RST_N released every flop directly, so a release near a rising clock edge could leave some bits of the 24-cycle count in reset and let others count (24 becoming 16), and DONE could rise before VSTART had recovered. Fix: RST_N still resets the logic at once, and every switch control follows RST_N directly, but its release reaches the flops through a two-flop synchroniser on the logic's clock; the count starts at 22, so DONE still rises 24 rising edges after the release.
15. **A ripple edge inside the interval moved it by 93 ps at ss_cold.** The receivers, gate latch and drivers that bound the interval ran from VDD and moved their edges by about 1 ps/mV there; the ripple bench's edges had all fallen on clock edges, so it never showed a supply step between the capture and E0 (a design review found it with the ripple half a period later: 87.5 ps on the schematic, 92.9 ps on the extracted core, against 98 ps). Fix: those cells run from VDDT, VDD through 2.4 kOhm into 50 pF, and the ripple bench's edges fall half a period off the clock, so two of its phases have an edge inside the interval: 10.6 ps at ss_cold on the extracted core.
16. **The logic clock's replica ran 55 ps ahead of the set path once the set gate had four inputs.** RST_N now also blocks the latch's set gate (a capture just after RST_N fell could set it for a pulse), which made the set path a nand4; the replica's first cell followed, but its falling edge passes the cell's rise, not its fall. Fix: extra inputs on the replica's first output bring the two within 15 ps at the three corners.

## Benches

1. **The ripple figure was mostly history.** Each rippled conversion was held against the first conversion of the same run, the only one that starts from the operating point. In a ripple-free run of the same sequence at tt, the second conversion's crossing came 0.6 ns (19 ps at the input) later than the first's. Fix: the ripple bench runs its sequence twice, with and without the ripple, and takes the shift conversion by conversion; the history is a row of its own (history bench).
2. **A second analysis in one ngspice run converts nothing.** An `alter` of the ripple sources followed by a second `tran`, and a `reset` followed by `tran`, both found the logic dead: Icarus printed "This VVP simulation has already run and can not be reused", d_cosim saw no inputs or outputs, and DONE stayed low. Fix: the ripple bench writes its two decks and runs them as two ngspice processes at once (meas/ripple.py).
3. **The ripple command bench found the bias twice.** Its deck reads the bench fixture, which includes the bias cell's own file, and its check counted the kit devices inside as cells missing from the sign-off netlist. Fix: the command bench takes every cell that the sign-off netlist holds from it and drops the deck's own copy, as the sign-off command does for deck benches.

## Model

1. **Model 1.2 to 1.7% off the transistors with its capacitances taken over one window.** RAMP's capacitance moves with its level, about 930 fF at 0.77 V to 970 fF near VSTART at tt (the comparator's input), and each phase's capacitance had been read over a window of its own: the discharge's near the top of the swing, the recharge's over the whole of it. A first version, whose block ramp had no comparator, agreed to 0.6% at tt only by chance: the comparator adds about 100 fF to RAMP. Fix: the block ramp carries the clocked comparator; the recharge's capacitance is a line in RAMP's level fitted over whole-period windows, where the comparator's kicks at the clock edges cancel, and the discharge's is that line less the difference between the two phases over the levels that the discharge's window swept. The discharge's window ends just before E0: one that started 1.5 ns after the capture took in the reset switch's and cascode gate's kick, which decays there, and read the discharge's capacitance 1% low.
2. **The comparator's delay read 38 ns at ff_hot.** The design bench of the comparator steps its input by 10 uV and 10 mV on either side of VSTART, which assumed a threshold near zero; the drawn comparator's threshold against a rising ramp is 8.2 mV at tt and 12.5 mV at ff_hot, so its "10 mV" decisions went the wrong way and the delay measured the next toggle. Fix: the model bench measures the delay with its own deck, 50 mV above and below VSTART. The design bench's 10 uV and 10 mV figures are not valid on the drawn comparator.

## Layout

1. **Port labels lost on device metal.** Magic moves a label whose layer is not painted in the block's own cell to space, so a label on the MIM's top plate, which belongs to the generator's cell, vanished from the GDS. Fix: the label procedure paints a small patch of the label's layer under it.
2. **Magic commands called by a qualified name fail.** `::label` returned an error with an empty message: Magic dispatches its commands by the name typed. Fix: the script's own procedures have names of their own (`port_label`) and call Magic's commands unqualified.
3. **Unused gate contact under m1's minimum area.** The generator puts m1 over each poly contact, and an unconnected one of a 0.15 or 0.3 um gate is 0.067 um2 (met1.6). Fix: gate contacts on li only (`viagate 0`); the script adds mcon and m1 where a gate is wired.
4. **One gate contact moves the device.** With only a top or bottom poly contact the generator centres the device's bounding box, not its channel, on the cell's origin: the channel sits 0.155 um (nfet) or 0.1775 um (pfet) off, and the vias missed the contacts. Fix: every transistor gets both contacts, so the channel stays on the origin.
5. **High-po loads read back as plain poly.** After Magic's full DRC had run in the same session, `gds write` left out the RPM layer (86/20), and the loads extracted as `res_generic_po` (LVS: "res_generic_po: 2 in the layout, 0 in the schematic"). Fix: the script writes every block's GDS first and runs Magic's DRC report afterwards.
6. **Estimated wire loads fail LVS.** The sign-off LVS refuses a schematic with ideal capacitors ("the schematic holds ideal elements"). Fix: the drawn reset switch and comparator lose their estimated wire loads; the extraction gives the real ones.
7. **No 0.5 um high-po resistor.** The kit's generator draws high-po only 0.35, 0.69, 1.41, 2.85 or 5.73 um wide. Fix: the loads are 0.69 um wide (`res_high_po_0p69`, the model that Magic extracts) and 105.25 um long, which keeps 50.09 kOhm at tt (ngspice .op with the kit's combined models, which the benches use: 50.09 kOhm for w 0.5 l 74, 50.10 kOhm for w 0.69 l 105.25, within 0.03% at both resistor corners and at -40 and 85 C). The kit's older discrete models in libs.tech/ngspice give the 0.69 um resistor its own sheet resistance, 6% above the scalable one, and would have asked for 98.77 um; a first version drawn that way lowered the preamplifier's gain by 6% in the block bench.
8. **Snake length off the 10 nm grid.** Magic extracts a four-bar snake as 4 bars + 0.57 um, but bars of 24.545 um came out as 99.22 um, not 98.75. Fix: bars on the 10 nm grid (26.17 um, extracted 105.25 um), and the schematic says 105.25.
9. **N-well short of the n-tap's end.** The well ended 0.095 um past the VDD tap rail (diff/tap.10 needs 0.18 um). Fix: a wider well.
10. **MIM top plate counted against its bottom plate.** Magic's extraction adds 35 fF from the MIM's m4 top-plate connection to the m3 bottom plate under it, through the MIM layer that shields them in silicon. Not fixed: it is the same in discharge and recharge, so it moves the swing (about 5% less) and not the stretch factor.
11. **Finger width read twice.** The kit's generator takes w as the width of one finger, while ngspice reads the schematic's w as the total of its nf fingers, so the sink's units (w=15 nf=2) and steering cascodes (w=28 nf=2) drawn as written would have come out twice as wide. It was found on the generator's output before the blocks were drawn. Fix: the script draws w/nf a finger (7.5 and 14 um), and LVS merges the fingers back into the schematic's device.
12. **Gate via too close to its contact.** A gate's via, 0.045 to 0.155 um beyond the poly contact and joined to it by a narrower li riser, left a notch under the wider li pad (li.3 and li.c2, 48 errors in the sink's cascodes and drivers). Fix: the gate procedure puts the via on the contact or at least 0.34 um beyond it, and stops with an error otherwise.
13. **Wells of the generator below the drawn well.** A pfet cell carries its own n-well 0.5 um past the gate's ends, so the sink's drivers had two device wells 0.67 um apart below the drawn well's edge (nwell.2a, hvi.5). Fix: the drawn well reaches past every generator well inside it.
14. **Middle of a tall PMOS unit too far from a tap.** The source's units are 30 um tall, so their middle lies more than 15 um from tap strips above and below the row (LU.3, 26 errors). Fix: an n-well tap column between every two units and beside the diode leg's switch, so each unit sees the same taps.
15. **The 0.35 um high-po snake is not the 0.69 um one.** Its end contacts lie inside the outer bars, so Magic extracts six bars of 17.25 um as 99.99 um (n bars less 4.16 um plus 0.13 um a bend), not as bars plus a bend allowance; a straight bar extracts at its drawn length. Fix: the resistor procedure keeps the pitch, end and ring offsets of each width, measured on the generator's output, and refuses a width it has none for.
16. **Labels on a via.** A port label placed on a via's centre moved to the via layer ("Moving label ... to via1"). Fix: every label sits on plain metal, on a short stub where needed.

## Logic flow

1. **Delay cells on every port.** Left to itself, the flow's buffer_ports put a clkdlybuf4s15_1 on each input and output, 0.43 ns at the slow corner, which also lay between the gate input and the flop seen. Fix: the flow is given buf_2 for its port buffers (flow/config.mk).
2. **Synthesis without a clock period.** The flow reads ABC's period from the SDC's first `-period` with a pattern, and found a Tcl variable there, so ABC mapped with no delay target. Fix: the SDC gives the period as a number, and the flow passes ABC 2.5 ns, since it maps against the typical Liberty.
3. **Setup missed at the slow corner.** With the ss_n40C_1v60 Liberty and the 5% derate, the routed logic missed setup by 0.17 ns (0.05 ns without the derate). The worst paths started at the falling-edge flops: seen to e0_enable and accept, which must reach the gate latch's hold latches before the clock receiver's rising edge, and sample to the counter and code registers, which have half a period. The clock tree added 0.79 ns before seen at that corner. Three attempts, each a whole run of the flow bench:
   1. In the logic, sample now drives only the stop itself (converting, CODE and the flags), the count runs on through the stopping edge, the reset cycles are loaded at E0, and seen reaches accept and e0_enable through one gate each. The sample paths then met with 0.34 ns to spare, but in that run's placement seen to e0_enable missed by 0.32 ns: the flop's clock-to-Q (1.0 ns), a buffer the resizer put on seen, the AND with RST_N and the output port's buffer.
   2. No port buffers on the outputs, and a clock tree of clkbuf_8 in place of clkbuf_16: -0.007 ns, still on e0_enable. A tighter period for ABC changed nothing, a larger repair margin (0.2 and 0.3 ns) gave -0.06 ns, and the clock tree synthesiser's clustering settings left the tree at two levels.
   3. The core filled to 40% (placement density 0.6) in place of 25% (0.45): the clock reaches seen 0.70 ns after its port, and setup is met with +0.12 ns at the slow corner and +0.22 ns at the fast one (flow bench in the CI run on commit dce17a1).

   Fix: the three changes together (rtl/dart_ctrl.sv, flow/config.mk). The margin at the slow corner is small and rests on the placement, so every change to the logic must be followed by the flow bench.
4. **E0's boundary moved by the logic's clock tree.** (Superseded: the flop that decides E0 now sits in the edge path at transistor level, see "Edge path".) The replica of the gate latch's set path puts the boundary at the falling edge for a logic whose flops sit at its clock port. In the routed logic seen's clock pin comes 0.70 ns (slow) and 0.25 ns (fast) after that port, against 0.23 and 0.09 ns from the gate input to its D pin, so the boundary moves by d = -0.58 ns and -0.18 ns (flow bench in the CI run on commit dce17a1, setup check with the derates). A capture up to 0.58 ns after a falling edge is still taken at it, so intervals run from 0.5 T + d to 1.5 T + d, and the codes from about 13 to 45 at the slow corner. Fix: the shift is budgeted, not removed. The time rebuilt from STOP and CODE does not depend on where the boundary lies. The longest interval, 1.5 T + d, is shorter than the code bench's longest, 1.5 T - 60 ps, so the swing and overflow budgets hold. The logic runs with no delay in ngspice and never takes a capture after a falling edge at that edge, so the shortest interval, 0.5 T + d, is converted by a bench of its own (short) whose clock stays high 0.64 ns longer: a capture 60 ps before that falling edge gives 0.5 T - 0.58 ns. It converts with no flag at every corner, code 13 at ss_cold and 14 at tt and ff_hot against 13.03 (shortest_interval row, CI run on commit dce17a1), 7 codes above UNF's limit.

## Edge path

The falling-edge flop SEEN, which decides E0, moved out of the routed logic into the edge path (dart_edge) as a kit flop beside the gate latch. Each figure below is from the boundary bench (benches/boundary.sp, captures swept across a falling edge in 5 ps steps) or the short bench, run with `signoff sim` on scratch copies of the edge path; "the eight corners" are tt, ss_cold and ff_hot and the five crossing corners (ss at 85 C and 1.62 V, ff at 85 C and 1.62 V, ff at -40 C and 1.98 V, ss_cold with low-resistance passives, ff_hot with high-resistance ones).

1. **The boundary bench's own error.** With ngspice's default tolerances (trtol=7, reltol=1e-3) the boundary came out 10 ps early at tt, and at ff at -40 C a capture 15 ps after the edge was missed while those at 20 and 25 ps were taken. Fix: the bench runs with trtol=1 and reltol=1e-4, where 20 ps steps move nothing; it takes twice as long.
2. **A buffer in the data path overshot.** With D straight from the latch a dfrtn_1 took captures up to 37.5 ps (tt), 62.5 ps (ss_cold) and 27.5 ps (ff_hot) after the falling edge; a buf_1 (two inverters) into D moved the boundary to -27.5 and -37.5 ps (default tolerances).
3. **Inverter pairs tracked the gate delays, which the window does not.** Seven pairs (inv_2 then inv_1, inv_1 then inv_1, inv_1 then inv_2, inv_4 then inv_1, clkinv_4 then clkinv_1, clkinv_1 then inv_1, inv_2 then clkinv_1) gave -2.5 to -17.5 ps at tt and ss_cold at best, but each was at -27.5 ps or beyond at ss 85 C 1.62 V, where the gates are as slow as at ss_cold while the window with D straight was half of ss_cold's.
4. **A faster copy of the replica's last stage for the flop's clock** (a nand3_2 with no, one or two dummy loads) put the boundary at -32.5 to -72.5 ps at tt and beyond -75 ps at ss 85 C.
5. **A second replica for a rising-edge flop**, from an inverting receiver through the set path's own cells, missed every capture of the sweep: the inverting receiver runs a stage ahead of the clock buffer that the capture passes.
6. **Inverted data into a flop with an inverted output** (dfbbn_1 after a clkinv_1) missed every capture too: a falling D needs a setup of over 100 ps.
7. **The bench and the whole circuit disagreed: the logic's inputs loaded the set path.** dfbbn_1 spread half as far as dfrtn_1 (22.5 to 42.5 ps with D straight), and a 16 um poly resistor into its D put the bench's boundary within -12.5 to +17.5 ps at the eight corners. But the whole circuit's short bench took a capture 20 ps after the falling edge at that edge at ss_cold. The bench loads each output of the macro with one hd input, as the logic's input buffers would, while the whole circuit's bridges load nothing; CAPTURE_RX, GATE and CLK_LOGIC were the receiver's, the latch's and the replica's own nodes, so the logic's load moved the set path (the capture receiver by 31 ps at ss_cold) and the replica. Fix: the block drives CAPTURE_RX, RST_N_RX, GATE and CLK_LOGIC through buffers of its own, and the flop takes D straight from the latch node (the buffers' input loads took the place of the resistor's delay). The boundary lies at -12.5 to +17.5 ps over the eight corners (+7.5 at tt, +17.5 at ss_cold, +7.5 at ff_hot, -12.5 at ss 85 C), and the short bench's captures 20 ps either side of the edge convert as 0.5 T and 1.5 T at the three corners. The bench's captures, three periods apart, pull VDDT 45 mV further down than conversions do at ss_cold; with VDDT's resistor cut to a third the boundary moved 5 ps (ss_cold) and 0 ps (tt).

8. **SEEN settles late near the boundary.** A capture within a few picoseconds of the boundary leaves the flop near its balance point, and it settles late: in the boundary bench SEEN rose up to 3.0 ns after the falling edge at ss_cold (1.4 to 1.6 ns otherwise, and up to 4.2 ns in runs of the variants above), against about 3.0 ns before the clear enable's hold latch closes at the next rising edge; dfrtn_1 did the same (2.9 ns). Mended in item 9.

9. **E0 decided twice once the kit cells carried their parasitics.** The benches took the sky130_fd_sc_hd cells from the kit's SPICE, which has no junction areas and no wiring. Simulated from their own layouts in the kit's GDS (extracted by the sign-off command), the edge path's cells drew about 70 uA from VDDT, which sagged from 1.60 to 1.47 V at ss_cold through its 2.4 kOhm, and the negative-edge flop SEEN rose 2.0 to 3.6 ns after the falling edge for every capture from -40 to +184 ps (a probe deck of the boundary bench, `signoff sim` at ss_cold). The clear's hold latch (dlxtn_1, 0.8 ns from D to Q at ss_cold) then closed before SEEN reached it for captures from +64 ps on, while the logic, which sampled SEEN itself at its own clock, took them at the earlier edge: the boundary bench stopped at ss_cold with SEEN high and the latch cleared a period later. A whole-circuit sweep reported with the fault converted such captures up to a period off, with no flag; it was not rerun here. The boundary moved to about +60 ps at tt. The codes bench (boundary_codes, below) could not run on that circuit at ss_cold: SEEN's decision did not change inside the sweep while the latch's did at +20 to +25 ps.
   1. A positive-edge dfrtp_1, which decides within 60 ps of D's balance point and settles 0.8 ns after its clock at ss_cold (characterised alone against dfbbn_1, dfrtn_1, dfbbp_1 and dfxtp_1), clocked by the replica through a clkinv_2: the boundary moved to -80 ps at tt, -48 ps at ff_hot and before -128 ps at ss_cold, since the flop's setup (80 to 200 ps) was not in the replica.
   2. A buf_1 after that inverter: +12.5, +22.5 and +12.5 ps at tt, ss_cold and ff_hot (boundary bench). A clkbuf_1 in its place, or a clkinv_1 ahead of it, fell in the same 10 ps step of the probe deck at each corner.

   3. The CI run on commit 0f5f756 (attempt 2) failed two rows: supply_current, 202.9 uA at tt against 200 uA, and boundary_sides at ff_hot, where the short bench's capture 20 ps after a falling edge, 2.5 periods after the previous DONE, was taken at that edge (the boundary bench gave +12.5 ps there, from an idle start). The replica's five dummy loads switched at every clock edge. With all five removed the boundary moved before -40 ps at every corner, and with two buffers in place of one to -17.5 ps at tt and -12.5 ps at ff_hot (boundary bench).

   Fix: the clear's held enable is SEEN, the one signal that both the latch's clear and the logic read, and the flop only blocks the set gate and holds the reset switch; dfrtp_1 on the replica through a clkinv_2 and a buf_1; the replica's dummy loads keep their inputs but their other inputs hold their outputs still; VDDT through 810 Ohm (cells/dart_edge.spice). The boundary bench then gave -2.5, -7.5 and -2.5 ps at tt, ss_cold and ff_hot, and the whole circuit converted captures from -8 to +4 ps at tt in 4 ps steps against the edges that STOP named, within 0.04 LSB and with no flag. The figures of the CI run are in the datasheet.

## CI's cost

1. **The first CI run of the edge path took 210 CPU-minutes and failed.** On commit 87b40d3 a clean clone's `bash .ci/run` took 31.5 minutes on 8 cores and 210 CPU-minutes, over the limit of 180, and ended SIGNOFF FAIL: the planted fault that wires SEEN to the buffered GATE moved the boundary beyond the boundary bench's ±30 ps sweep at ss_cold, where the bench then had no boundary to print and its figure was missing. Fixes: a boundary beyond the sweep is printed as a failing bound 2.5 ps past its end (the sweep now spans ±40 ps, 17 captures); ngspice's KLU solver in the whole-circuit benches and the boundary bench (the history bench ran in 292 s against 384 s, with the same figures within a run's scatter); the reset bench ends at 180 periods. The next clean clone's run, on commit 9598eee, took 22 minutes and 155.8 CPU-minutes and passed.
