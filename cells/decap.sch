v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS gate area carries most of the charge, MIM stacks over it at no extra area} -200 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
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
