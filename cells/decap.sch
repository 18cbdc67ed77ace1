v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS gate area carries most of the charge, and cap_mim_m3_1 plates cover each bank at no extra area. The MIM plates of a bank never exceed its gate area.} -200 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
T {UNDAMPED} -200 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=10 L=2 nf=1 mult=3600 model=nfet_01v8 spiceprefix=X}
T {10 x 2 um units, 3600 of them: about 580 pF. It alone carries the pre-drivers' edges above 400 MHz, where R1 holds the damped bank back. L is 2 um because a bank's channel resistance grows with L squared for the same charge. Its RC corner sits near 12 GHz at ss_hot, against 0.8 GHz at 8 um} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=80 spiceprefix=X}
T {30 x 30 um plates, 80 of them: about 145 pF, as much plate as M1 has gate} 60 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 120 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 0 180 0 0 {name=l6 lab=vss}
T {DAMPED} -200 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=110}
T {110 parallel 5.73 x 1 um units, 1.2 ohm with their heads: Q 1.21 at tt, where 1.0 ohm would give 1.40} 60 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 0 330 0 0 {name=l8 lab=damp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M2 W=10 L=4 nf=1 mult=3600 model=nfet_01v8 spiceprefix=X}
T {3600 units of 10 x 4 um: about 1.14 nF behind R1, twice the undamped bank so the damped branch holds the 100 to 400 MHz band where PRBS7 moves the pre-driver current. At 4 um the channel adds under 0.05 ohm to R1 at ss_hot, where 8 um would add 0.18} 60 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 450 0 0 {name=l10 lab=damp}
C {devices/lab_pin.sym} 20 420 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=160 spiceprefix=X}
T {160 plates over M2: about 290 pF} 60 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l14 lab=damp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l15 lab=vss}
