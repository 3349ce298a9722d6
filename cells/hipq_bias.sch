v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hipq_bias: beta-multiplier bias, start-up, enable, current-good flag (ok)} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_cp}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_cmfb}
C {opin.sym} -400 200 0 0 {name=p6 lab=ok}
T {core: M1 (1 unit) and M2 (4 units) over R, pfet mirror M3/M4 forces equal currents} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {core unit, W/L = 1: Vov about 0.3 V at 10 uA; L = 2 for matching and output resistance} 60 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 130 0 0 {name=M2 L=2 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 100 0 0 {name=l5 lab=pg}
C {lab_pin.sym} -20 130 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 20 160 0 0 {name=l7 lab=s}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
T {K = 4 units: I = (1 - 1/sqrt K)^2 x 2 / (beta R^2) = 10 uA} 60 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 260 0 0 {name=R1 L=25 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l9 lab=s}
C {lab_pin.sym} 0 290 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l11 lab=vss}
T {about 12 kOhm of high_po (325 ohm/sq): its small tempco keeps I within 5 % over the corners} 60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 390 0 0 {name=M3 L=1 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l12 lab=ng}
C {lab_pin.sym} -20 390 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 20 360 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 20 390 0 0 {name=l15 lab=vdda}
T {mirror unit, W/L = 8 (4 x 2/1): |Vth| is near 1 V, so a wide device keeps Vsg near 1.15 V for headroom at 1.71 V} 60 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M4 L=1 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l16 lab=pg}
C {lab_pin.sym} -20 520 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 20 490 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 20 520 0 0 {name=l19 lab=vdda}
T {mirror diode on the resistor branch (the stable orientation)} 60 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=M5 L=1 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 680 0 0 {name=l20 lab=ib_cp}
C {lab_pin.sym} -20 650 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 20 620 0 0 {name=l22 lab=vdda}
C {lab_pin.sym} 20 650 0 0 {name=l23 lab=vdda}
T {1:1 copy: 10 uA into the pump's diode-connected nfet} 60 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M6 L=1 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l24 lab=ib_cmfb}
C {lab_pin.sym} -20 780 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 20 750 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} 20 780 0 0 {name=l27 lab=vdda}
T {1:1 copy: 10 uA into the CMFB amplifier's diode-connected nfet} 60 765 0 0 0.2 0.2 {}
T {start-up and enable: st is high while ng is low and pulls pg down; en low parks pg at vdda and ng, st at vss} 680 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l28 lab=st}
C {lab_pin.sym} 680 0 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 720 -30 0 0 {name=l30 lab=vdda}
C {lab_pin.sym} 720 0 0 0 {name=l31 lab=vdda}
T {weak pull-up of the start-up sense (under 1 uA), on only with en high} 760 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 130 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 100 0 0 {name=l32 lab=st}
C {lab_pin.sym} 680 130 0 0 {name=l33 lab=ng}
C {lab_pin.sym} 720 160 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 720 130 0 0 {name=l35 lab=vss}
T {senses ng: once the core runs it holds st near 0, so MS3 is off} 760 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MS3 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l36 lab=pg}
C {lab_pin.sym} 680 260 0 0 {name=l37 lab=st}
C {lab_pin.sym} 720 290 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 720 260 0 0 {name=l39 lab=vss}
T {kick: pulls pg down while the core is off; weak (L = 8) so the first current overshoots by less than 50 %} 760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 390 0 0 {name=ME1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 420 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 680 390 0 0 {name=l41 lab=en}
C {lab_pin.sym} 720 360 0 0 {name=l42 lab=vdda}
C {lab_pin.sym} 720 390 0 0 {name=l43 lab=vdda}
T {en low: pg to vdda, every pfet of the cell off} 760 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=ME2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l44 lab=ng}
C {lab_pin.sym} 680 520 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 720 550 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 720 520 0 0 {name=l47 lab=vss}
T {en low: ng to vss} 760 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 650 0 0 {name=ME3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 620 0 0 {name=l48 lab=st}
C {lab_pin.sym} 680 650 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 720 680 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 720 650 0 0 {name=l51 lab=vss}
T {en low: start-up sense held low} 760 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 780 0 0 {name=ME4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 810 0 0 {name=l52 lab=cmp}
C {lab_pin.sym} 680 780 0 0 {name=l53 lab=en}
C {lab_pin.sym} 720 750 0 0 {name=l54 lab=vdda}
C {lab_pin.sym} 720 780 0 0 {name=l55 lab=vdda}
T {en low: comparator node parked high (not ok)} 760 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 910 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 940 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 680 910 0 0 {name=l57 lab=en}
C {lab_pin.sym} 720 880 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 720 910 0 0 {name=l59 lab=vdda}
T {en inverter} 760 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1040 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 680 1040 0 0 {name=l61 lab=en}
C {lab_pin.sym} 720 1070 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 720 1040 0 0 {name=l63 lab=vss}
T {en inverter} 760 1025 0 0 0.2 0.2 {}
T {current-good: 1.25 I through a replica of M2 and R as a diode; M9, a copy of M1, sinks more than 1.25 I only once I > 0.8 of final} 1380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M7 L=1 W=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l64 lab=nr}
C {lab_pin.sym} 1380 0 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 1420 -30 0 0 {name=l66 lab=vdda}
C {lab_pin.sym} 1420 0 0 0 {name=l67 lab=vdda}
T {5 units: 1.25 I into the replica} 1460 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 130 0 0 {name=M10 L=2 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 100 0 0 {name=l68 lab=nr}
C {lab_pin.sym} 1380 130 0 0 {name=l69 lab=nr}
C {lab_pin.sym} 1420 160 0 0 {name=l70 lab=sr}
C {lab_pin.sym} 1420 130 0 0 {name=l71 lab=vss}
T {replica of M2, diode-connected} 1460 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 260 0 0 {name=R2 L=25 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 230 0 0 {name=l72 lab=sr}
C {lab_pin.sym} 1400 290 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1380 260 0 0 {name=l74 lab=vss}
T {replica of R1} 1460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 390 0 0 {name=M9 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 360 0 0 {name=l75 lab=cmp}
C {lab_pin.sym} 1380 390 0 0 {name=l76 lab=nr}
C {lab_pin.sym} 1420 420 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1420 390 0 0 {name=l78 lab=vss}
T {copy of M1 on the replica's gate: pulls cmp low once 1.25 I exceeds the core's fixed point} 1460 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 520 0 0 {name=M8 L=1 W=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 550 0 0 {name=l79 lab=cmp}
C {lab_pin.sym} 1380 520 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 1420 490 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 1420 520 0 0 {name=l82 lab=vdda}
T {5 units: 1.25 I against M9; during start-up nr lags, so cmp stays high (not ok)} 1460 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 650 0 0 {name=M11 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 680 0 0 {name=l83 lab=okr}
C {lab_pin.sym} 1380 650 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 1420 620 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 1420 650 0 0 {name=l86 lab=vdda}
T {1 unit: 2.5 uA raises okr only while the core carries current} 1460 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l87 lab=okr}
C {lab_pin.sym} 1380 780 0 0 {name=l88 lab=cmp}
C {lab_pin.sym} 1420 810 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1420 780 0 0 {name=l90 lab=vss}
T {cmp high (current short of 80 %): okr low} 1460 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 910 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 880 0 0 {name=l91 lab=okr}
C {lab_pin.sym} 1380 910 0 0 {name=l92 lab=enb}
C {lab_pin.sym} 1420 940 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1420 910 0 0 {name=l94 lab=vss}
T {en low: okr low} 1460 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=M14 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 0 {name=l95 lab=okr}
C {lab_pin.sym} 1380 1040 0 0 {name=l96 lab=pg}
C {lab_pin.sym} 1420 1070 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1420 1040 0 0 {name=l98 lab=vss}
T {power-up keeper: pg follows vdda while the core is off, holding okr low; under 0.3 uA once running} 1460 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1170 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1140 0 0 {name=l99 lab=okr}
C {lab_pin.sym} 1400 1200 0 0 {name=l100 lab=vss}
T {about 55 fF: with 2.5 uA, ok rises about 20 ns after the current is good, once the start-up overshoot has settled} 1460 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1300 0 0 {name=MI3P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 0 {name=l101 lab=okb}
C {lab_pin.sym} 1380 1300 0 0 {name=l102 lab=okr}
C {lab_pin.sym} 1420 1270 0 0 {name=l103 lab=vdda}
C {lab_pin.sym} 1420 1300 0 0 {name=l104 lab=vdda}
T {lvt (|Vth| 0.4 V): conducts from a 0.5 V supply, before any 01v8 pfet, so ok stays low through a supply ramp} 1460 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1430 0 0 {name=MI3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1400 0 0 {name=l105 lab=okb}
C {lab_pin.sym} 1380 1430 0 0 {name=l106 lab=okr}
C {lab_pin.sym} 1420 1460 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1420 1430 0 0 {name=l108 lab=vss}
T {ok inverter} 1460 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1560 0 0 {name=MI4P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1590 0 0 {name=l109 lab=ok}
C {lab_pin.sym} 1380 1560 0 0 {name=l110 lab=okb}
C {lab_pin.sym} 1420 1530 0 0 {name=l111 lab=vdda}
C {lab_pin.sym} 1420 1560 0 0 {name=l112 lab=vdda}
T {ok driver: 20 fF of wire and a logic input} 1460 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1690 0 0 {name=MI4N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1660 0 0 {name=l113 lab=ok}
C {lab_pin.sym} 1380 1690 0 0 {name=l114 lab=okb}
C {lab_pin.sym} 1420 1720 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1420 1690 0 0 {name=l116 lab=vss}
T {ok driver} 1460 1675 0 0 0.2 0.2 {}
T {estimated wire capacitance: 20 fF on the output ports, 3 fF on inner nets} 2080 -120 0 0 0.3 0.3 {}
C {capa.sym} 2100 0 0 0 {name=Cw_ib_cp m=1 value=20f}
C {lab_pin.sym} 2100 -30 0 0 {name=l117 lab=ib_cp}
C {lab_pin.sym} 2100 30 0 0 {name=l118 lab=vss}
T {wire estimate: port between blocks} 2160 -15 0 0 0.2 0.2 {}
C {capa.sym} 2100 130 0 0 {name=Cw_ib_cmfb m=1 value=20f}
C {lab_pin.sym} 2100 100 0 0 {name=l119 lab=ib_cmfb}
C {lab_pin.sym} 2100 160 0 0 {name=l120 lab=vss}
T {wire estimate: port between blocks} 2160 115 0 0 0.2 0.2 {}
C {capa.sym} 2100 260 0 0 {name=Cw_ok m=1 value=20f}
C {lab_pin.sym} 2100 230 0 0 {name=l121 lab=ok}
C {lab_pin.sym} 2100 290 0 0 {name=l122 lab=vss}
T {wire estimate: port between blocks} 2160 245 0 0 0.2 0.2 {}
C {capa.sym} 2100 390 0 0 {name=Cw_enb m=1 value=3f}
C {lab_pin.sym} 2100 360 0 0 {name=l123 lab=enb}
C {lab_pin.sym} 2100 420 0 0 {name=l124 lab=vss}
T {wire estimate: inner net} 2160 375 0 0 0.2 0.2 {}
C {capa.sym} 2100 520 0 0 {name=Cw_ng m=1 value=3f}
C {lab_pin.sym} 2100 490 0 0 {name=l125 lab=ng}
C {lab_pin.sym} 2100 550 0 0 {name=l126 lab=vss}
T {wire estimate: inner net} 2160 505 0 0 0.2 0.2 {}
C {capa.sym} 2100 650 0 0 {name=Cw_pg m=1 value=3f}
C {lab_pin.sym} 2100 620 0 0 {name=l127 lab=pg}
C {lab_pin.sym} 2100 680 0 0 {name=l128 lab=vss}
T {wire estimate: inner net} 2160 635 0 0 0.2 0.2 {}
C {capa.sym} 2100 780 0 0 {name=Cw_s m=1 value=3f}
C {lab_pin.sym} 2100 750 0 0 {name=l129 lab=s}
C {lab_pin.sym} 2100 810 0 0 {name=l130 lab=vss}
T {wire estimate: inner net} 2160 765 0 0 0.2 0.2 {}
C {capa.sym} 2100 910 0 0 {name=Cw_st m=1 value=3f}
C {lab_pin.sym} 2100 880 0 0 {name=l131 lab=st}
C {lab_pin.sym} 2100 940 0 0 {name=l132 lab=vss}
T {wire estimate: inner net} 2160 895 0 0 0.2 0.2 {}
C {capa.sym} 2100 1040 0 0 {name=Cw_nr m=1 value=3f}
C {lab_pin.sym} 2100 1010 0 0 {name=l133 lab=nr}
C {lab_pin.sym} 2100 1070 0 0 {name=l134 lab=vss}
T {wire estimate: inner net} 2160 1025 0 0 0.2 0.2 {}
C {capa.sym} 2100 1170 0 0 {name=Cw_sr m=1 value=3f}
C {lab_pin.sym} 2100 1140 0 0 {name=l135 lab=sr}
C {lab_pin.sym} 2100 1200 0 0 {name=l136 lab=vss}
T {wire estimate: inner net} 2160 1155 0 0 0.2 0.2 {}
C {capa.sym} 2100 1300 0 0 {name=Cw_cmp m=1 value=3f}
C {lab_pin.sym} 2100 1270 0 0 {name=l137 lab=cmp}
C {lab_pin.sym} 2100 1330 0 0 {name=l138 lab=vss}
T {wire estimate: inner net} 2160 1285 0 0 0.2 0.2 {}
C {capa.sym} 2100 1430 0 0 {name=Cw_okr m=1 value=3f}
C {lab_pin.sym} 2100 1400 0 0 {name=l139 lab=okr}
C {lab_pin.sym} 2100 1460 0 0 {name=l140 lab=vss}
T {wire estimate: inner net} 2160 1415 0 0 0.2 0.2 {}
C {capa.sym} 2100 1560 0 0 {name=Cw_okb m=1 value=3f}
C {lab_pin.sym} 2100 1530 0 0 {name=l141 lab=okb}
C {lab_pin.sym} 2100 1590 0 0 {name=l142 lab=vss}
T {wire estimate: inner net} 2160 1545 0 0 0.2 0.2 {}
