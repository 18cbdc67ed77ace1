* CLOCK RECEIVER, DIVIDERS AND STAGE BUFFERS
.subckt clocks ck_p ck_n ckf ckfb ck2s ck2sb ck4s ck4sb clk_ser clk_word vdd vss
xrx ck_p ck_n ck1 ck1b vdd vss ck_rx

* divider chain
xdiv1 ck1 ck1b ck2 ck2b vdd vss div2
xdiv2 ck2 ck2b ck4 clk_ser vdd vss div2
xdiv3 ck4 clk_ser clk_word ck8b vdd vss div2

* stage clock delays
* The 4:2 and final stages' capturing clocks pass through extra receiver copies, so each stage captures near the
* middle of its data. Copies of the latch-mux tracked the data path better but left ckf at 47% duty at ss_cold.
xdly2a ck2 ck2b ck2d1 ck2d1b vdd vss ck_rx
xdly2b ck2d1 ck2d1b ck2d ck2db vdd vss ck_rx
xdlyfa ck1 ck1b ck1d1 ck1d1b vdd vss ck_rx
xdlyfb ck1d1 ck1d1b ck1d2 ck1d2b vdd vss ck_rx
xdlyfc ck1d2 ck1d2b ck1d3 ck1d3b vdd vss ck_rx
xdlyfd ck1d3 ck1d3b ck1d ck1db vdd vss ck_rx

* stage clocks
xbuff ck1d ck1db ckf ckfb vdd vss ckbuf
xbuf2 ck2d ck2db ck2s ck2sb vdd vss ckbuf
xbuf4 ck4 clk_ser ck4s ck4sb vdd vss ckbuf

* wire load estimates
cw_ck1 ck1 vss 10f
cw_ck1b ck1b vss 10f
cw_ck2 ck2 vss 10f
cw_ck2b ck2b vss 10f
cw_ck4 ck4 vss 10f
cw_clk_ser clk_ser vss 25f
cw_clk_word clk_word vss 25f
cw_ck1d ck1d vss 5f
cw_ck1db ck1db vss 5f
cw_ck2d ck2d vss 5f
cw_ck2db ck2db vss 5f
cw_ckf ckf vss 30f
cw_ckfb ckfb vss 30f
cw_ck2s ck2s vss 30f
cw_ck2sb ck2sb vss 30f
cw_ck4s ck4s vss 30f
cw_ck4sb ck4sb vss 30f
.ends clocks
