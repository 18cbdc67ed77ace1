* PAM4 SERIALISER AND ONE-HOT ENCODER
* Same interleave as the NRZ tree. The encoder sits at quarter rate, so all six lines then pass
* through identical 4:2 and final stages and stay aligned.
.subckt ser_pam m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 ck4 ck4b ck2 ck2b ckf ckfb
+ h3 h2 h1 h0 s1 s2 vdd vss
xqm0 m0 m4 ck4 ck4b am0 am0b vdd vss latch_mux
xqm1 m2 m6 ck4 ck4b am1 am1b vdd vss latch_mux
xqm2 m1 m5 ck4 ck4b am2 am2b vdd vss latch_mux
xqm3 m3 m7 ck4 ck4b am3 am3b vdd vss latch_mux
xql0 l0 l4 ck4 ck4b al0 al0b vdd vss latch_mux
xql1 l2 l6 ck4 ck4b al1 al1b vdd vss latch_mux
xql2 l1 l5 ck4 ck4b al2 al2b vdd vss latch_mux
xql3 l3 l7 ck4 ck4b al3 al3b vdd vss latch_mux

* one-hot encoders
xoh0 am0 al0 h3_0 h2_0 h1_0 h0_0 s1_0 s2_0 vdd vss onehot
xoh1 am1 al1 h3_1 h2_1 h1_1 h0_1 s1_1 s2_1 vdd vss onehot
xoh2 am2 al2 h3_2 h2_2 h1_2 h0_2 s1_2 s2_2 vdd vss onehot
xoh3 am3 al3 h3_3 h2_3 h1_3 h0_3 s1_3 s2_3 vdd vss onehot

* 4:2 stage
xh0_h3 h3_0 h3_1 ck2 ck2b b0_h3 b0b_h3 vdd vss latch_mux
xh1_h3 h3_2 h3_3 ck2 ck2b b1_h3 b1b_h3 vdd vss latch_mux
xh0_h2 h2_0 h2_1 ck2 ck2b b0_h2 b0b_h2 vdd vss latch_mux
xh1_h2 h2_2 h2_3 ck2 ck2b b1_h2 b1b_h2 vdd vss latch_mux
xh0_h1 h1_0 h1_1 ck2 ck2b b0_h1 b0b_h1 vdd vss latch_mux
xh1_h1 h1_2 h1_3 ck2 ck2b b1_h1 b1b_h1 vdd vss latch_mux
xh0_h0 h0_0 h0_1 ck2 ck2b b0_h0 b0b_h0 vdd vss latch_mux
xh1_h0 h0_2 h0_3 ck2 ck2b b1_h0 b1b_h0 vdd vss latch_mux
xh0_s1 s1_0 s1_1 ck2 ck2b b0_s1 b0b_s1 vdd vss latch_mux
xh1_s1 s1_2 s1_3 ck2 ck2b b1_s1 b1b_s1 vdd vss latch_mux
xh0_s2 s2_0 s2_1 ck2 ck2b b0_s2 b0b_s2 vdd vss latch_mux
xh1_s2 s2_2 s2_3 ck2 ck2b b1_s2 b1b_s2 vdd vss latch_mux

* final 2:1
xf_h3 b0_h3 b1_h3 ckf ckfb h3 vdd vss mux_final
xf_h2 b0_h2 b1_h2 ckf ckfb h2 vdd vss mux_final
xf_h1 b0_h1 b1_h1 ckf ckfb h1 vdd vss mux_final
xf_h0 b0_h0 b1_h0 ckf ckfb h0 vdd vss mux_final
xf_s1 b0_s1 b1_s1 ckf ckfb s1 vdd vss mux_final
xf_s2 b0_s2 b1_s2 ckf ckfb s2 vdd vss mux_final

* wire load estimates
cw_am0 am0 vss 5f
cw_al0 al0 vss 5f
cw_am1 am1 vss 5f
cw_al1 al1 vss 5f
cw_am2 am2 vss 5f
cw_al2 al2 vss 5f
cw_am3 am3 vss 5f
cw_al3 al3 vss 5f
cw_h3_0 h3_0 vss 5f
cw_h2_0 h2_0 vss 5f
cw_h1_0 h1_0 vss 5f
cw_h0_0 h0_0 vss 5f
cw_s1_0 s1_0 vss 5f
cw_s2_0 s2_0 vss 5f
cw_h3_1 h3_1 vss 5f
cw_h2_1 h2_1 vss 5f
cw_h1_1 h1_1 vss 5f
cw_h0_1 h0_1 vss 5f
cw_s1_1 s1_1 vss 5f
cw_s2_1 s2_1 vss 5f
cw_h3_2 h3_2 vss 5f
cw_h2_2 h2_2 vss 5f
cw_h1_2 h1_2 vss 5f
cw_h0_2 h0_2 vss 5f
cw_s1_2 s1_2 vss 5f
cw_s2_2 s2_2 vss 5f
cw_h3_3 h3_3 vss 5f
cw_h2_3 h2_3 vss 5f
cw_h1_3 h1_3 vss 5f
cw_h0_3 h0_3 vss 5f
cw_s1_3 s1_3 vss 5f
cw_s2_3 s2_3 vss 5f
cw_b0_h3 b0_h3 vss 5f
cw_b1_h3 b1_h3 vss 5f
cw_b0_h2 b0_h2 vss 5f
cw_b1_h2 b1_h2 vss 5f
cw_b0_h1 b0_h1 vss 5f
cw_b1_h1 b1_h1 vss 5f
cw_b0_h0 b0_h0 vss 5f
cw_b1_h0 b1_h0 vss 5f
cw_b0_s1 b0_s1 vss 5f
cw_b1_s1 b1_s1 vss 5f
cw_b0_s2 b0_s2 vss 5f
cw_b1_s2 b1_s2 vss 5f
cw_h3 h3 vss 10f
cw_h2 h2 vss 10f
cw_h1 h1 vss 10f
cw_h0 h0 vss 10f
cw_s1 s1 vss 10f
cw_s2 s2 vss 10f
.ends ser_pam
