current_design sequencer

# macro clock, 20 MHz
create_clock -name clk -period 50 [get_ports clk]

# Every input, clk included, reaches the macro through a kit buffer, as in the transistor benches.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# en, we, addr and din are launched by the patch's registers on the same clk edge. A fifth of
# the period covers their clock-to-output, logic and wire.
set_input_delay 10 -clock clk [get_ports {en we addr[*] din[*]}]

# The array turns act, we_q and a_q into a read whose dout the patch captures on the next
# rising edge. The array's access takes at most 5 ns, so 10 ns leaves the patch its setup and wire.
set_output_delay 10 -clock clk [all_outputs]

# loads in pF
# one predecoder, the timing control or one write driver, and a wire across the array
set_load 0.020 [get_ports {act we_q a_q[*] din_q[*]}]
# the clear of all 16 output latches and of the timing control, along the whole array
set_load 0.050 [get_ports rst]

# rst_n is asynchronous. It clears the synchroniser at once, and its release reaches the other
# registers only through the synchroniser's two stages, so no path from the port is timed.
set_false_path -from [get_ports rst_n]
