current_design seq

create_clock -name clk -period 30500 [get_ports clk]

# reset release from aon
# rst_n is the q of aon's second sg13g2_dfrbpq_1, clocked by clk32k through an sg13g2_and2_1, so it rises just
# after the same clk edge. the delays are that path timed alone in OpenSTA: 0.72 ns with the slow library
# (1.08 V, 125 C) into 75 fF, as if every reset pin of seq hung on the net, and 0.18 ns with the fast library
# (1.32 V, -40 C) into 10 fF. assertion comes from en and is asynchronous, so only the release is checked.
set_input_delay -clock clk -max 0.72 [get_ports rst_n]
set_input_delay -clock clk -min 0.18 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q [get_ports rst_n]

# analog side
# every output drives one sg13g2_buf_1 on vdda (2.15 fF slow, 2.47 fF fast) and has no other requirement
set_load 0.0025 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
