* MOBSTAK TRANSMITTER
* The lanes take eight symbols per 250 MHz cycle from the logic (nrz, msb, lsb, symbol 0 first) and return
* its clocks (clk_ser, the inverted 250 MHz clock, and clk_word at 125 MHz). Code pins are static levels from the
* registers.
.subckt mobstak_tx vdd vss ck_p ck_n iref txn_p txn_n txp_p txp_n clk_ser clk_word
+ nrz0 nrz1 nrz2 nrz3 nrz4 nrz5 nrz6 nrz7
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7
+ zu0 zu1 zu2 zu3 zd0 zd1 zd2 zd3 hu0 hu1 hu2 hu3 hd0 hd1 hd2 hd3
+ ls0 ls1 ls2 ls3 lk0 lk1 lk2 lk3 mid0 mid1 mid2
xclocks ck_p ck_n ckf ckfb ck2s ck2sb ck4s ck4sb clk_ser clk_word vdd vss clocks

* serialisers
xnrz nrz0 nrz1 nrz2 nrz3 nrz4 nrz5 nrz6 nrz7 ck4s ck4sb ck2s ck2sb ckf ckfb d db vdd vss ser_nrz
xpam msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7
+ ck4s ck4sb ck2s ck2sb ckf ckfb h3 h2 h1 h0 s1 s2 vdd vss ser_pam

* driver
xdriver d db h3 h2 h1 h0 s1 s2
+ zu0 zu1 zu2 zu3 zd0 zd1 zd2 zd3 hu0 hu1 hu2 hu3 hd0 hd1 hd2 hd3
+ ls0 ls1 ls2 ls3 lk0 lk1 lk2 lk3 vdd
+ vdd vm vr1 vr2 vss txn_p txn_n txp_p txp_n driver

* supplies
xregulators iref mid0 mid1 mid2 vm vr1 vr2 vdd vss regulators
xdecap vdd vss decap

* wire load estimates, output routing to the pads
cw_txn_p txn_p vss 30f
cw_txn_n txn_n vss 30f
cw_txp_p txp_p vss 30f
cw_txp_n txp_n vss 30f
.ends mobstak_tx
