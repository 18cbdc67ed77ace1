v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=ab}
C {devices/opin.sym} -200 -520 0 0 {name=p3 lab=y}
C {devices/opin.sym} -200 -480 0 0 {name=p4 lab=yb}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -400 0 0 {name=p6 lab=vss}
T {FIRST STAGE} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -300 0 0 {name=MP1A W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1: a pin 3.8 fF} 180 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -140 0 0 {name=MN1A W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 1: a pin 3.8 fF} 180 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 20 0 0 {name=MP1B W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 1: a pin 3.8 fF} 180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 180 0 0 {name=MN1B W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 1: a pin 3.8 fF} 180 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 340 0 0 {name=MPX1A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak: y/yb skew trim} 180 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 500 0 0 {name=MNX1A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak: y/yb skew trim} 180 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 660 0 0 {name=MPX1B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak: y/yb skew trim} 180 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 820 0 0 {name=MNX1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak: y/yb skew trim} 180 800 0 0 0.2 0.2 {}
T {SECOND STAGE} 700 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -300 0 0 {name=MP2A W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {stage ratio about 3} 880 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -140 0 0 {name=MN2A W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stage ratio about 3} 880 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 20 0 0 {name=MP2B W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {stage ratio about 3} 880 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 180 0 0 {name=MN2B W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stage ratio about 3} 880 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 340 0 0 {name=MPX2A W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak: y/yb skew trim} 880 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 500 0 0 {name=MNX2A W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak: y/yb skew trim} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 660 0 0 {name=MPX2B W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak: y/yb skew trim} 880 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 820 0 0 {name=MNX2B W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak: y/yb skew trim} 880 800 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 1400 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -300 0 0 {name=MP3A W=20.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 20: 60 ps edge into 86 fF at ss_cold} 1580 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -140 0 0 {name=MN3A W=10.0 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 10: 60 ps edge into 86 fF at ss_cold} 1580 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 20 0 0 {name=MP3B W=20.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 20: 60 ps edge into 86 fF at ss_cold} 1580 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 180 0 0 {name=MN3B W=10.0 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 10: 60 ps edge into 86 fF at ss_cold} 1580 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 340 0 0 {name=MPYA W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {y/yb skew trim} 1580 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 500 0 0 {name=MNYA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {y/yb skew trim} 1580 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=MPYB W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {y/yb skew trim} 1580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 820 0 0 {name=MNYB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {y/yb skew trim} 1580 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l2 lab=ab}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l3 lab=a_1}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l5 lab=a_1}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l6 lab=ab}
C {devices/lab_pin.sym} 60 -110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 60 -140 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 20 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 60 50 0 1 {name=l11 lab=ab_1}
C {devices/lab_pin.sym} 60 20 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 60 150 0 1 {name=l13 lab=ab_1}
C {devices/lab_pin.sym} 20 180 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 60 210 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 60 180 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 60 310 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 340 0 0 {name=l18 lab=a_1}
C {devices/lab_pin.sym} 60 370 0 1 {name=l19 lab=ab_1}
C {devices/lab_pin.sym} 60 340 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 60 470 0 1 {name=l21 lab=ab_1}
C {devices/lab_pin.sym} 20 500 0 0 {name=l22 lab=a_1}
C {devices/lab_pin.sym} 60 530 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 60 500 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 60 630 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 660 0 0 {name=l26 lab=ab_1}
C {devices/lab_pin.sym} 60 690 0 1 {name=l27 lab=a_1}
C {devices/lab_pin.sym} 60 660 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 60 790 0 1 {name=l29 lab=a_1}
C {devices/lab_pin.sym} 20 820 0 0 {name=l30 lab=ab_1}
C {devices/lab_pin.sym} 60 850 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 60 820 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 760 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l34 lab=a_1}
C {devices/lab_pin.sym} 760 -270 0 1 {name=l35 lab=ab_2}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 760 -170 0 1 {name=l37 lab=ab_2}
C {devices/lab_pin.sym} 720 -140 0 0 {name=l38 lab=a_1}
C {devices/lab_pin.sym} 760 -110 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 760 -140 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 760 -10 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 720 20 0 0 {name=l42 lab=ab_1}
C {devices/lab_pin.sym} 760 50 0 1 {name=l43 lab=a_2}
C {devices/lab_pin.sym} 760 20 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 760 150 0 1 {name=l45 lab=a_2}
C {devices/lab_pin.sym} 720 180 0 0 {name=l46 lab=ab_1}
C {devices/lab_pin.sym} 760 210 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 760 180 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 760 310 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 720 340 0 0 {name=l50 lab=a_2}
C {devices/lab_pin.sym} 760 370 0 1 {name=l51 lab=ab_2}
C {devices/lab_pin.sym} 760 340 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 760 470 0 1 {name=l53 lab=ab_2}
C {devices/lab_pin.sym} 720 500 0 0 {name=l54 lab=a_2}
C {devices/lab_pin.sym} 760 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 760 500 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 760 630 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 720 660 0 0 {name=l58 lab=ab_2}
C {devices/lab_pin.sym} 760 690 0 1 {name=l59 lab=a_2}
C {devices/lab_pin.sym} 760 660 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 760 790 0 1 {name=l61 lab=a_2}
C {devices/lab_pin.sym} 720 820 0 0 {name=l62 lab=ab_2}
C {devices/lab_pin.sym} 760 850 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 760 820 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l66 lab=ab_2}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l67 lab=y}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1460 -170 0 1 {name=l69 lab=y}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l70 lab=ab_2}
C {devices/lab_pin.sym} 1460 -110 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1460 -140 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1460 -10 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l74 lab=a_2}
C {devices/lab_pin.sym} 1460 50 0 1 {name=l75 lab=yb}
C {devices/lab_pin.sym} 1460 20 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l77 lab=yb}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l78 lab=a_2}
C {devices/lab_pin.sym} 1460 210 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1460 310 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1420 340 0 0 {name=l82 lab=y}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l83 lab=yb}
C {devices/lab_pin.sym} 1460 340 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l85 lab=yb}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l86 lab=y}
C {devices/lab_pin.sym} 1460 530 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l90 lab=yb}
C {devices/lab_pin.sym} 1460 690 0 1 {name=l91 lab=y}
C {devices/lab_pin.sym} 1460 660 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1460 790 0 1 {name=l93 lab=y}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l94 lab=yb}
C {devices/lab_pin.sym} 1460 850 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1460 820 0 1 {name=l96 lab=vss}
