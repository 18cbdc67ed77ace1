v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=ckin_p}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=ckin_n}
C {devices/opin.sym} -200 -520 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -200 -480 0 0 {name=p4 lab=ckb}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -400 0 0 {name=p6 lab=vss}
T {INPUT INVERTERS} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -300 0 0 {name=MP1P W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {P/N 2 with stage 2 at 1.75: ck/ckb skew 3 ps at ss_cold} 180 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -140 0 0 {name=MN1P W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 1: input pin stays light} 180 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 20 0 0 {name=MP1N W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {P/N 2 with stage 2 at 1.75: ck/ckb skew 3 ps at ss_cold} 180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 180 0 0 {name=MN1N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 1: input pin stays light} 180 160 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS} 700 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -300 0 0 {name=MP2P W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {P/N 1.75 evens ck rise and ckb fall} 880 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -140 0 0 {name=MN2P W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 4: div2 7.5 fF, ckbuf 3.8 fF, 10 fF wire} 880 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 20 0 0 {name=MP2N W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {P/N 1.75 evens ck rise and ckb fall} 880 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 180 0 0 {name=MN2N W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 4: div2 7.5 fF, ckbuf 3.8 fF, 10 fF wire} 880 160 0 0 0.2 0.2 {}
T {CROSS-COUPLED PAIRS} 1400 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -300 0 0 {name=MPXP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak: pulls xp/xn into step} 1580 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -140 0 0 {name=MNXP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak: pulls xp/xn into step} 1580 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 20 0 0 {name=MPXN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak: pulls xp/xn into step} 1580 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 180 0 0 {name=MNXN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak: pulls xp/xn into step} 1580 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 340 0 0 {name=MPOP W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/4 of output: skew trim} 1580 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 500 0 0 {name=MNOP W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/4 of output: skew trim} 1580 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=MPON W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/4 of output: skew trim} 1580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 820 0 0 {name=MNON W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/4 of output: skew trim} 1580 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l2 lab=ckin_p}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l3 lab=xp}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l5 lab=xp}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l6 lab=ckin_p}
C {devices/lab_pin.sym} 60 -110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 60 -140 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 20 0 0 {name=l10 lab=ckin_n}
C {devices/lab_pin.sym} 60 50 0 1 {name=l11 lab=xn}
C {devices/lab_pin.sym} 60 20 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 60 150 0 1 {name=l13 lab=xn}
C {devices/lab_pin.sym} 20 180 0 0 {name=l14 lab=ckin_n}
C {devices/lab_pin.sym} 60 210 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 60 180 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 760 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l18 lab=xp}
C {devices/lab_pin.sym} 760 -270 0 1 {name=l19 lab=ck}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 760 -170 0 1 {name=l21 lab=ck}
C {devices/lab_pin.sym} 720 -140 0 0 {name=l22 lab=xp}
C {devices/lab_pin.sym} 760 -110 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 760 -140 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 760 -10 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 720 20 0 0 {name=l26 lab=xn}
C {devices/lab_pin.sym} 760 50 0 1 {name=l27 lab=ckb}
C {devices/lab_pin.sym} 760 20 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 760 150 0 1 {name=l29 lab=ckb}
C {devices/lab_pin.sym} 720 180 0 0 {name=l30 lab=xn}
C {devices/lab_pin.sym} 760 210 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 760 180 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l34 lab=xp}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l35 lab=xn}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1460 -170 0 1 {name=l37 lab=xn}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l38 lab=xp}
C {devices/lab_pin.sym} 1460 -110 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1460 -140 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1460 -10 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l42 lab=xn}
C {devices/lab_pin.sym} 1460 50 0 1 {name=l43 lab=xp}
C {devices/lab_pin.sym} 1460 20 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l45 lab=xp}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l46 lab=xn}
C {devices/lab_pin.sym} 1460 210 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1460 310 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1420 340 0 0 {name=l50 lab=ck}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l51 lab=ckb}
C {devices/lab_pin.sym} 1460 340 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l53 lab=ckb}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l54 lab=ck}
C {devices/lab_pin.sym} 1460 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l58 lab=ckb}
C {devices/lab_pin.sym} 1460 690 0 1 {name=l59 lab=ck}
C {devices/lab_pin.sym} 1460 660 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1460 790 0 1 {name=l61 lab=ck}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l62 lab=ckb}
C {devices/lab_pin.sym} 1460 850 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1460 820 0 1 {name=l64 lab=vss}
