* CLOCK RECEIVER, DIVIDERS AND STAGE BUFFERS
.subckt clocks ck_p ck_n ckf ckfb ck2s ck2sb ck4s ck4sb clk_ser clk_word vdd vss
xrx ck_p ck_n ck1 ck1b vdd vss ck_rx

* divider chain
xdiv1 ck1 ck1b ck2 ck2b vdd vss div2
xdiv2 ck2 ck2b ck4 clk_ser vdd vss div2
xdiv3 ck4 clk_ser clk_word ck8b vdd vss div2

* stage clock delays
* The 4:2 and final stages' capturing clocks pass through copies of the latch-mux with d0 low and d1 high,
* so each stage captures near the middle of its data over every corner. Each copy is clocked by the one before
* it with its pins swapped, so that rising and falling edges see the same delays and the duty cycle is kept.
xdly2a vss vdd ck2 ck2b ck2d1 ck2d1b vdd vss latch_mux
xdly2b vss vdd ck2d1b ck2d1 ck2d2 ck2d2b vdd vss latch_mux
xdlyfa vss vdd ck1 ck1b ck1d1 ck1d1b vdd vss latch_mux
xdlyfb vss vdd ck1d1b ck1d1 ck1d2 ck1d2b vdd vss latch_mux
xdlyfc vss vdd ck1d2b ck1d2 ck1d3 ck1d3b vdd vss latch_mux
xdlyfd vss vdd ck1d3b ck1d3 ck1d4 ck1d4b vdd vss latch_mux

* stage clocks
xbuff ck1d4b ck1d4 ckf ckfb vdd vss ckbuf
xbuf2 ck2d2b ck2d2 ck2s ck2sb vdd vss ckbuf
xbuf4 ck4 clk_ser ck4s ck4sb vdd vss ckbuf

* wire load estimates
cw_ck1 ck1 vss 10f
cw_ck1b ck1b vss 10f
cw_ck2 ck2 vss 10f
cw_ck2b ck2b vss 10f
cw_ck4 ck4 vss 10f
cw_clk_ser clk_ser vss 25f
cw_clk_word clk_word vss 25f
cw_ck1d4 ck1d4 vss 5f
cw_ck1d4b ck1d4b vss 5f
cw_ck2d2 ck2d2 vss 5f
cw_ck2d2b ck2d2b vss 5f
cw_ckf ckf vss 30f
cw_ckfb ckfb vss 30f
cw_ck2s ck2s vss 30f
cw_ck2sb ck2sb vss 30f
cw_ck4s ck4s vss 30f
cw_ck4sb ck4sb vss 30f
.ends clocks
