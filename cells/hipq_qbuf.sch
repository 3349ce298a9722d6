v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hipq_qbuf: four identical four-stage tapered CMOS buffers, one a phase, into the lane loads (20 fF wire + 4 x 200 fF).} -200 -1400 0 0 0.4 0.4 {}
T {Even number of inversions: ck0 follows ip, ck90 qp, ck180 in, ck270 qn. Each phase carries a tap inverter on its 2nd-stage output;} -200 -1360 0 0 0.4 0.4 {}
T {phase 0's tap feeds cdiv through its own driver, the other taps drive identical dummies, so all four phases see the same load.} -200 -1320 0 0 0.4 0.4 {}
T {Wire estimates: 3 fF on inner nets, 20 fF on every output port. tt, 800 MHz: 13.5 mW for all four phases with their loads and cdiv.} -200 -1280 0 0 0.4 0.4 {}
C {iopin.sym} -200 -1200 0 0 {name=p1 lab=vddd}
C {iopin.sym} -80 -1200 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -1200 0 0 {name=p3 lab=ip}
C {ipin.sym} 160 -1200 0 0 {name=p4 lab=in}
C {ipin.sym} 280 -1200 0 0 {name=p5 lab=qp}
C {ipin.sym} 400 -1200 0 0 {name=p6 lab=qn}
C {opin.sym} 520 -1200 0 0 {name=p7 lab=ck0}
C {opin.sym} 640 -1200 0 0 {name=p8 lab=ck90}
C {opin.sym} 760 -1200 0 0 {name=p9 lab=ck180}
C {opin.sym} 880 -1200 0 0 {name=p10 lab=ck270}
C {opin.sym} 1000 -1200 0 0 {name=p11 lab=cdiv}
T {phase 0: ip -> ck0} -200 -1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -960 0 0 {name=M1 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} -20 -960 0 0 {name=l2 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 -990 0 1 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -960 0 1 {name=l4 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -840 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -870 0 1 {name=l5 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} -20 -840 0 0 {name=l6 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 -810 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -840 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1.5/3.5 nf=1: first stage: 6 fF input (under the 10 fF the ring's first buffer may see); wide enough that its Vt mismatch costs < 1 ps} -40 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -960 0 0 {name=M3 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -930 0 1 {name=l9 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 680 -960 0 0 {name=l10 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 720 -990 0 1 {name=l11 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 720 -960 0 1 {name=l12 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -840 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -870 0 1 {name=l13 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 680 -840 0 0 {name=l14 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 720 -810 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -840 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4/10 nf=2: x2.8 taper} 660 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -960 0 0 {name=M5 L=0.15 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 1 {name=l17 sig_type=std_logic lab=n3_0}
C {lab_pin.sym} 1380 -960 0 0 {name=l18 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 1420 -990 0 1 {name=l19 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 -960 0 1 {name=l20 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -840 0 0 {name=M6 L=0.15 W=13 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -870 0 1 {name=l21 sig_type=std_logic lab=n3_0}
C {lab_pin.sym} 1380 -840 0 0 {name=l22 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 1420 -810 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -840 0 1 {name=l24 sig_type=std_logic lab=vss}
T {13/36 nf=4: x3.2 taper} 1360 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -960 0 0 {name=M7 L=0.15 W=120 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -930 0 1 {name=l25 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 2080 -960 0 0 {name=l26 sig_type=std_logic lab=n3_0}
C {lab_pin.sym} 2120 -990 0 1 {name=l27 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 -960 0 1 {name=l28 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -840 0 0 {name=M8 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -870 0 1 {name=l29 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 2080 -840 0 0 {name=l30 sig_type=std_logic lab=n3_0}
C {lab_pin.sym} 2120 -810 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -840 0 1 {name=l32 sig_type=std_logic lab=vss}
T {40/120 nf=8: drives 20 fF wire + 4 x 200 fF: fanout 4.3, 100 ps 10-90 edges; P/N 3 for equal rise and fall} 2060 -790 0 0 0.2 0.2 {}
C {capa.sym} 600 -650 0 0 {name=C1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 -680 0 0 {name=l33 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 600 -620 0 0 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 1300 -650 0 0 {name=C2 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 -680 0 0 {name=l35 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 1300 -620 0 0 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 2000 -650 0 0 {name=C3 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 -680 0 0 {name=l37 sig_type=std_logic lab=n3_0}
C {lab_pin.sym} 2000 -620 0 0 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 2700 -650 0 0 {name=C4 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2700 -680 0 0 {name=l39 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 2700 -620 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -630 0 0 {name=M9 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -600 0 1 {name=l41 sig_type=std_logic lab=t_0}
C {lab_pin.sym} 1380 -630 0 0 {name=l42 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 1420 -660 0 1 {name=l43 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 -630 0 1 {name=l44 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -510 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -540 0 1 {name=l45 sig_type=std_logic lab=t_0}
C {lab_pin.sym} 1380 -510 0 0 {name=l46 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 1420 -480 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -510 0 1 {name=l48 sig_type=std_logic lab=vss}
T {1/2.5 nf=1: matched tap on every phase (3.5 fF on the 2nd-stage output)} 1360 -460 0 0 0.2 0.2 {}
C {capa.sym} 1650 -400 0 0 {name=C5 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1650 -430 0 0 {name=l49 sig_type=std_logic lab=t_0}
C {lab_pin.sym} 1650 -370 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -630 0 0 {name=M11 L=0.15 W=7.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -600 0 1 {name=l51 sig_type=std_logic lab=cdiv}
C {lab_pin.sym} 2080 -630 0 0 {name=l52 sig_type=std_logic lab=t_0}
C {lab_pin.sym} 2120 -660 0 1 {name=l53 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 -630 0 1 {name=l54 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -510 0 0 {name=M12 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -540 0 1 {name=l55 sig_type=std_logic lab=cdiv}
C {lab_pin.sym} 2080 -510 0 0 {name=l56 sig_type=std_logic lab=t_0}
C {lab_pin.sym} 2120 -480 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -510 0 1 {name=l58 sig_type=std_logic lab=vss}
T {3/7.5 nf=2: cdiv driver; on the other phases an identical dummy so each tap sees the same load} 2060 -460 0 0 0.2 0.2 {}
C {capa.sym} 2350 -400 0 0 {name=C6 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2350 -430 0 0 {name=l59 sig_type=std_logic lab=cdiv}
C {lab_pin.sym} 2350 -370 0 0 {name=l60 sig_type=std_logic lab=vss}
T {phase 90: qp -> ck90} -200 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M13 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l61 sig_type=std_logic lab=n1_90}
C {lab_pin.sym} -20 -160 0 0 {name=l62 sig_type=std_logic lab=qp}
C {lab_pin.sym} 20 -190 0 1 {name=l63 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -160 0 1 {name=l64 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l65 sig_type=std_logic lab=n1_90}
C {lab_pin.sym} -20 -40 0 0 {name=l66 sig_type=std_logic lab=qp}
C {lab_pin.sym} 20 -10 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l68 sig_type=std_logic lab=vss}
T {1.5/3.5 nf=1: first stage: 6 fF input (under the 10 fF the ring's first buffer may see); wide enough that its Vt mismatch costs < 1 ps} -40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=M15 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l69 sig_type=std_logic lab=n2_90}
C {lab_pin.sym} 680 -160 0 0 {name=l70 sig_type=std_logic lab=n1_90}
C {lab_pin.sym} 720 -190 0 1 {name=l71 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 720 -160 0 1 {name=l72 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=M16 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l73 sig_type=std_logic lab=n2_90}
C {lab_pin.sym} 680 -40 0 0 {name=l74 sig_type=std_logic lab=n1_90}
C {lab_pin.sym} 720 -10 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -40 0 1 {name=l76 sig_type=std_logic lab=vss}
T {4/10 nf=2: x2.8 taper} 660 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -160 0 0 {name=M17 L=0.15 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l77 sig_type=std_logic lab=n3_90}
C {lab_pin.sym} 1380 -160 0 0 {name=l78 sig_type=std_logic lab=n2_90}
C {lab_pin.sym} 1420 -190 0 1 {name=l79 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 -160 0 1 {name=l80 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=M18 L=0.15 W=13 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l81 sig_type=std_logic lab=n3_90}
C {lab_pin.sym} 1380 -40 0 0 {name=l82 sig_type=std_logic lab=n2_90}
C {lab_pin.sym} 1420 -10 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -40 0 1 {name=l84 sig_type=std_logic lab=vss}
T {13/36 nf=4: x3.2 taper} 1360 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -160 0 0 {name=M19 L=0.15 W=120 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l85 sig_type=std_logic lab=ck90}
C {lab_pin.sym} 2080 -160 0 0 {name=l86 sig_type=std_logic lab=n3_90}
C {lab_pin.sym} 2120 -190 0 1 {name=l87 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 -160 0 1 {name=l88 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -40 0 0 {name=M20 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -70 0 1 {name=l89 sig_type=std_logic lab=ck90}
C {lab_pin.sym} 2080 -40 0 0 {name=l90 sig_type=std_logic lab=n3_90}
C {lab_pin.sym} 2120 -10 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -40 0 1 {name=l92 sig_type=std_logic lab=vss}
T {40/120 nf=8: drives 20 fF wire + 4 x 200 fF: fanout 4.3, 100 ps 10-90 edges; P/N 3 for equal rise and fall} 2060 10 0 0 0.2 0.2 {}
C {capa.sym} 600 150 0 0 {name=C7 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 120 0 0 {name=l93 sig_type=std_logic lab=n1_90}
C {lab_pin.sym} 600 180 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 1300 150 0 0 {name=C8 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 120 0 0 {name=l95 sig_type=std_logic lab=n2_90}
C {lab_pin.sym} 1300 180 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 2000 150 0 0 {name=C9 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 120 0 0 {name=l97 sig_type=std_logic lab=n3_90}
C {lab_pin.sym} 2000 180 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 2700 150 0 0 {name=C10 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2700 120 0 0 {name=l99 sig_type=std_logic lab=ck90}
C {lab_pin.sym} 2700 180 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 170 0 0 {name=M21 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 200 0 1 {name=l101 sig_type=std_logic lab=t_90}
C {lab_pin.sym} 1380 170 0 0 {name=l102 sig_type=std_logic lab=n2_90}
C {lab_pin.sym} 1420 140 0 1 {name=l103 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 170 0 1 {name=l104 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 290 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 260 0 1 {name=l105 sig_type=std_logic lab=t_90}
C {lab_pin.sym} 1380 290 0 0 {name=l106 sig_type=std_logic lab=n2_90}
C {lab_pin.sym} 1420 320 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 290 0 1 {name=l108 sig_type=std_logic lab=vss}
T {1/2.5 nf=1: matched tap on every phase (3.5 fF on the 2nd-stage output)} 1360 340 0 0 0.2 0.2 {}
C {capa.sym} 1650 400 0 0 {name=C11 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1650 370 0 0 {name=l109 sig_type=std_logic lab=t_90}
C {lab_pin.sym} 1650 430 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 170 0 0 {name=M23 L=0.15 W=7.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 200 0 1 {name=l111 sig_type=std_logic lab=d_90}
C {lab_pin.sym} 2080 170 0 0 {name=l112 sig_type=std_logic lab=t_90}
C {lab_pin.sym} 2120 140 0 1 {name=l113 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 170 0 1 {name=l114 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 290 0 0 {name=M24 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 260 0 1 {name=l115 sig_type=std_logic lab=d_90}
C {lab_pin.sym} 2080 290 0 0 {name=l116 sig_type=std_logic lab=t_90}
C {lab_pin.sym} 2120 320 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 290 0 1 {name=l118 sig_type=std_logic lab=vss}
T {3/7.5 nf=2: cdiv driver; on the other phases an identical dummy so each tap sees the same load} 2060 340 0 0 0.2 0.2 {}
C {capa.sym} 2350 400 0 0 {name=C12 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2350 370 0 0 {name=l119 sig_type=std_logic lab=d_90}
C {lab_pin.sym} 2350 430 0 0 {name=l120 sig_type=std_logic lab=vss}
T {phase 180: in -> ck180} -200 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M25 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l121 sig_type=std_logic lab=n1_180}
C {lab_pin.sym} -20 640 0 0 {name=l122 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 610 0 1 {name=l123 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 640 0 1 {name=l124 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l125 sig_type=std_logic lab=n1_180}
C {lab_pin.sym} -20 760 0 0 {name=l126 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 790 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 760 0 1 {name=l128 sig_type=std_logic lab=vss}
T {1.5/3.5 nf=1: first stage: 6 fF input (under the 10 fF the ring's first buffer may see); wide enough that its Vt mismatch costs < 1 ps} -40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=M27 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l129 sig_type=std_logic lab=n2_180}
C {lab_pin.sym} 680 640 0 0 {name=l130 sig_type=std_logic lab=n1_180}
C {lab_pin.sym} 720 610 0 1 {name=l131 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 720 640 0 1 {name=l132 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=M28 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l133 sig_type=std_logic lab=n2_180}
C {lab_pin.sym} 680 760 0 0 {name=l134 sig_type=std_logic lab=n1_180}
C {lab_pin.sym} 720 790 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 760 0 1 {name=l136 sig_type=std_logic lab=vss}
T {4/10 nf=2: x2.8 taper} 660 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=M29 L=0.15 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l137 sig_type=std_logic lab=n3_180}
C {lab_pin.sym} 1380 640 0 0 {name=l138 sig_type=std_logic lab=n2_180}
C {lab_pin.sym} 1420 610 0 1 {name=l139 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 640 0 1 {name=l140 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 0 {name=M30 L=0.15 W=13 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l141 sig_type=std_logic lab=n3_180}
C {lab_pin.sym} 1380 760 0 0 {name=l142 sig_type=std_logic lab=n2_180}
C {lab_pin.sym} 1420 790 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 760 0 1 {name=l144 sig_type=std_logic lab=vss}
T {13/36 nf=4: x3.2 taper} 1360 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=M31 L=0.15 W=120 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l145 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 2080 640 0 0 {name=l146 sig_type=std_logic lab=n3_180}
C {lab_pin.sym} 2120 610 0 1 {name=l147 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 640 0 1 {name=l148 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 760 0 0 {name=M32 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l149 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 2080 760 0 0 {name=l150 sig_type=std_logic lab=n3_180}
C {lab_pin.sym} 2120 790 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 760 0 1 {name=l152 sig_type=std_logic lab=vss}
T {40/120 nf=8: drives 20 fF wire + 4 x 200 fF: fanout 4.3, 100 ps 10-90 edges; P/N 3 for equal rise and fall} 2060 810 0 0 0.2 0.2 {}
C {capa.sym} 600 950 0 0 {name=C13 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 920 0 0 {name=l153 sig_type=std_logic lab=n1_180}
C {lab_pin.sym} 600 980 0 0 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 1300 950 0 0 {name=C14 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 920 0 0 {name=l155 sig_type=std_logic lab=n2_180}
C {lab_pin.sym} 1300 980 0 0 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} 2000 950 0 0 {name=C15 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 920 0 0 {name=l157 sig_type=std_logic lab=n3_180}
C {lab_pin.sym} 2000 980 0 0 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} 2700 950 0 0 {name=C16 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2700 920 0 0 {name=l159 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 2700 980 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 970 0 0 {name=M33 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1000 0 1 {name=l161 sig_type=std_logic lab=t_180}
C {lab_pin.sym} 1380 970 0 0 {name=l162 sig_type=std_logic lab=n2_180}
C {lab_pin.sym} 1420 940 0 1 {name=l163 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 970 0 1 {name=l164 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1090 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1060 0 1 {name=l165 sig_type=std_logic lab=t_180}
C {lab_pin.sym} 1380 1090 0 0 {name=l166 sig_type=std_logic lab=n2_180}
C {lab_pin.sym} 1420 1120 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1090 0 1 {name=l168 sig_type=std_logic lab=vss}
T {1/2.5 nf=1: matched tap on every phase (3.5 fF on the 2nd-stage output)} 1360 1140 0 0 0.2 0.2 {}
C {capa.sym} 1650 1200 0 0 {name=C17 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1650 1170 0 0 {name=l169 sig_type=std_logic lab=t_180}
C {lab_pin.sym} 1650 1230 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 970 0 0 {name=M35 L=0.15 W=7.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1000 0 1 {name=l171 sig_type=std_logic lab=d_180}
C {lab_pin.sym} 2080 970 0 0 {name=l172 sig_type=std_logic lab=t_180}
C {lab_pin.sym} 2120 940 0 1 {name=l173 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 970 0 1 {name=l174 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1090 0 0 {name=M36 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1060 0 1 {name=l175 sig_type=std_logic lab=d_180}
C {lab_pin.sym} 2080 1090 0 0 {name=l176 sig_type=std_logic lab=t_180}
C {lab_pin.sym} 2120 1120 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1090 0 1 {name=l178 sig_type=std_logic lab=vss}
T {3/7.5 nf=2: cdiv driver; on the other phases an identical dummy so each tap sees the same load} 2060 1140 0 0 0.2 0.2 {}
C {capa.sym} 2350 1200 0 0 {name=C18 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2350 1170 0 0 {name=l179 sig_type=std_logic lab=d_180}
C {lab_pin.sym} 2350 1230 0 0 {name=l180 sig_type=std_logic lab=vss}
T {phase 270: qn -> ck270} -200 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M37 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l181 sig_type=std_logic lab=n1_270}
C {lab_pin.sym} -20 1440 0 0 {name=l182 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 1410 0 1 {name=l183 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 1440 0 1 {name=l184 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M38 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l185 sig_type=std_logic lab=n1_270}
C {lab_pin.sym} -20 1560 0 0 {name=l186 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 1590 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l188 sig_type=std_logic lab=vss}
T {1.5/3.5 nf=1: first stage: 6 fF input (under the 10 fF the ring's first buffer may see); wide enough that its Vt mismatch costs < 1 ps} -40 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1440 0 0 {name=M39 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l189 sig_type=std_logic lab=n2_270}
C {lab_pin.sym} 680 1440 0 0 {name=l190 sig_type=std_logic lab=n1_270}
C {lab_pin.sym} 720 1410 0 1 {name=l191 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 720 1440 0 1 {name=l192 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1560 0 0 {name=M40 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1530 0 1 {name=l193 sig_type=std_logic lab=n2_270}
C {lab_pin.sym} 680 1560 0 0 {name=l194 sig_type=std_logic lab=n1_270}
C {lab_pin.sym} 720 1590 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1560 0 1 {name=l196 sig_type=std_logic lab=vss}
T {4/10 nf=2: x2.8 taper} 660 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1440 0 0 {name=M41 L=0.15 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l197 sig_type=std_logic lab=n3_270}
C {lab_pin.sym} 1380 1440 0 0 {name=l198 sig_type=std_logic lab=n2_270}
C {lab_pin.sym} 1420 1410 0 1 {name=l199 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 1440 0 1 {name=l200 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1560 0 0 {name=M42 L=0.15 W=13 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 1 {name=l201 sig_type=std_logic lab=n3_270}
C {lab_pin.sym} 1380 1560 0 0 {name=l202 sig_type=std_logic lab=n2_270}
C {lab_pin.sym} 1420 1590 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1560 0 1 {name=l204 sig_type=std_logic lab=vss}
T {13/36 nf=4: x3.2 taper} 1360 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1440 0 0 {name=M43 L=0.15 W=120 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l205 sig_type=std_logic lab=ck270}
C {lab_pin.sym} 2080 1440 0 0 {name=l206 sig_type=std_logic lab=n3_270}
C {lab_pin.sym} 2120 1410 0 1 {name=l207 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 1440 0 1 {name=l208 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=M44 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l209 sig_type=std_logic lab=ck270}
C {lab_pin.sym} 2080 1560 0 0 {name=l210 sig_type=std_logic lab=n3_270}
C {lab_pin.sym} 2120 1590 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1560 0 1 {name=l212 sig_type=std_logic lab=vss}
T {40/120 nf=8: drives 20 fF wire + 4 x 200 fF: fanout 4.3, 100 ps 10-90 edges; P/N 3 for equal rise and fall} 2060 1610 0 0 0.2 0.2 {}
C {capa.sym} 600 1750 0 0 {name=C19 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1720 0 0 {name=l213 sig_type=std_logic lab=n1_270}
C {lab_pin.sym} 600 1780 0 0 {name=l214 sig_type=std_logic lab=vss}
C {capa.sym} 1300 1750 0 0 {name=C20 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 1720 0 0 {name=l215 sig_type=std_logic lab=n2_270}
C {lab_pin.sym} 1300 1780 0 0 {name=l216 sig_type=std_logic lab=vss}
C {capa.sym} 2000 1750 0 0 {name=C21 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 1720 0 0 {name=l217 sig_type=std_logic lab=n3_270}
C {lab_pin.sym} 2000 1780 0 0 {name=l218 sig_type=std_logic lab=vss}
C {capa.sym} 2700 1750 0 0 {name=C22 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2700 1720 0 0 {name=l219 sig_type=std_logic lab=ck270}
C {lab_pin.sym} 2700 1780 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1770 0 0 {name=M45 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1800 0 1 {name=l221 sig_type=std_logic lab=t_270}
C {lab_pin.sym} 1380 1770 0 0 {name=l222 sig_type=std_logic lab=n2_270}
C {lab_pin.sym} 1420 1740 0 1 {name=l223 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1420 1770 0 1 {name=l224 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1890 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1860 0 1 {name=l225 sig_type=std_logic lab=t_270}
C {lab_pin.sym} 1380 1890 0 0 {name=l226 sig_type=std_logic lab=n2_270}
C {lab_pin.sym} 1420 1920 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1890 0 1 {name=l228 sig_type=std_logic lab=vss}
T {1/2.5 nf=1: matched tap on every phase (3.5 fF on the 2nd-stage output)} 1360 1940 0 0 0.2 0.2 {}
C {capa.sym} 1650 2000 0 0 {name=C23 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1650 1970 0 0 {name=l229 sig_type=std_logic lab=t_270}
C {lab_pin.sym} 1650 2030 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1770 0 0 {name=M47 L=0.15 W=7.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1800 0 1 {name=l231 sig_type=std_logic lab=d_270}
C {lab_pin.sym} 2080 1770 0 0 {name=l232 sig_type=std_logic lab=t_270}
C {lab_pin.sym} 2120 1740 0 1 {name=l233 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 1770 0 1 {name=l234 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1890 0 0 {name=M48 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1860 0 1 {name=l235 sig_type=std_logic lab=d_270}
C {lab_pin.sym} 2080 1890 0 0 {name=l236 sig_type=std_logic lab=t_270}
C {lab_pin.sym} 2120 1920 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1890 0 1 {name=l238 sig_type=std_logic lab=vss}
T {3/7.5 nf=2: cdiv driver; on the other phases an identical dummy so each tap sees the same load} 2060 1940 0 0 0.2 0.2 {}
C {capa.sym} 2350 2000 0 0 {name=C24 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2350 1970 0 0 {name=l239 sig_type=std_logic lab=d_270}
C {lab_pin.sym} 2350 2030 0 0 {name=l240 sig_type=std_logic lab=vss}
