* OUTPUT STACK WITH ITS METAL
* The metal of both sides of every leg sits on its pin, at the mean of the legs on that pin, because a pin
* carries one conducting leg at a time while a rail carries several. S1 and S2 have no pin, so their metal is
* left out. Squares from layout/metal.py --spice, with each cut counted in the metal above it.
.subckt stack_metal vdd vm vr1 vr2 vss txn_p txn_n txp_p txp_n
+ nrz_up_p_g0 nrz_up_p_g1 nrz_up_p_g2 nrz_up_p_g3 nrz_up_p_g4
+ nrz_dn_p_g0 nrz_dn_p_g1 nrz_dn_p_g2 nrz_dn_p_g3 nrz_dn_p_g4
+ nrz_up_n_g0 nrz_up_n_g1 nrz_up_n_g2 nrz_up_n_g3 nrz_up_n_g4
+ nrz_dn_n_g0 nrz_dn_n_g1 nrz_dn_n_g2 nrz_dn_n_g3 nrz_dn_n_g4
+ hsd_up_p_g0 hsd_up_p_g1 hsd_up_p_g2 hsd_up_p_g3 hsd_up_p_g4
+ hsd_dn_p_g0 hsd_dn_p_g1 hsd_dn_p_g2 hsd_dn_p_g3 hsd_dn_p_g4
+ lsd_src_p_g0 lsd_src_p_g1 lsd_src_p_g2 lsd_src_p_g3 lsd_src_p_g4
+ lsd_snk_p_g0 lsd_snk_p_g1 lsd_snk_p_g2 lsd_snk_p_g3 lsd_snk_p_g4
+ hsd_up_n_g0 hsd_up_n_g1 hsd_up_n_g2 hsd_up_n_g3 hsd_up_n_g4
+ hsd_dn_n_g0 hsd_dn_n_g1 hsd_dn_n_g2 hsd_dn_n_g3 hsd_dn_n_g4
+ lsd_src_n_g0 lsd_src_n_g1 lsd_src_n_g2 lsd_src_n_g3 lsd_src_n_g4
+ lsd_snk_n_g0 lsd_snk_n_g1 lsd_snk_n_g2 lsd_snk_n_g3 lsd_snk_n_g4
+ s1_src_g0 s1_src_g1 s1_src_g2 s1_src_g3 s1_src_g4
+ s1_snk_g0 s1_snk_g1 s1_snk_g2 s1_snk_g3 s1_snk_g4
+ s2_g0 s2_g1 s2_g2 s2_g3 s2_g4

xstack vdd vm vr1 vr2 vss txn_p_legs txn_n_legs txp_p_legs txp_n_legs
+ nrz_up_p_g0 nrz_up_p_g1 nrz_up_p_g2 nrz_up_p_g3 nrz_up_p_g4
+ nrz_dn_p_g0 nrz_dn_p_g1 nrz_dn_p_g2 nrz_dn_p_g3 nrz_dn_p_g4
+ nrz_up_n_g0 nrz_up_n_g1 nrz_up_n_g2 nrz_up_n_g3 nrz_up_n_g4
+ nrz_dn_n_g0 nrz_dn_n_g1 nrz_dn_n_g2 nrz_dn_n_g3 nrz_dn_n_g4
+ hsd_up_p_g0 hsd_up_p_g1 hsd_up_p_g2 hsd_up_p_g3 hsd_up_p_g4
+ hsd_dn_p_g0 hsd_dn_p_g1 hsd_dn_p_g2 hsd_dn_p_g3 hsd_dn_p_g4
+ lsd_src_p_g0 lsd_src_p_g1 lsd_src_p_g2 lsd_src_p_g3 lsd_src_p_g4
+ lsd_snk_p_g0 lsd_snk_p_g1 lsd_snk_p_g2 lsd_snk_p_g3 lsd_snk_p_g4
+ hsd_up_n_g0 hsd_up_n_g1 hsd_up_n_g2 hsd_up_n_g3 hsd_up_n_g4
+ hsd_dn_n_g0 hsd_dn_n_g1 hsd_dn_n_g2 hsd_dn_n_g3 hsd_dn_n_g4
+ lsd_src_n_g0 lsd_src_n_g1 lsd_src_n_g2 lsd_src_n_g3 lsd_src_n_g4
+ lsd_snk_n_g0 lsd_snk_n_g1 lsd_snk_n_g2 lsd_snk_n_g3 lsd_snk_n_g4
+ s1_src_g0 s1_src_g1 s1_src_g2 s1_src_g3 s1_src_g4
+ s1_snk_g0 s1_snk_g1 s1_snk_g2 s1_snk_g3 s1_snk_g4
+ s2_g0 s2_g1 s2_g2 s2_g3 s2_g4
+ stack

* TXN_P
rtxn_p_m5 txn_p txn_p_m5 sky130_fd_pr__res_generic_m5 w=10 l=32.80  $ met5 feeders, 3.28 squares
rtxn_p_m4 txn_p_m5 txn_p_m4 sky130_fd_pr__res_generic_m4 w=10 l=4.30  $ met4 straps, via3 and via4 cuts, 0.43 squares
rtxn_p_m3 txn_p_m4 txn_p_m3 sky130_fd_pr__res_generic_m3 w=10 l=9.20  $ met2 and met3 rails, via1 and via2 cuts, 0.92 squares
rtxn_p_m1 txn_p_m3 txn_p_legs sky130_fd_pr__res_generic_m1 w=10 l=1.40  $ met1 finger straps, 0.14 squares

* TXN_N
rtxn_n_m5 txn_n txn_n_m5 sky130_fd_pr__res_generic_m5 w=10 l=38.20  $ met5 feeders, 3.82 squares
rtxn_n_m4 txn_n_m5 txn_n_m4 sky130_fd_pr__res_generic_m4 w=10 l=4.00  $ met4 straps, via3 and via4 cuts, 0.40 squares
rtxn_n_m3 txn_n_m4 txn_n_m3 sky130_fd_pr__res_generic_m3 w=10 l=9.20  $ met2 and met3 rails, via1 and via2 cuts, 0.92 squares
rtxn_n_m1 txn_n_m3 txn_n_legs sky130_fd_pr__res_generic_m1 w=10 l=1.40  $ met1 finger straps, 0.14 squares

* TXP_P
rtxp_p_m5 txp_p txp_p_m5 sky130_fd_pr__res_generic_m5 w=10 l=40.70  $ met5 feeders, 4.07 squares
rtxp_p_m4 txp_p_m5 txp_p_m4 sky130_fd_pr__res_generic_m4 w=10 l=5.40  $ met4 straps, via3 and via4 cuts, 0.54 squares
rtxp_p_m3 txp_p_m4 txp_p_m3 sky130_fd_pr__res_generic_m3 w=10 l=12.10  $ met2 and met3 rails, via1 and via2 cuts, 1.21 squares
rtxp_p_m1 txp_p_m3 txp_p_legs sky130_fd_pr__res_generic_m1 w=10 l=2.70  $ met1 finger straps, 0.27 squares

* TXP_N
rtxp_n_m5 txp_n txp_n_m5 sky130_fd_pr__res_generic_m5 w=10 l=41.20  $ met5 feeders, 4.12 squares
rtxp_n_m4 txp_n_m5 txp_n_m4 sky130_fd_pr__res_generic_m4 w=10 l=5.20  $ met4 straps, via3 and via4 cuts, 0.52 squares
rtxp_n_m3 txp_n_m4 txp_n_m3 sky130_fd_pr__res_generic_m3 w=10 l=12.10  $ met2 and met3 rails, via1 and via2 cuts, 1.21 squares
rtxp_n_m1 txp_n_m3 txp_n_legs sky130_fd_pr__res_generic_m1 w=10 l=2.70  $ met1 finger straps, 0.27 squares
.ends stack_metal
