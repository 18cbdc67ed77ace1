* The build writes the shared object's absolute path into this file, which is found relative to this one.
.include ../build/logic/tx_logic_cosim.param

.subckt logic_bridge clk_ser clk_word rst_n park_nrz park_pam
+ nrz0 nrz1 nrz2 nrz3 nrz4 nrz5 nrz6 nrz7
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7
+ vdd vss logic_delay=1n released=0

* INPUT BRIDGES
* Both clocks see the same bridge delay, so their 2 ns relation is kept.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ain [clk_ser clk_word rst_n park_nrz park_pam] [clk_ser_b clk_word_b rst_n_d park_nrz_d park_pam_d] logic_in

* RELEASE PULSES
* With released=1 the logic sees clock pulses of the bridge's own for the first 200 ps instead of the
* transmitter's clocks. They follow the edge order of the reset path: clk_word while rst_n is still low, then
* clk_ser, clk_ser, clk_word and clk_ser after rst_n rises at 30 ps, which releases the word domain. The bench must
* hold rst_n low until 30 ps, keep both clocks low at 200 ps and have its first clk_ser edge lead a clk_word edge
* by 2 ns, so that this edge takes the first word.
vrelease_ser release_ser vss pwl(0 0 40p 0 41p {released*vdd} 45p {released*vdd} 46p 0 50p 0 51p {released*vdd}
+ 55p {released*vdd} 56p 0 70p 0 71p {released*vdd} 75p {released*vdd} 76p 0)
vrelease_word release_word vss pwl(0 0 10p 0 11p {released*vdd} 15p {released*vdd} 16p 0 60p 0 61p {released*vdd}
+ 65p {released*vdd} 66p 0)
vrelease_end release_end vss pwl(0 {(1-released)*vdd} 200p {(1-released)*vdd} 201p {vdd})
arelease [release_ser release_word release_end] [release_ser_d release_word_d clocks_live] logic_in
.model clock_and d_and rise_delay=1p fall_delay=1p
.model clock_or d_or rise_delay=1p fall_delay=1p
aand_ser [clk_ser_b clocks_live] clk_ser_live clock_and
aand_word [clk_word_b clocks_live] clk_word_live clock_and
aor_ser [clk_ser_live release_ser_d] clk_ser_d clock_or
aor_word [clk_word_live release_word_d] clk_word_d clock_or

* LOGIC
* The d_cosim output delay stands for the routed logic's clock-to-output time. The Verilator shim puts the
* first node of each list on the vector's top bit, so both lists run from din[4] and dout[23] down.
.model logic_model d_cosim simulation={logic_so} delay={logic_delay}
alogic [park_pam_d park_nrz_d rst_n_d clk_word_d clk_ser_d]
+ [lsb7_d lsb6_d lsb5_d lsb4_d lsb3_d lsb2_d lsb1_d lsb0_d
+  msb7_d msb6_d msb5_d msb4_d msb3_d msb2_d msb1_d msb0_d
+  nrz7_d nrz6_d nrz5_d nrz4_d nrz3_d nrz2_d nrz1_d nrz0_d] logic_model

* OUTPUT BRIDGES
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p
aout [nrz0_d nrz1_d nrz2_d nrz3_d nrz4_d nrz5_d nrz6_d nrz7_d
+     msb0_d msb1_d msb2_d msb3_d msb4_d msb5_d msb6_d msb7_d
+     lsb0_d lsb1_d lsb2_d lsb3_d lsb4_d lsb5_d lsb6_d lsb7_d]
+ [nrz0_a nrz1_a nrz2_a nrz3_a nrz4_a nrz5_a nrz6_a nrz7_a
+  msb0_a msb1_a msb2_a msb3_a msb4_a msb5_a msb6_a msb7_a
+  lsb0_a lsb1_a lsb2_a lsb3_a lsb4_a lsb5_a lsb6_a lsb7_a] logic_out

* OUTPUT BUFFERS
xbuf_nrz0 nrz0_a vss vss vdd vdd nrz0 sky130_fd_sc_hd__buf_2
xbuf_nrz1 nrz1_a vss vss vdd vdd nrz1 sky130_fd_sc_hd__buf_2
xbuf_nrz2 nrz2_a vss vss vdd vdd nrz2 sky130_fd_sc_hd__buf_2
xbuf_nrz3 nrz3_a vss vss vdd vdd nrz3 sky130_fd_sc_hd__buf_2
xbuf_nrz4 nrz4_a vss vss vdd vdd nrz4 sky130_fd_sc_hd__buf_2
xbuf_nrz5 nrz5_a vss vss vdd vdd nrz5 sky130_fd_sc_hd__buf_2
xbuf_nrz6 nrz6_a vss vss vdd vdd nrz6 sky130_fd_sc_hd__buf_2
xbuf_nrz7 nrz7_a vss vss vdd vdd nrz7 sky130_fd_sc_hd__buf_2
xbuf_msb0 msb0_a vss vss vdd vdd msb0 sky130_fd_sc_hd__buf_2
xbuf_msb1 msb1_a vss vss vdd vdd msb1 sky130_fd_sc_hd__buf_2
xbuf_msb2 msb2_a vss vss vdd vdd msb2 sky130_fd_sc_hd__buf_2
xbuf_msb3 msb3_a vss vss vdd vdd msb3 sky130_fd_sc_hd__buf_2
xbuf_msb4 msb4_a vss vss vdd vdd msb4 sky130_fd_sc_hd__buf_2
xbuf_msb5 msb5_a vss vss vdd vdd msb5 sky130_fd_sc_hd__buf_2
xbuf_msb6 msb6_a vss vss vdd vdd msb6 sky130_fd_sc_hd__buf_2
xbuf_msb7 msb7_a vss vss vdd vdd msb7 sky130_fd_sc_hd__buf_2
xbuf_lsb0 lsb0_a vss vss vdd vdd lsb0 sky130_fd_sc_hd__buf_2
xbuf_lsb1 lsb1_a vss vss vdd vdd lsb1 sky130_fd_sc_hd__buf_2
xbuf_lsb2 lsb2_a vss vss vdd vdd lsb2 sky130_fd_sc_hd__buf_2
xbuf_lsb3 lsb3_a vss vss vdd vdd lsb3 sky130_fd_sc_hd__buf_2
xbuf_lsb4 lsb4_a vss vss vdd vdd lsb4 sky130_fd_sc_hd__buf_2
xbuf_lsb5 lsb5_a vss vss vdd vdd lsb5 sky130_fd_sc_hd__buf_2
xbuf_lsb6 lsb6_a vss vss vdd vdd lsb6 sky130_fd_sc_hd__buf_2
xbuf_lsb7 lsb7_a vss vss vdd vdd lsb7 sky130_fd_sc_hd__buf_2
.ends logic_bridge
