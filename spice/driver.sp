* PRE-DRIVERS AND OUTPUT STACK
* Codes: zu nrz_up, zd nrz_dn, hu hsd_up, hd hsd_dn, ls lsd_src, lk lsd_snk (4 bits, bit 0 first).
* stack_en low turns every leg and load switch off.
.subckt driver d db h3 h2 h1 h0 s1 s2
+ zu0 zu1 zu2 zu3 zd0 zd1 zd2 zd3 hu0 hu1 hu2 hu3 hd0 hd1 hd2 hd3
+ ls0 ls1 ls2 ls3 lk0 lk1 lk2 lk3 stack_en
+ vdd vm vr1 vr2 vss txn_p txn_n txp_p txp_n

* NRZ LEGS
xpd_nrz_up_p d zu0 zu1 zu2 zu3 stack_en nrz_up_p_g0 nrz_up_p_g1 nrz_up_p_g2 nrz_up_p_g3 nrz_up_p_g4 vdd vss predrv_p
xpd_nrz_dn_n d zd0 zd1 zd2 zd3 stack_en nrz_dn_n_g0 nrz_dn_n_g1 nrz_dn_n_g2 nrz_dn_n_g3 nrz_dn_n_g4 vdd vss predrv_n
xpd_nrz_dn_p db zd0 zd1 zd2 zd3 stack_en nrz_dn_p_g0 nrz_dn_p_g1 nrz_dn_p_g2 nrz_dn_p_g3 nrz_dn_p_g4 vdd vss predrv_n
xpd_nrz_up_n db zu0 zu1 zu2 zu3 stack_en nrz_up_n_g0 nrz_up_n_g1 nrz_up_n_g2 nrz_up_n_g3 nrz_up_n_g4 vdd vss predrv_p

* PAM4 LEGS, ONE-HOT LINES TO BOTH PINS
xpd_hsd_up_p h3 hu0 hu1 hu2 hu3 stack_en hsd_up_p_g0 hsd_up_p_g1 hsd_up_p_g2 hsd_up_p_g3 hsd_up_p_g4 vdd vss predrv_n
xpd_hsd_dn_n h3 hd0 hd1 hd2 hd3 stack_en hsd_dn_n_g0 hsd_dn_n_g1 hsd_dn_n_g2 hsd_dn_n_g3 hsd_dn_n_g4 vdd vss predrv_n
xpd_hsd_dn_p h0 hd0 hd1 hd2 hd3 stack_en hsd_dn_p_g0 hsd_dn_p_g1 hsd_dn_p_g2 hsd_dn_p_g3 hsd_dn_p_g4 vdd vss predrv_n
xpd_hsd_up_n h0 hu0 hu1 hu2 hu3 stack_en hsd_up_n_g0 hsd_up_n_g1 hsd_up_n_g2 hsd_up_n_g3 hsd_up_n_g4 vdd vss predrv_n
xpd_lsd_src_p h2 ls0 ls1 ls2 ls3 stack_en lsd_src_p_g0 lsd_src_p_g1 lsd_src_p_g2 lsd_src_p_g3 lsd_src_p_g4 vdd vss predrv_n
xpd_lsd_snk_n h2 lk0 lk1 lk2 lk3 stack_en lsd_snk_n_g0 lsd_snk_n_g1 lsd_snk_n_g2 lsd_snk_n_g3 lsd_snk_n_g4 vdd vss predrv_n
xpd_lsd_snk_p h1 lk0 lk1 lk2 lk3 stack_en lsd_snk_p_g0 lsd_snk_p_g1 lsd_snk_p_g2 lsd_snk_p_g3 lsd_snk_p_g4 vdd vss predrv_n
xpd_lsd_src_n h1 ls0 ls1 ls2 ls3 stack_en lsd_src_n_g0 lsd_src_n_g1 lsd_src_n_g2 lsd_src_n_g3 lsd_src_n_g4 vdd vss predrv_n

* LOAD SWITCHES
* S1 is a copy of the LSD path on the lsd_src and lsd_snk codes, S2 a copy of the HSD path on the hsd_dn code.
xpd_s1_src s1 ls0 ls1 ls2 ls3 stack_en s1_src_g0 s1_src_g1 s1_src_g2 s1_src_g3 s1_src_g4 vdd vss predrv_n
xpd_s1_snk s1 lk0 lk1 lk2 lk3 stack_en s1_snk_g0 s1_snk_g1 s1_snk_g2 s1_snk_g3 s1_snk_g4 vdd vss predrv_n
xpd_s2 s2 hd0 hd1 hd2 hd3 stack_en s2_g0 s2_g1 s2_g2 s2_g3 s2_g4 vdd vss predrv_n

* OUTPUT STAGE
xstack vdd vm vr1 vr2 vss txn_p txn_n txp_p txp_n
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
+ stack_metal

.ends driver
