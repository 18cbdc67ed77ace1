v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=ckb}
C {devices/opin.sym} -200 -520 0 0 {name=p3 lab=q}
C {devices/opin.sym} -200 -480 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -400 0 0 {name=p6 lab=vss}
T {MASTER LATCH, OPEN WHILE CK LOW} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -300 0 0 {name=MNM W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 0.7: m settles in half a 1 GHz period at ss_cold} 180 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -140 0 0 {name=MPM W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 0.7: m settles in half a 1 GHz period at ss_cold} 180 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 20 0 0 {name=MPM1 W=9.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {P/N 3: s rises as fast as it falls} 180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 180 0 0 {name=MNM1 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives s through the slave gate} 180 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 340 0 0 {name=MPM2 W=9.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of MPM1 for q/qb skew} 180 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 500 0 0 {name=MNM2 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {copy of MNM1 for q/qb skew} 180 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 660 0 0 {name=MPKMA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {min keeper, off while written} 180 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 820 0 0 {name=MPKMB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {min keeper, off while written} 180 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 980 0 0 {name=MNKMB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {min keeper, off while written} 180 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1140 0 0 {name=MNKMA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {min keeper, off while written} 180 1120 0 0 0.2 0.2 {}
T {SLAVE LATCH, OPEN WHILE CK HIGH} 700 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -300 0 0 {name=MNS1 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 3 n, 4.5 p: clock to q path, clock pin 7.5 fF} 880 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -140 0 0 {name=MPS1 W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 3 n, 4.5 p: clock to q path, clock pin 7.5 fF} 880 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 20 0 0 {name=MNS2 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 3 n, 4.5 p: clock to q path, clock pin 7.5 fF} 880 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 180 0 0 {name=MPS2 W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 3 n, 4.5 p: clock to q path, clock pin 7.5 fF} 880 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 340 0 0 {name=MPKS1A W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {min keeper, off while written} 880 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 500 0 0 {name=MPKS1B W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {min keeper, off while written} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 660 0 0 {name=MNKS1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {min keeper, off while written} 880 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 820 0 0 {name=MNKS1A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {min keeper, off while written} 880 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 980 0 0 {name=MPKS2A W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {min keeper, off while written} 880 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1140 0 0 {name=MPKS2B W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {min keeper, off while written} 880 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1300 0 0 {name=MNKS2B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {min keeper, off while written} 880 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1460 0 0 {name=MNKS2A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {min keeper, off while written} 880 1440 0 0 0.2 0.2 {}
T {OUTPUTS} 1400 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -300 0 0 {name=MPQ W=7.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {P/N 2.1: q rise matches qb fall at ss_cold} 1580 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -140 0 0 {name=MNQ W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {next div2 7.5 fF, ckbuf 3.8 fF, 10 fF wire} 1580 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 20 0 0 {name=MPQB W=7.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {P/N 2.1: q rise matches qb fall at ss_cold} 1580 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 180 0 0 {name=MNQB W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {next div2 7.5 fF, ckbuf 3.8 fF, 10 fF wire} 1580 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 340 0 0 {name=MPXQ W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/5 of output: q/qb skew trim} 1580 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 500 0 0 {name=MNXQ W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/5 of output: q/qb skew trim} 1580 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=MPXQB W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/5 of output: q/qb skew trim} 1580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 820 0 0 {name=MNXQB W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/5 of output: q/qb skew trim} 1580 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l1 lab=m}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l2 lab=ckb}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l3 lab=q}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l5 lab=q}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 60 -110 0 1 {name=l7 lab=m}
C {devices/lab_pin.sym} 60 -140 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 20 0 0 {name=l10 lab=m}
C {devices/lab_pin.sym} 60 50 0 1 {name=l11 lab=mn}
C {devices/lab_pin.sym} 60 20 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 60 150 0 1 {name=l13 lab=mn}
C {devices/lab_pin.sym} 20 180 0 0 {name=l14 lab=m}
C {devices/lab_pin.sym} 60 210 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 60 180 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 60 310 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 340 0 0 {name=l18 lab=mn}
C {devices/lab_pin.sym} 60 370 0 1 {name=l19 lab=mnn}
C {devices/lab_pin.sym} 60 340 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 60 470 0 1 {name=l21 lab=mnn}
C {devices/lab_pin.sym} 20 500 0 0 {name=l22 lab=mn}
C {devices/lab_pin.sym} 60 530 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 60 500 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 60 630 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 660 0 0 {name=l26 lab=mn}
C {devices/lab_pin.sym} 60 690 0 1 {name=l27 lab=km_pu}
C {devices/lab_pin.sym} 60 660 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 60 790 0 1 {name=l29 lab=km_pu}
C {devices/lab_pin.sym} 20 820 0 0 {name=l30 lab=ckb}
C {devices/lab_pin.sym} 60 850 0 1 {name=l31 lab=m}
C {devices/lab_pin.sym} 60 820 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 60 950 0 1 {name=l33 lab=m}
C {devices/lab_pin.sym} 20 980 0 0 {name=l34 lab=ck}
C {devices/lab_pin.sym} 60 1010 0 1 {name=l35 lab=km_pd}
C {devices/lab_pin.sym} 60 980 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 60 1110 0 1 {name=l37 lab=km_pd}
C {devices/lab_pin.sym} 20 1140 0 0 {name=l38 lab=mn}
C {devices/lab_pin.sym} 60 1170 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 60 1140 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 760 -330 0 1 {name=l41 lab=s}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l42 lab=ck}
C {devices/lab_pin.sym} 760 -270 0 1 {name=l43 lab=mn}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 760 -170 0 1 {name=l45 lab=mn}
C {devices/lab_pin.sym} 720 -140 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} 760 -110 0 1 {name=l47 lab=s}
C {devices/lab_pin.sym} 760 -140 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 760 -10 0 1 {name=l49 lab=sn}
C {devices/lab_pin.sym} 720 20 0 0 {name=l50 lab=ck}
C {devices/lab_pin.sym} 760 50 0 1 {name=l51 lab=mnn}
C {devices/lab_pin.sym} 760 20 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 760 150 0 1 {name=l53 lab=mnn}
C {devices/lab_pin.sym} 720 180 0 0 {name=l54 lab=ckb}
C {devices/lab_pin.sym} 760 210 0 1 {name=l55 lab=sn}
C {devices/lab_pin.sym} 760 180 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 760 310 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 720 340 0 0 {name=l58 lab=s}
C {devices/lab_pin.sym} 760 370 0 1 {name=l59 lab=ks1_pu}
C {devices/lab_pin.sym} 760 340 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 760 470 0 1 {name=l61 lab=ks1_pu}
C {devices/lab_pin.sym} 720 500 0 0 {name=l62 lab=ck}
C {devices/lab_pin.sym} 760 530 0 1 {name=l63 lab=sn}
C {devices/lab_pin.sym} 760 500 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 760 630 0 1 {name=l65 lab=sn}
C {devices/lab_pin.sym} 720 660 0 0 {name=l66 lab=ckb}
C {devices/lab_pin.sym} 760 690 0 1 {name=l67 lab=ks1_pd}
C {devices/lab_pin.sym} 760 660 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 760 790 0 1 {name=l69 lab=ks1_pd}
C {devices/lab_pin.sym} 720 820 0 0 {name=l70 lab=s}
C {devices/lab_pin.sym} 760 850 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 760 820 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 760 950 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 720 980 0 0 {name=l74 lab=sn}
C {devices/lab_pin.sym} 760 1010 0 1 {name=l75 lab=ks2_pu}
C {devices/lab_pin.sym} 760 980 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 760 1110 0 1 {name=l77 lab=ks2_pu}
C {devices/lab_pin.sym} 720 1140 0 0 {name=l78 lab=ck}
C {devices/lab_pin.sym} 760 1170 0 1 {name=l79 lab=s}
C {devices/lab_pin.sym} 760 1140 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 760 1270 0 1 {name=l81 lab=s}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l82 lab=ckb}
C {devices/lab_pin.sym} 760 1330 0 1 {name=l83 lab=ks2_pd}
C {devices/lab_pin.sym} 760 1300 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 760 1430 0 1 {name=l85 lab=ks2_pd}
C {devices/lab_pin.sym} 720 1460 0 0 {name=l86 lab=sn}
C {devices/lab_pin.sym} 760 1490 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 760 1460 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l90 lab=sn}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l91 lab=q}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1460 -170 0 1 {name=l93 lab=q}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l94 lab=sn}
C {devices/lab_pin.sym} 1460 -110 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1460 -140 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1460 -10 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l98 lab=s}
C {devices/lab_pin.sym} 1460 50 0 1 {name=l99 lab=qb}
C {devices/lab_pin.sym} 1460 20 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l101 lab=qb}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l102 lab=s}
C {devices/lab_pin.sym} 1460 210 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1460 310 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1420 340 0 0 {name=l106 lab=q}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l107 lab=qb}
C {devices/lab_pin.sym} 1460 340 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l109 lab=qb}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l110 lab=q}
C {devices/lab_pin.sym} 1460 530 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l114 lab=qb}
C {devices/lab_pin.sym} 1460 690 0 1 {name=l115 lab=q}
C {devices/lab_pin.sym} 1460 660 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 1460 790 0 1 {name=l117 lab=q}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l118 lab=qb}
C {devices/lab_pin.sym} 1460 850 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1460 820 0 1 {name=l120 lab=vss}
