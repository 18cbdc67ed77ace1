# CLOCKS
# Both clocks come from the analog divider chain, and clk_ser rises 2 ns before clk_word.
create_clock -name clk_ser -period 4 -waveform {0 2} [get_ports clk_ser]
create_clock -name clk_word -period 8 -waveform {2 6} [get_ports clk_word]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The lane counts the clock-to-output from the clock's edge at the port, so the clocks get a slew and no driver.
set_input_transition 0.2 [get_ports {clk_ser clk_word}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# SYMBOL OUTPUTS
# clk_ser is the inverted 250 MHz clock, so the gearboxes launch on its rising edge and the 8:4 stage captures
# on the next one. Bench lane delays the outputs by 2.2 ns at the slow corner and 0.4 ns at the fast one, so the
# clock-to-output from the clock's edge at the port must stay inside that window.
set symbols [get_ports {nrz[*] pam_msb[*] pam_lsb[*]}]
set_output_delay -clock clk_ser -max 1.8 $symbols
set_output_delay -clock clk_ser -min -0.4 $symbols

# WORD CLOCK PORTS
# The user words, the register port and the calibration pins get 30% of the word clock for setup and 10% for
# hold. stack_en comes from the register block on clk_word, not from the gearboxes, so it is timed here too.
# zq_out and zq_ready are asynchronous and pass two-flop synchronisers, so their budget only keeps the first
# flop's input short.
set word_inputs [get_ports {nrz_word[*] pam_word[*] reg_addr[*] reg_wdata[*] reg_we zq_out zq_ready}]
set word_outputs [get_ports {reg_rdata[*] zq_sel[*] zq_code[*] zq_swap zq_strobe zq_en code_* load_code[*] mid_code[*] stack_en}]
set_input_delay -clock clk_word -max 2.4 $word_inputs
set_input_delay -clock clk_word -min 0.8 $word_inputs
set_output_delay -clock clk_word -max 2.4 $word_outputs
set_output_delay -clock clk_word -min 0 $word_outputs

# WORD CROSSINGS
# The gearboxes take a word only on the clk_ser edge that leads a clk_word edge by 2 ns, 6 ns after the edge that
# launched the word, so the word reaches them in two clk_ser cycles. Hold is checked against the take before.
set takes [get_cells {*gearbox.upper* *gearbox.symbols*}]
set_multicycle_path -setup -end 2 -from [get_clocks clk_word] -to $takes
set_multicycle_path -hold -end 1 -from [get_clocks clk_word] -to $takes

# The word domain is released on the clk_ser edge that leads a clk_word edge by 6 ns, and its release registers
# hold their value after it, so the release reaches the word registers in two clk_ser cycles. Synthesis merges
# rst_word_n into its twin rst_control_n, so its own name may match nothing.
set release [concat [get_cells rst_control_n*] [get_cells -quiet rst_word_n*]]
set_multicycle_path -setup -start 2 -from $release -to [get_clocks clk_word]
set_multicycle_path -hold -start 1 -from $release -to [get_clocks clk_word]

# word_seen and word_started change only at the first clk_word edge after reset, and a late arrival at the
# release registers only moves the release to the next word, as tx_logic shows beside them.
set phase [get_cells {word_seen* word_started*}]
set_multicycle_path -setup -end 2 -from $phase -to $release
set_multicycle_path -hold -end 1 -from $phase -to $release

# RESET
# rst_n clears the reset synchroniser asynchronously, so it keeps only a bound of one clk_ser period.
set_max_delay 4 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
