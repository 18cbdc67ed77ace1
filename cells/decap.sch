v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS gate area carries most of the charge, MIM stacks over it at no extra area} -200 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
T {UNDAMPED} -200 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=10 L=8 nf=1 mult=300 model=nfet_01v8 spiceprefix=X}
T {10 x 8 um units, 300 of them: about 200 pF, L kept at 8 um for a low channel ESR at the 2 GHz edge rate} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
T {30 x 30 um plates, 25 of them: about 45 pF over the MOS array} 60 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 120 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 0 180 0 0 {name=l6 lab=vss}
T {DAMPED} -200 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=5.73 L=1.0 model=res_high_po spiceprefix=X mult=55}
T {55 parallel 5.73 x 1 um units, 2.4 ohm with their heads: near the characteristic impedance of the 2 nH loop with the whole decoupling, so Q stays near 1} 60 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 0 330 0 0 {name=l8 lab=damp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M2 W=10 L=8 nf=1 mult=600 model=nfet_01v8 spiceprefix=X}
T {600 units as M1: about 400 pF behind R1} 60 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 450 0 0 {name=l10 lab=damp}
C {devices/lab_pin.sym} 20 420 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
T {50 plates over M2: about 90 pF} 60 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l14 lab=damp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l15 lab=vss}
