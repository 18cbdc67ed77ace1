* PACKAGE, PER LINE AND PER METRE
* Both parts are 50 ohm in odd mode (100 ohm differential) and 65 ohm in even mode, in a homogeneous
* dielectric of relative permittivity 3.8 (package) and 3.4 (trace).
.param pkg_len=10m     $ substrate route
.param pkg_lself=374n  $ self inductance
.param pkg_lmut=49n    $ mutual inductance
.param pkg_cself=100p  $ capacitance to ground
.param pkg_cmut=15p    $ capacitance between lines
.param pkg_rdc=57      $ 25 um by 12 um copper
.param pkg_rs=500      $ skin resistance at 1 GHz
.param pkg_tand=0.02   $ loss tangent

* HANDSET TRACE, PER LINE AND PER METRE
.param trace_len=80m
.param trace_lself=354n
.param trace_lmut=46n
.param trace_cself=94.6p
.param trace_cmut=14.2p
.param trace_rdc=23    $ 50 um by 15 um copper
.param trace_rs=316    $ sets 3.0 dB in all at 1 GHz
.param trace_tand=0.02

* SKIN FIT
* Three parallel R-L pairs follow rs*sqrt(f/1GHz) within 5% from 30 MHz to 6 GHz. Each pair adds
* its inductance below its corner, which stands for the conductor's internal inductance.
.param twopi=6.2831853
.param skin_a1=0.278 skin_f1=25.6meg
.param skin_a2=0.644 skin_f2=358meg
.param skin_a3=2.34  skin_f3=4.04g

* One section of a coupled pair. Each dielectric branch holds twice the odd-mode C*tand with its corner
* at 1 GHz, so G is exactly 2*pi*f*C*tand at 1 GHz and rises with frequency around it.
.subckt rlgc_cell a_p a_n b_p b_n len=1m lself=350n lmut=45n cself=95p cmut=14p rdc=20 rs=300 tand=0.02
+ idc_p=0 idc_n=0
.param r1={skin_a1*rs*len} r2={skin_a2*rs*len} r3={skin_a3*rs*len}
.param cdiel={2*(cself+2*cmut)*tand*len}

r0p a_p s1p {rdc*len}
r1p s1p s2p {r1}
l1p s1p s2p {r1/(twopi*skin_f1)} ic={idc_p}
r2p s2p s3p {r2}
l2p s2p s3p {r2/(twopi*skin_f2)} ic={idc_p}
r3p s3p s4p {r3}
l3p s3p s4p {r3/(twopi*skin_f3)} ic={idc_p}
lp s4p b_p {lself*len} ic={idc_p}

r0n a_n s1n {rdc*len}
r1n s1n s2n {r1}
l1n s1n s2n {r1/(twopi*skin_f1)} ic={idc_n}
r2n s2n s3n {r2}
l2n s2n s3n {r2/(twopi*skin_f2)} ic={idc_n}
r3n s3n s4n {r3}
l3n s3n s4n {r3/(twopi*skin_f3)} ic={idc_n}
ln s4n b_n {lself*len} ic={idc_n}

kpn lp ln {lmut/lself}

cgp b_p 0 {cself*len}
cgn b_n 0 {cself*len}
cm b_p b_n {cmut*len}

rdp b_p dp {1/(twopi*1g*cdiel)}
cdp dp 0 {cdiel}
rdn b_n dn {1/(twopi*1g*cdiel)}
cdn dn 0 {cdiel}
.ends

.subckt pkg_cell a_p a_n b_p b_n idc_p=0 idc_n=0
x1 a_p a_n b_p b_n rlgc_cell len={pkg_len/4} lself={pkg_lself} lmut={pkg_lmut} cself={pkg_cself}
+ cmut={pkg_cmut} rdc={pkg_rdc} rs={pkg_rs} tand={pkg_tand} idc_p={idc_p} idc_n={idc_n}
.ends

.subckt trace_cell a_p a_n b_p b_n idc_p=0 idc_n=0
x1 a_p a_n b_p b_n rlgc_cell len={trace_len/20} lself={trace_lself} lmut={trace_lmut} cself={trace_cself}
+ cmut={trace_cmut} rdc={trace_rdc} rs={trace_rs} tand={trace_tand} idc_p={idc_p} idc_n={idc_n}
.ends

* CHANNEL
* Package in four sections of 16 ps, trace in twenty of 25 ps. With uic every inductor starts at the DC line
* current idc_p or idc_n, which a run from a known operating point passes in.
.subckt channel in_p in_n out_p out_n idc_p=0 idc_n=0
xp1 in_p in_n p1_p p1_n pkg_cell idc_p={idc_p} idc_n={idc_n}
xp2 p1_p p1_n p2_p p2_n pkg_cell idc_p={idc_p} idc_n={idc_n}
xp3 p2_p p2_n p3_p p3_n pkg_cell idc_p={idc_p} idc_n={idc_n}
xp4 p3_p p3_n t0_p t0_n pkg_cell idc_p={idc_p} idc_n={idc_n}

xt1 t0_p t0_n t1_p t1_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt2 t1_p t1_n t2_p t2_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt3 t2_p t2_n t3_p t3_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt4 t3_p t3_n t4_p t4_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt5 t4_p t4_n t5_p t5_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt6 t5_p t5_n t6_p t6_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt7 t6_p t6_n t7_p t7_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt8 t7_p t7_n t8_p t8_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt9 t8_p t8_n t9_p t9_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt10 t9_p t9_n t10_p t10_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt11 t10_p t10_n t11_p t11_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt12 t11_p t11_n t12_p t12_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt13 t12_p t12_n t13_p t13_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt14 t13_p t13_n t14_p t14_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt15 t14_p t14_n t15_p t15_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt16 t15_p t15_n t16_p t16_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt17 t16_p t16_n t17_p t17_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt18 t17_p t17_n t18_p t18_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt19 t18_p t18_n t19_p t19_n trace_cell idc_p={idc_p} idc_n={idc_n}
xt20 t19_p t19_n out_p out_n trace_cell idc_p={idc_p} idc_n={idc_n}
.ends

* PADS AND RECEIVER
.subckt pads a b
ca a 0 200f
cb b 0 200f
.ends

.subckt rx_term p n
rt p n 100
.ends
