v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hipq_lf: second-order loop filter, one R-C1 branch and C2 a side; C1's nodes are ports for the pump's preset ties} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vcn}
C {iopin.sym} -400 80 0 0 {name=p4 lab=zp}
C {iopin.sym} -400 120 0 0 {name=p5 lab=zn}
C {iopin.sym} -400 160 0 0 {name=p3 lab=vss}
T {side p: R in series with C1, C2 beside them} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=Rp L=9.357 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=zp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {29.5 kOhm: 2 I R = 1.69 V gives the 1.3 MHz crossover with C2 beside R; same poly type and width as the pump's reference resistor, so I x R holds over corners} 60 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 210 0 0 {name=C1p model=cap_mim_m3_1 W=31.47 L=31.47 MF=13 spiceprefix=X}
C {lab_pin.sym} 0 180 0 0 {name=l4 lab=zp}
C {lab_pin.sym} 0 240 0 0 {name=l5 lab=vss}
T {C1 = 26 pF: zero at crossover / 6; 13 units of 2.0 pF (31.5 um square, bottom plate to vss)} 60 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 420 0 0 {name=C2p model=cap_mim_m3_1 W=20.71 L=20.71 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 0 450 0 0 {name=l7 lab=vss}
T {C2 = 0.87 pF = C1 / 30: pole near 5 x crossover, smooths the reset-pulse ripple} 60 375 0 0 0.2 0.2 {}
T {no wire estimate on vcp or zp here: the 20 fF between blocks sits once, in the driving cell (hipq_cp, Cw_vcp, Cw_zp)} 60 585 0 0 0.2 0.2 {}
T {side n: R in series with C1, C2 beside them} 440 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 0 0 0 {name=Rn L=9.357 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 460 -30 0 0 {name=l12 lab=vcn}
C {lab_pin.sym} 460 30 0 0 {name=l13 lab=zn}
C {lab_pin.sym} 440 0 0 0 {name=l14 lab=vss}
T {29.5 kOhm: 2 I R = 1.69 V gives the 1.3 MHz crossover with C2 beside R; same poly type and width as the pump's reference resistor, so I x R holds over corners} 520 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 210 0 0 {name=C1n model=cap_mim_m3_1 W=31.47 L=31.47 MF=13 spiceprefix=X}
C {lab_pin.sym} 460 180 0 0 {name=l15 lab=zn}
C {lab_pin.sym} 460 240 0 0 {name=l16 lab=vss}
T {C1 = 26 pF: zero at crossover / 6; 13 units of 2.0 pF (31.5 um square, bottom plate to vss)} 520 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 420 0 0 {name=C2n model=cap_mim_m3_1 W=20.71 L=20.71 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 390 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 460 450 0 0 {name=l18 lab=vss}
T {C2 = 0.87 pF = C1 / 30: pole near 5 x crossover, smooths the reset-pulse ripple} 520 375 0 0 0.2 0.2 {}
T {no wire estimate on vcn or zn here: the 20 fF between blocks sits once, in the driving cell (hipq_cp, Cw_vcn, Cw_zn)} 520 585 0 0 0.2 0.2 {}
