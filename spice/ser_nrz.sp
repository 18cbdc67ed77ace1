* NRZ SERIALISER
* Each latch-mux sends d0 then d1, so the tree interleaves the word as s0 s4 | s2 s6 | s1 s5 | s3 s7
* to put s0 to s7 on the pad in order.
.subckt ser_nrz s0 s1 s2 s3 s4 s5 s6 s7 ck4 ck4b ck2 ck2b ckf ckfb d db vdd vss
xq0 s0 s4 ck4 ck4b a0 a0b vdd vss latch_mux
xq1 s2 s6 ck4 ck4b a1 a1b vdd vss latch_mux
xq2 s1 s5 ck4 ck4b a2 a2b vdd vss latch_mux
xq3 s3 s7 ck4 ck4b a3 a3b vdd vss latch_mux

* 4:2 stage
xh0 a0 a1 ck2 ck2b b0 b0b vdd vss latch_mux
xh1 a2 a3 ck2 ck2b b1 b1b vdd vss latch_mux

* final 2:1, true and complement
xfd b0 b1 ckf ckfb d vdd vss mux_final
xfdb b0b b1b ckf ckfb db vdd vss mux_final

* wire load estimates
cw_a0 a0 vss 5f
cw_a1 a1 vss 5f
cw_a2 a2 vss 5f
cw_a3 a3 vss 5f
cw_b0 b0 vss 5f
cw_b1 b1 vss 5f
cw_b0b b0b vss 5f
cw_b1b b1b vss 5f
cw_d d vss 10f
cw_db db vss 10f
.ends ser_nrz
