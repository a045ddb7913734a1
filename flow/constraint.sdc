# Control logic constraints
current_design dart_ctrl

# Clocks
# CLK is the logic's clock at its port, the clock receiver's output behind the replica of the gate
# latch's set path, which also clocks SEEN in the edge path. Captures are timed as if they came no
# faster than the clock.
create_clock -name CLK -period 6.25 [get_ports clk]
create_clock -name CAPTURE -period 6.25 [get_ports capture]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__nand3_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports {capture rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand3_2 -pin Y [get_ports gate]
set_driving_cell -lib_cell sky130_fd_sc_hd__dlxtn_1 -pin Q [get_ports accept_held]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfbbn_1 -from_pin CLK_N -pin Q [get_ports seen]
set_load 0.01 [all_outputs]

# Comparator answer
# The comparator decides at each rising edge of its own clock, which a clkbuf_4 takes from the CLK pin
# 0.14 ns late at ss_cold (the latch delay block bench; 0.2 ns here for the top level's 15 fF of wire).
# Its answer is at CMP at most 2.8 ns later, the comparator's budget at ss_cold (the bench gives 1.51 ns
# for 10 uV), so it arrives 3.0 ns after the rising edge, against the falling edge at 3.125 ns at which
# sample takes it. The logic's clock is taken as starting at the CLK pin, although its receiver and
# replica make it later.
set_input_delay -clock CLK -max 3.0 [get_ports cmp]
set_input_delay -clock CLK -min 0.0 [get_ports cmp]

# Gate latch
# The logic reads the latch only at capture edges, in accepted. Its set comes from the capture at any
# time, and SEEN in the edge path samples it, so it is not a timed path. Its clear at E0 is: it comes
# one nand3_2 after the logic's clock edge (0.19 ns in the ss_n40C_1v60 Liberty), bounded here by
# 0.4 ns. Against CAPTURE the latch rises a nand4_1 and a nand3_2 after the capture edge (0.13 ns in the
# ff_100C_1v95 Liberty), so accepted must take the old gate at that edge.
set_input_delay -clock CLK -max 0.4 [get_ports gate]
set_input_delay -clock CLK -min 0.0 [get_ports gate]
set_input_delay -clock CAPTURE -min 0.1 -add_delay [get_ports gate]

# Held accept
# The hold latch keeps accept_held still from the capture's rising edge while CAPTURE is high, timed
# here as if it could move at the edge itself. It follows accept at any other time, so it has no setup
# against CAPTURE: the logic takes a capture on its edge either way.
set_input_delay -clock CAPTURE -min 0.0 [get_ports accept_held]

# SEEN
# The kit flop beside the gate latch in the edge path (dfbbn_1) samples the latch at the falling edge of
# the logic's clock at this clk port. In the boundary bench at ss_cold SEEN rises 1.4 to 1.6 ns after the
# falling edge at CLK, which reaches this clk port through the receiver and replica 0.66 ns after it:
# 0.7 to 0.95 ns of clock-to-Q into the hold latch, the or2 beside it and the logic's input; bounded here
# by 1.2 ns. A capture within a few picoseconds of the boundary leaves the flop slow to settle, up to
# 2.7 ns after the falling edge at CLK in that bench, which no bound here covers: the design review
# records it. The driving cell adds what the logic's own load puts on it. The rising-edge flops take
# SEEN half a period later, accept passes it on to the set gate, and accepted reads it at a capture edge.
set_input_delay -clock CLK -clock_fall -max 1.2 [get_ports seen]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports seen]

# Gate latch's set enable and switch drivers
# accept passes a hold latch (dlxtn_1) to the set gate. It must be low there before E0 clears the latch,
# a nand3_2 (0.19 ns in the ss_n40C_1v60 Liberty) after the logic's clock, through the open hold latch
# (0.49 ns): 0.3 ns ahead, 0.4 ns here. chg is held to the same. hold rises at E0 and holds the reset
# switch open from the falling edge after it, where SEEN falls a clock-to-Q after the edge: it must be
# high at the or2 that joins the two by that falling edge at this clk port.
set_output_delay -clock CLK -min 0.0 [get_ports {accept hold chg}]
set_output_delay -clock CLK -max 0.4 [get_ports {accept chg}]
set_output_delay -clock CLK -clock_fall -max 0.0 -add_delay [get_ports hold]

# Timer outputs
# The timer samples them at the rising edge, and 1.0 ns is left for the top level's output buffers
# (buf_1), the route and the timer's setup.
set_output_delay -clock CLK -max 1.0 [get_ports {code[*] ovf unf miss stop}]
set_output_delay -clock CLK -min 0.0 [get_ports {code[*] ovf unf miss stop}]

# DONE falls at a capture edge through the capture count, asynchronous to CLK, so the timer must take
# it through a synchroniser. It has no setup window there and is bounded instead to half a period from
# whichever register moves it, SEEN in the edge path among them.
set_max_delay 3.125 -ignore_clock_latency -from [all_registers -clock_pins] -to [get_ports done]
set_max_delay 3.125 -from [get_ports seen] -to [get_ports done]

# Domain crossings
# CAPTURE is asynchronous to CLK. The count crosses in Gray code and accepted is read at E0, half a
# period or more after the capture, so each crossing is bounded by half a period from the launching
# register, SEEN's among them, with no hold check between the domains.
set_max_delay 3.125 -ignore_clock_latency -from [get_clocks CLK] -to [get_clocks CAPTURE]
set_max_delay 3.125 -ignore_clock_latency -from [get_clocks CAPTURE] -to [get_clocks CLK]
set_false_path -hold -from [get_clocks CLK] -to [get_clocks CAPTURE]
set_false_path -hold -from [get_clocks CAPTURE] -to [get_clocks CLK]

# Reset
# RST_N is asynchronous: it clears the synchroniser at once and is released through it, so its paths to
# the registers are not timed. It also forces the set enable and switch controls low directly, which
# must take under 2.0 ns; the edge path clears SEEN itself.
set_false_path -from [get_ports rst_n] -to [all_registers]
set_max_delay 2.0 -from [get_ports rst_n] -to [get_ports {accept hold chg}]
