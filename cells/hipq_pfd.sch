v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hipq_pfd: tri-state PFD of two dynamic flops with D = 1 and an OAI reset with an RC delay; wide (XOR timer, SR flag) and stuck (timer, latch)} 0 -420 0 0 0.4 0.4 {}
T {Each flop: A is armed (precharged) while its clock is low; the clock's rising edge pulls B low through the clock and A devices, so Q = !B rises. rst high pulls A low, so B rises and Q falls; A stays low until the clock falls again (edge-triggered).} 0 -360 0 0 0.25 0.25 {}
T {rst0 = !((ub + db) en sl): both flops set, en low, or stuck (sl = !stuck while en is high). An RC of kit poly into an nfet gate sets part of the 150-300 ps reset pulse, so that it spreads less over the corners than gates alone.} 0 -330 0 0 0.25 0.25 {}
T {wide: tw (precharged while both flops are clear) falls through R while exactly one flop is set (the XOR of up and dn) and holds while both are set; wd = tw past its threshold. The flag node fn is set at once by wd and cleared in the both-set window when wd is low, or by en low: wide tells whether the last up-dn difference outlasted about 0.4 ns.} 0 -300 0 0 0.25 0.25 {}
T {stuck: ts follows wd through a long RC; past its threshold with arm high it sets the latch (sl, stuck) that en low alone clears; sl low holds the reset, so up and dn stay low.} 0 -270 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=arm}
C {opin.sym} -400 240 0 0 {name=p7 lab=up}
C {opin.sym} -400 280 0 0 {name=p8 lab=upb}
C {opin.sym} -400 320 0 0 {name=p9 lab=dn}
C {opin.sym} -400 360 0 0 {name=p10 lab=dnb}
C {opin.sym} -400 400 0 0 {name=p11 lab=wide}
C {opin.sym} -400 440 0 0 {name=p12 lab=stuck}
T {flop U (ref): A = ua, B = ub, Q = qu} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MUA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=lMUA1d lab=ua1}
C {lab_pin.sym} -20 0 0 0 {name=lMUA1g lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=lMUA1s lab=vddd}
C {lab_pin.sym} 20 0 0 0 {name=lMUA1b lab=vddd}
T {off while rst is high, so the reset never fights the precharge} 60 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MUA2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMUA2d lab=ua}
C {lab_pin.sym} -20 140 0 0 {name=lMUA2g lab=ref}
C {lab_pin.sym} 20 110 0 0 {name=lMUA2s lab=ua1}
C {lab_pin.sym} 20 140 0 0 {name=lMUA2b lab=vddd}
T {arms A while ref is low: 10 ns to do it, minimum} 60 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MUAN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=lMUANd lab=ua}
C {lab_pin.sym} -20 280 0 0 {name=lMUANg lab=rst}
C {lab_pin.sym} 20 310 0 0 {name=lMUANs lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=lMUANb lab=vss}
T {reset: 2 um pulls A down within 30 ps of rst (in the reset loop)} 60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MUBP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=lMUBPd lab=ub}
C {lab_pin.sym} -20 420 0 0 {name=lMUBPg lab=ua}
C {lab_pin.sym} 20 390 0 0 {name=lMUBPs lab=vddd}
C {lab_pin.sym} 20 420 0 0 {name=lMUBPb lab=vddd}
T {raises B once A falls; 4 um: B's rise ends up's pulse (in the reset loop)} 60 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MUBN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=lMUBN2d lab=ub}
C {lab_pin.sym} -20 560 0 0 {name=lMUBN2g lab=ref}
C {lab_pin.sym} 20 590 0 0 {name=lMUBN2s lab=um}
C {lab_pin.sym} 20 560 0 0 {name=lMUBN2b lab=vss}
T {clock device on top: um never shares charge with B when A rises, so B needs no keeper} 60 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MUBN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=lMUBN1d lab=um}
C {lab_pin.sym} -20 700 0 0 {name=lMUBN1g lab=ua}
C {lab_pin.sym} 20 730 0 0 {name=lMUBN1s lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=lMUBN1b lab=vss}
T {armed A lets the edge through; 1.5 um pair: B falls in 25 ps} 60 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MUQP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=lMUQPd lab=qu}
C {lab_pin.sym} -20 840 0 0 {name=lMUQPg lab=ub}
C {lab_pin.sym} 20 810 0 0 {name=lMUQPs lab=vddd}
C {lab_pin.sym} 20 840 0 0 {name=lMUQPb lab=vddd}
T {Q = !B: drives the output taper, the pass gate and the wide timer} 60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MUQN L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=lMUQNd lab=qu}
C {lab_pin.sym} -20 980 0 0 {name=lMUQNg lab=ub}
C {lab_pin.sym} 20 1010 0 0 {name=lMUQNs lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=lMUQNb lab=vss}
T {half the pfet} 60 965 0 0 0.2 0.2 {}
T {flop D (fb): the mirror of flop U} 580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MDA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=lMDA1d lab=da1}
C {lab_pin.sym} 580 0 0 0 {name=lMDA1g lab=rst}
C {lab_pin.sym} 620 -30 0 0 {name=lMDA1s lab=vddd}
C {lab_pin.sym} 620 0 0 0 {name=lMDA1b lab=vddd}
T {as MUA1} 660 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=MDA2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=lMDA2d lab=da}
C {lab_pin.sym} 580 140 0 0 {name=lMDA2g lab=fb}
C {lab_pin.sym} 620 110 0 0 {name=lMDA2s lab=da1}
C {lab_pin.sym} 620 140 0 0 {name=lMDA2b lab=vddd}
T {as MUA2: arms while fb is low (fb's pulse is one ring period long)} 660 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=MDAN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 250 0 0 {name=lMDANd lab=da}
C {lab_pin.sym} 580 280 0 0 {name=lMDANg lab=rst}
C {lab_pin.sym} 620 310 0 0 {name=lMDANs lab=vss}
C {lab_pin.sym} 620 280 0 0 {name=lMDANb lab=vss}
T {as MUAN} 660 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MDBP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=lMDBPd lab=db}
C {lab_pin.sym} 580 420 0 0 {name=lMDBPg lab=da}
C {lab_pin.sym} 620 390 0 0 {name=lMDBPs lab=vddd}
C {lab_pin.sym} 620 420 0 0 {name=lMDBPb lab=vddd}
T {as MUBP} 660 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MDBN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=lMDBN2d lab=db}
C {lab_pin.sym} 580 560 0 0 {name=lMDBN2g lab=fb}
C {lab_pin.sym} 620 590 0 0 {name=lMDBN2s lab=dm}
C {lab_pin.sym} 620 560 0 0 {name=lMDBN2b lab=vss}
T {as MUBN2} 660 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MDBN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=lMDBN1d lab=dm}
C {lab_pin.sym} 580 700 0 0 {name=lMDBN1g lab=da}
C {lab_pin.sym} 620 730 0 0 {name=lMDBN1s lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=lMDBN1b lab=vss}
T {as MUBN1} 660 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 840 0 0 {name=MDQP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=lMDQPd lab=qd}
C {lab_pin.sym} 580 840 0 0 {name=lMDQPg lab=db}
C {lab_pin.sym} 620 810 0 0 {name=lMDQPs lab=vddd}
C {lab_pin.sym} 620 840 0 0 {name=lMDQPb lab=vddd}
T {as MUQP} 660 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 980 0 0 {name=MDQN L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 950 0 0 {name=lMDQNd lab=qd}
C {lab_pin.sym} 580 980 0 0 {name=lMDQNg lab=db}
C {lab_pin.sym} 620 1010 0 0 {name=lMDQNs lab=vss}
C {lab_pin.sym} 620 980 0 0 {name=lMDQNb lab=vss}
T {as MUQN} 660 965 0 0 0.2 0.2 {}
T {outputs up, upb: two inverters to up; a pass gate standing for the first inverter, then one to upb, so both outputs are two stages from qu and cross within 7 ps at every corner} 1180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MUIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=lMUIPd lab=uq2}
C {lab_pin.sym} 1180 0 0 0 {name=lMUIPg lab=qu}
C {lab_pin.sym} 1220 -30 0 0 {name=lMUIPs lab=vddd}
C {lab_pin.sym} 1220 0 0 0 {name=lMUIPb lab=vddd}
T {taper; 2 um makes up's fall meet upb's rise} 1260 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=MUIN L=0.15 W=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 110 0 0 {name=lMUINd lab=uq2}
C {lab_pin.sym} 1180 140 0 0 {name=lMUINg lab=qu}
C {lab_pin.sym} 1220 170 0 0 {name=lMUINs lab=vss}
C {lab_pin.sym} 1220 140 0 0 {name=lMUINb lab=vss}
T {1.1 um makes up's rise meet upb's fall} 1260 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=MUOP L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 310 0 0 {name=lMUOPd lab=up}
C {lab_pin.sym} 1180 280 0 0 {name=lMUOPg lab=uq2}
C {lab_pin.sym} 1220 250 0 0 {name=lMUOPs lab=vddd}
C {lab_pin.sym} 1220 280 0 0 {name=lMUOPb lab=vddd}
T {drives the pump's NAND input and 20 fF of wire: 85 ps rise (20-80 %) at tt} 1260 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MUON L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=lMUONd lab=up}
C {lab_pin.sym} 1180 420 0 0 {name=lMUONg lab=uq2}
C {lab_pin.sym} 1220 450 0 0 {name=lMUONs lab=vss}
C {lab_pin.sym} 1220 420 0 0 {name=lMUONb lab=vss}
T {56 ps fall at tt} 1260 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MUTN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=lMUTNd lab=qu}
C {lab_pin.sym} 1180 560 0 0 {name=lMUTNg lab=vddd}
C {lab_pin.sym} 1220 590 0 0 {name=lMUTNs lab=uqp}
C {lab_pin.sym} 1220 560 0 0 {name=lMUTNb lab=vss}
T {always-on pass gate: the delay of one inverter without inverting} 1260 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MUTP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 730 0 0 {name=lMUTPd lab=uqp}
C {lab_pin.sym} 1180 700 0 0 {name=lMUTPg lab=vss}
C {lab_pin.sym} 1220 670 0 0 {name=lMUTPs lab=qu}
C {lab_pin.sym} 1220 700 0 0 {name=lMUTPb lab=vddd}
T {its pfet, twice the nfet} 1260 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 840 0 0 {name=MUOBP L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=lMUOBPd lab=upb}
C {lab_pin.sym} 1180 840 0 0 {name=lMUOBPg lab=uqp}
C {lab_pin.sym} 1220 810 0 0 {name=lMUOBPs lab=vddd}
C {lab_pin.sym} 1220 840 0 0 {name=lMUOBPb lab=vddd}
T {drives the pump's NOR input and 20 fF; as MUOP} 1260 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 980 0 0 {name=MUOBN L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 950 0 0 {name=lMUOBNd lab=upb}
C {lab_pin.sym} 1180 980 0 0 {name=lMUOBNg lab=uqp}
C {lab_pin.sym} 1220 1010 0 0 {name=lMUOBNs lab=vss}
C {lab_pin.sym} 1220 980 0 0 {name=lMUOBNb lab=vss}
T {as MUON} 1260 965 0 0 0.2 0.2 {}
T {outputs dn, dnb: the mirror of up, upb} 1780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MDIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=lMDIPd lab=dq2}
C {lab_pin.sym} 1780 0 0 0 {name=lMDIPg lab=qd}
C {lab_pin.sym} 1820 -30 0 0 {name=lMDIPs lab=vddd}
C {lab_pin.sym} 1820 0 0 0 {name=lMDIPb lab=vddd}
T {as MUIP} 1860 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=MDIN L=0.15 W=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 110 0 0 {name=lMDINd lab=dq2}
C {lab_pin.sym} 1780 140 0 0 {name=lMDINg lab=qd}
C {lab_pin.sym} 1820 170 0 0 {name=lMDINs lab=vss}
C {lab_pin.sym} 1820 140 0 0 {name=lMDINb lab=vss}
T {as MUIN} 1860 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 280 0 0 {name=MDOP L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 310 0 0 {name=lMDOPd lab=dn}
C {lab_pin.sym} 1780 280 0 0 {name=lMDOPg lab=dq2}
C {lab_pin.sym} 1820 250 0 0 {name=lMDOPs lab=vddd}
C {lab_pin.sym} 1820 280 0 0 {name=lMDOPb lab=vddd}
T {as MUOP} 1860 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 420 0 0 {name=MDON L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 390 0 0 {name=lMDONd lab=dn}
C {lab_pin.sym} 1780 420 0 0 {name=lMDONg lab=dq2}
C {lab_pin.sym} 1820 450 0 0 {name=lMDONs lab=vss}
C {lab_pin.sym} 1820 420 0 0 {name=lMDONb lab=vss}
T {as MUON} 1860 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=MDTN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=lMDTNd lab=qd}
C {lab_pin.sym} 1780 560 0 0 {name=lMDTNg lab=vddd}
C {lab_pin.sym} 1820 590 0 0 {name=lMDTNs lab=dqp}
C {lab_pin.sym} 1820 560 0 0 {name=lMDTNb lab=vss}
T {as MUTN} 1860 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MDTP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 730 0 0 {name=lMDTPd lab=dqp}
C {lab_pin.sym} 1780 700 0 0 {name=lMDTPg lab=vss}
C {lab_pin.sym} 1820 670 0 0 {name=lMDTPs lab=qd}
C {lab_pin.sym} 1820 700 0 0 {name=lMDTPb lab=vddd}
T {as MUTP} 1860 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 840 0 0 {name=MDOBP L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=lMDOBPd lab=dnb}
C {lab_pin.sym} 1780 840 0 0 {name=lMDOBPg lab=dqp}
C {lab_pin.sym} 1820 810 0 0 {name=lMDOBPs lab=vddd}
C {lab_pin.sym} 1820 840 0 0 {name=lMDOBPb lab=vddd}
T {as MUOBP} 1860 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 980 0 0 {name=MDOBN L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 950 0 0 {name=lMDOBNd lab=dnb}
C {lab_pin.sym} 1780 980 0 0 {name=lMDOBNg lab=dqp}
C {lab_pin.sym} 1820 1010 0 0 {name=lMDOBNs lab=vss}
C {lab_pin.sym} 1820 980 0 0 {name=lMDOBNb lab=vss}
T {as MUON} 1860 965 0 0 0.2 0.2 {}
T {reset: rst0 = !((ub + db) en sl), then an RC onto the flops' reset devices; en inverted for the stuck latch} 2380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MRN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=lMRN1d lab=rst0}
C {lab_pin.sym} 2380 0 0 0 {name=lMRN1g lab=ub}
C {lab_pin.sym} 2420 30 0 0 {name=lMRN1s lab=ro1}
C {lab_pin.sym} 2420 0 0 0 {name=lMRN1b lab=vss}
T {ends the reset when either flop clears; 1.5 um in a stack of three} 2460 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 140 0 0 {name=MRN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 110 0 0 {name=lMRN2d lab=rst0}
C {lab_pin.sym} 2380 140 0 0 {name=lMRN2g lab=db}
C {lab_pin.sym} 2420 170 0 0 {name=lMRN2s lab=ro1}
C {lab_pin.sym} 2420 140 0 0 {name=lMRN2b lab=vss}
T {as MRN1} 2460 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 280 0 0 {name=MRN3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 250 0 0 {name=lMRN3d lab=ro1}
C {lab_pin.sym} 2380 280 0 0 {name=lMRN3g lab=en}
C {lab_pin.sym} 2420 310 0 0 {name=lMRN3s lab=ro2}
C {lab_pin.sym} 2420 280 0 0 {name=lMRN3b lab=vss}
T {en low holds the reset} 2460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 420 0 0 {name=MRN4 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 390 0 0 {name=lMRN4d lab=ro2}
C {lab_pin.sym} 2380 420 0 0 {name=lMRN4g lab=sl}
C {lab_pin.sym} 2420 450 0 0 {name=lMRN4s lab=vss}
C {lab_pin.sym} 2420 420 0 0 {name=lMRN4b lab=vss}
T {stuck (sl low) holds the reset} 2460 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 560 0 0 {name=MRP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 590 0 0 {name=lMRP1d lab=rp1}
C {lab_pin.sym} 2380 560 0 0 {name=lMRP1g lab=ub}
C {lab_pin.sym} 2420 530 0 0 {name=lMRP1s lab=vddd}
C {lab_pin.sym} 2420 560 0 0 {name=lMRP1b lab=vddd}
T {starts the reset once both flops are set: ub on top here ...} 2460 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=MRP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 730 0 0 {name=lMRP2d lab=rst0}
C {lab_pin.sym} 2380 700 0 0 {name=lMRP2g lab=db}
C {lab_pin.sym} 2420 670 0 0 {name=lMRP2s lab=rp1}
C {lab_pin.sym} 2420 700 0 0 {name=lMRP2b lab=vddd}
T {... db below it} 2460 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 840 0 0 {name=MRP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=lMRP3d lab=rp2}
C {lab_pin.sym} 2380 840 0 0 {name=lMRP3g lab=db}
C {lab_pin.sym} 2420 810 0 0 {name=lMRP3s lab=vddd}
C {lab_pin.sym} 2420 840 0 0 {name=lMRP3b lab=vddd}
T {... and a mirrored stack, db on top: up-led and dn-led pulses match (one stack alone made them 22 ps apart)} 2460 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 980 0 0 {name=MRP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 0 {name=lMRP4d lab=rst0}
C {lab_pin.sym} 2380 980 0 0 {name=lMRP4g lab=ub}
C {lab_pin.sym} 2420 950 0 0 {name=lMRP4s lab=rp2}
C {lab_pin.sym} 2420 980 0 0 {name=lMRP4b lab=vddd}
T {ub below it} 2460 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1120 0 0 {name=MRP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1150 0 0 {name=lMRP5d lab=rst0}
C {lab_pin.sym} 2380 1120 0 0 {name=lMRP5g lab=en}
C {lab_pin.sym} 2420 1090 0 0 {name=lMRP5s lab=vddd}
C {lab_pin.sym} 2420 1120 0 0 {name=lMRP5b lab=vddd}
T {en low: reset, not timed} 2460 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1260 0 0 {name=MRP6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 0 {name=lMRP6d lab=rst0}
C {lab_pin.sym} 2380 1260 0 0 {name=lMRP6g lab=sl}
C {lab_pin.sym} 2420 1230 0 0 {name=lMRP6s lab=vddd}
C {lab_pin.sym} 2420 1260 0 0 {name=lMRP6b lab=vddd}
T {stuck: reset, not timed} 2460 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2400 1400 0 0 {name=RRST L=0.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1370 0 0 {name=lRRSTp lab=rst0}
C {lab_pin.sym} 2400 1430 0 0 {name=lRRSTm lab=rst}
C {lab_pin.sym} 2380 1400 0 0 {name=lRRSTb lab=vss}
T {reset delay R: 0.5 um of xhigh_po (about 1.6 kOhm); with MCRST and the four reset gates it sets about a quarter of the pulse, which moves less over the corners than gates: 203-227 ps at tt, 255-287 at ss_hot, 158-178 at ff_cold} 2460 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1540 0 0 {name=MCRST L=1 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1510 0 0 {name=lMCRSTd lab=vss}
C {lab_pin.sym} 2380 1540 0 0 {name=lMCRSTg lab=rst}
C {lab_pin.sym} 2420 1570 0 0 {name=lMCRSTs lab=vss}
C {lab_pin.sym} 2420 1540 0 0 {name=lMCRSTb lab=vss}
T {reset delay C: nfet gate 1.5/1 um (about 13 fF once inverted)} 2460 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1680 0 0 {name=MEP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1710 0 0 {name=lMEPd lab=enb}
C {lab_pin.sym} 2380 1680 0 0 {name=lMEPg lab=en}
C {lab_pin.sym} 2420 1650 0 0 {name=lMEPs lab=vddd}
C {lab_pin.sym} 2420 1680 0 0 {name=lMEPb lab=vddd}
T {enb for the stuck latch: static, minimum} 2460 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1820 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1790 0 0 {name=lMENd lab=enb}
C {lab_pin.sym} 2380 1820 0 0 {name=lMENg lab=en}
C {lab_pin.sym} 2420 1850 0 0 {name=lMENs lab=vss}
C {lab_pin.sym} 2420 1820 0 0 {name=lMENb lab=vss}
T {minimum} 2460 1805 0 0 0.2 0.2 {}
T {wide timer: tw precharged while both flops are clear, discharged through RW while exactly one is set, held while both are} 2980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MWN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=lMWN1d lab=wn1}
C {lab_pin.sym} 2980 0 0 0 {name=lMWN1g lab=qu}
C {lab_pin.sym} 3020 30 0 0 {name=lMWN1s lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=lMWN1b lab=vss}
T {up set and dn clear: discharges} 3060 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 140 0 0 {name=MWN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 110 0 0 {name=lMWN2d lab=wn}
C {lab_pin.sym} 2980 140 0 0 {name=lMWN2g lab=db}
C {lab_pin.sym} 3020 170 0 0 {name=lMWN2s lab=wn1}
C {lab_pin.sym} 3020 140 0 0 {name=lMWN2b lab=vss}
T {1 um pairs: RW sets the current} 3060 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 280 0 0 {name=MWN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 250 0 0 {name=lMWN3d lab=wn2}
C {lab_pin.sym} 2980 280 0 0 {name=lMWN3g lab=qd}
C {lab_pin.sym} 3020 310 0 0 {name=lMWN3s lab=vss}
C {lab_pin.sym} 3020 280 0 0 {name=lMWN3b lab=vss}
T {dn set and up clear: discharges} 3060 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 420 0 0 {name=MWN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 390 0 0 {name=lMWN4d lab=wn}
C {lab_pin.sym} 2980 420 0 0 {name=lMWN4g lab=ub}
C {lab_pin.sym} 3020 450 0 0 {name=lMWN4s lab=wn2}
C {lab_pin.sym} 3020 420 0 0 {name=lMWN4b lab=vss}
T {as MWN2} 3060 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3000 560 0 0 {name=RW L=2.85 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 530 0 0 {name=lRWp lab=tw}
C {lab_pin.sym} 3000 590 0 0 {name=lRWm lab=wn}
C {lab_pin.sym} 2980 560 0 0 {name=lRWb lab=vss}
T {wide delay R: 2.85 um of xhigh_po (about 9 kOhm); with MCW the threshold is 0.39 ns of XOR at tt} 3060 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=MCW L=1 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=lMCWd lab=vss}
C {lab_pin.sym} 2980 700 0 0 {name=lMCWg lab=tw}
C {lab_pin.sym} 3020 730 0 0 {name=lMCWs lab=vss}
C {lab_pin.sym} 3020 700 0 0 {name=lMCWb lab=vss}
T {wide delay C: nfet gate 3.5/1 um (about 30 fF), large beside the precharge stack's middle node so that up-led and dn-led thresholds match} 3060 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 840 0 0 {name=MWP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=lMWP1d lab=wp1}
C {lab_pin.sym} 2980 840 0 0 {name=lMWP1g lab=qu}
C {lab_pin.sym} 3020 810 0 0 {name=lMWP1s lab=vddd}
C {lab_pin.sym} 3020 840 0 0 {name=lMWP1b lab=vddd}
T {precharge while both flops are clear: minimum, 19 ns to do it} 3060 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 980 0 0 {name=MWP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1010 0 0 {name=lMWP2d lab=tw}
C {lab_pin.sym} 2980 980 0 0 {name=lMWP2g lab=qd}
C {lab_pin.sym} 3020 950 0 0 {name=lMWP2s lab=wp1}
C {lab_pin.sym} 3020 980 0 0 {name=lMWP2b lab=vddd}
T {minimum} 3060 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1120 0 0 {name=MWTP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1150 0 0 {name=lMWTPd lab=wd}
C {lab_pin.sym} 2980 1120 0 0 {name=lMWTPg lab=tw}
C {lab_pin.sym} 3020 1090 0 0 {name=lMWTPs lab=vddd}
C {lab_pin.sym} 3020 1120 0 0 {name=lMWTPb lab=vddd}
T {threshold of tw (about 0.85 V): wd high once the XOR has lasted past it; 2 um holds wd high through the flag's clear stack} 3060 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1260 0 0 {name=MWTN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1230 0 0 {name=lMWTNd lab=wd}
C {lab_pin.sym} 2980 1260 0 0 {name=lMWTNg lab=tw}
C {lab_pin.sym} 3020 1290 0 0 {name=lMWTNs lab=vss}
C {lab_pin.sym} 3020 1260 0 0 {name=lMWTNb lab=vss}
T {also drives the stuck timer's R} 3060 1245 0 0 0.2 0.2 {}
T {wide flag: fn low means wide; set at once by wd, cleared while both flops are set (ub and db low) if wd is low, or by en low; a weak keeper holds it} 3580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MFS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=lMFSd lab=fn}
C {lab_pin.sym} 3580 0 0 0 {name=lMFSg lab=wd}
C {lab_pin.sym} 3620 30 0 0 {name=lMFSs lab=vss}
C {lab_pin.sym} 3620 0 0 0 {name=lMFSb lab=vss}
T {set: overpowers the keeper at once} 3660 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 140 0 0 {name=MFC1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=lMFC1d lab=fk1}
C {lab_pin.sym} 3580 140 0 0 {name=lMFC1g lab=wd}
C {lab_pin.sym} 3620 110 0 0 {name=lMFC1s lab=vddd}
C {lab_pin.sym} 3620 140 0 0 {name=lMFC1b lab=vddd}
T {clear if wd is low: 4 um each, the stack must flip the flag within the 200 ps window (2 um did not)} 3660 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 280 0 0 {name=MFC2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 310 0 0 {name=lMFC2d lab=fk2}
C {lab_pin.sym} 3580 280 0 0 {name=lMFC2g lab=ub}
C {lab_pin.sym} 3620 250 0 0 {name=lMFC2s lab=fk1}
C {lab_pin.sym} 3620 280 0 0 {name=lMFC2b lab=vddd}
T {window: flop U set ...} 3660 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 420 0 0 {name=MFC3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 450 0 0 {name=lMFC3d lab=fn}
C {lab_pin.sym} 3580 420 0 0 {name=lMFC3g lab=db}
C {lab_pin.sym} 3620 390 0 0 {name=lMFC3s lab=fk2}
C {lab_pin.sym} 3620 420 0 0 {name=lMFC3b lab=vddd}
T {... and flop D set: the reset pulse} 3660 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 560 0 0 {name=MFE L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 590 0 0 {name=lMFEd lab=fn}
C {lab_pin.sym} 3580 560 0 0 {name=lMFEg lab=en}
C {lab_pin.sym} 3620 530 0 0 {name=lMFEs lab=vddd}
C {lab_pin.sym} 3620 560 0 0 {name=lMFEb lab=vddd}
T {en low clears the flag (tw is precharged then, so MFS is off)} 3660 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 700 0 0 {name=MFOP L=0.15 W=1.28 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 730 0 0 {name=lMFOPd lab=wide}
C {lab_pin.sym} 3580 700 0 0 {name=lMFOPg lab=fn}
C {lab_pin.sym} 3620 670 0 0 {name=lMFOPs lab=vddd}
C {lab_pin.sym} 3620 700 0 0 {name=lMFOPb lab=vddd}
T {wide = !fn: drives 20 fF of wire and a logic input} 3660 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 840 0 0 {name=MFON L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 810 0 0 {name=lMFONd lab=wide}
C {lab_pin.sym} 3580 840 0 0 {name=lMFONg lab=fn}
C {lab_pin.sym} 3620 870 0 0 {name=lMFONs lab=vss}
C {lab_pin.sym} 3620 840 0 0 {name=lMFONb lab=vss}
T {half the pfet} 3660 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 980 0 0 {name=MFKP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1010 0 0 {name=lMFKPd lab=fn}
C {lab_pin.sym} 3580 980 0 0 {name=lMFKPg lab=wide}
C {lab_pin.sym} 3620 950 0 0 {name=lMFKPs lab=vddd}
C {lab_pin.sym} 3620 980 0 0 {name=lMFKPb lab=vddd}
T {keeper: 0.42/4 um, weak enough that set and clear win before wide has switched} 3660 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1120 0 0 {name=MFKN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1090 0 0 {name=lMFKNd lab=fn}
C {lab_pin.sym} 3580 1120 0 0 {name=lMFKNg lab=wide}
C {lab_pin.sym} 3620 1150 0 0 {name=lMFKNs lab=vss}
C {lab_pin.sym} 3620 1120 0 0 {name=lMFKNb lab=vss}
T {keeper} 3660 1105 0 0 0.2 0.2 {}
T {stuck: ts follows wd through RS; past its threshold with arm high it sets sl low (stuck high) until en falls} 4180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 4200 0 0 0 {name=RS L=11 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -30 0 0 {name=lRSp lab=wd}
C {lab_pin.sym} 4200 30 0 0 {name=lRSm lab=ts}
C {lab_pin.sym} 4180 0 0 0 {name=lRSb lab=vss}
T {stuck timer R: 11 um of xhigh_po (about 35 kOhm); ts charges only once the XOR has passed wide's threshold, and trips about 3 ns into it at tt} 4260 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 140 0 0 {name=MCS L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 110 0 0 {name=lMCSd lab=vss}
C {lab_pin.sym} 4180 140 0 0 {name=lMCSg lab=ts}
C {lab_pin.sym} 4220 170 0 0 {name=lMCSs lab=vss}
C {lab_pin.sym} 4220 140 0 0 {name=lMCSb lab=vss}
T {stuck timer C: nfet gate 4/3 um (about 100 fF); ts empties through RS in the 17 ns between pulses} 4260 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 280 0 0 {name=MSN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 250 0 0 {name=lMSN1d lab=sl}
C {lab_pin.sym} 4180 280 0 0 {name=lMSN1g lab=ts}
C {lab_pin.sym} 4220 310 0 0 {name=lMSN1s lab=sn}
C {lab_pin.sym} 4220 280 0 0 {name=lMSN1b lab=vss}
T {sl = !(ts arm + stuck): ts's own gate is the trip level} 4260 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 420 0 0 {name=MSN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 390 0 0 {name=lMSN2d lab=sn}
C {lab_pin.sym} 4180 420 0 0 {name=lMSN2g lab=arm}
C {lab_pin.sym} 4220 450 0 0 {name=lMSN2s lab=vss}
C {lab_pin.sym} 4220 420 0 0 {name=lMSN2b lab=vss}
T {armed only in LOCKED} 4260 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 560 0 0 {name=MSN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 530 0 0 {name=lMSN3d lab=sl}
C {lab_pin.sym} 4180 560 0 0 {name=lMSN3g lab=stuck}
C {lab_pin.sym} 4220 590 0 0 {name=lMSN3s lab=vss}
C {lab_pin.sym} 4220 560 0 0 {name=lMSN3b lab=vss}
T {latch feedback: minimum} 4260 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 700 0 0 {name=MSP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 730 0 0 {name=lMSP1d lab=sp1}
C {lab_pin.sym} 4180 700 0 0 {name=lMSP1g lab=ts}
C {lab_pin.sym} 4220 670 0 0 {name=lMSP1s lab=vddd}
C {lab_pin.sym} 4220 700 0 0 {name=lMSP1b lab=vddd}
T {pull-up: 2-stack pfets widened} 4260 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 840 0 0 {name=MSP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 870 0 0 {name=lMSP2d lab=sp1}
C {lab_pin.sym} 4180 840 0 0 {name=lMSP2g lab=arm}
C {lab_pin.sym} 4220 810 0 0 {name=lMSP2s lab=vddd}
C {lab_pin.sym} 4220 840 0 0 {name=lMSP2b lab=vddd}
T {as MSP1} 4260 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 980 0 0 {name=MSP3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1010 0 0 {name=lMSP3d lab=sl}
C {lab_pin.sym} 4180 980 0 0 {name=lMSP3g lab=stuck}
C {lab_pin.sym} 4220 950 0 0 {name=lMSP3s lab=sp1}
C {lab_pin.sym} 4220 980 0 0 {name=lMSP3b lab=vddd}
T {as MSP1} 4260 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1120 0 0 {name=MLN1 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1090 0 0 {name=lMLN1d lab=stuck}
C {lab_pin.sym} 4180 1120 0 0 {name=lMLN1g lab=sl}
C {lab_pin.sym} 4220 1150 0 0 {name=lMLN1s lab=vss}
C {lab_pin.sym} 4220 1120 0 0 {name=lMLN1b lab=vss}
T {stuck = !(sl + enb): the latch's other half, and the port (20 fF and a logic input)} 4260 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1260 0 0 {name=MLN2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1230 0 0 {name=lMLN2d lab=stuck}
C {lab_pin.sym} 4180 1260 0 0 {name=lMLN2g lab=enb}
C {lab_pin.sym} 4220 1290 0 0 {name=lMLN2s lab=vss}
C {lab_pin.sym} 4220 1260 0 0 {name=lMLN2b lab=vss}
T {en low clears the latch} 4260 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1400 0 0 {name=MLP1 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1430 0 0 {name=lMLP1d lab=sq}
C {lab_pin.sym} 4180 1400 0 0 {name=lMLP1g lab=sl}
C {lab_pin.sym} 4220 1370 0 0 {name=lMLP1s lab=vddd}
C {lab_pin.sym} 4220 1400 0 0 {name=lMLP1b lab=vddd}
T {2-stack pull-up, 2.5 um for the port's 20 fF} 4260 1385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1540 0 0 {name=MLP2 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 0 {name=lMLP2d lab=stuck}
C {lab_pin.sym} 4180 1540 0 0 {name=lMLP2g lab=enb}
C {lab_pin.sym} 4220 1510 0 0 {name=lMLP2s lab=sq}
C {lab_pin.sym} 4220 1540 0 0 {name=lMLP2b lab=vddd}
T {as MLP1} 4260 1525 0 0 0.2 0.2 {}
T {estimated wire capacitance: 20 fF on the output ports, 3 fF on every inner net} 4780 -120 0 0 0.3 0.3 {}
C {capa.sym} 4800 0 0 0 {name=Cw_up m=1 value=20f}
C {lab_pin.sym} 4800 -30 0 0 {name=lCw_upp lab=up}
C {lab_pin.sym} 4800 30 0 0 {name=lCw_upm lab=vss}
C {capa.sym} 4900 0 0 0 {name=Cw_upb m=1 value=20f}
C {lab_pin.sym} 4900 -30 0 0 {name=lCw_upbp lab=upb}
C {lab_pin.sym} 4900 30 0 0 {name=lCw_upbm lab=vss}
C {capa.sym} 5000 0 0 0 {name=Cw_dn m=1 value=20f}
C {lab_pin.sym} 5000 -30 0 0 {name=lCw_dnp lab=dn}
C {lab_pin.sym} 5000 30 0 0 {name=lCw_dnm lab=vss}
C {capa.sym} 5100 0 0 0 {name=Cw_dnb m=1 value=20f}
C {lab_pin.sym} 5100 -30 0 0 {name=lCw_dnbp lab=dnb}
C {lab_pin.sym} 5100 30 0 0 {name=lCw_dnbm lab=vss}
C {capa.sym} 5200 0 0 0 {name=Cw_wide m=1 value=20f}
C {lab_pin.sym} 5200 -30 0 0 {name=lCw_widep lab=wide}
C {lab_pin.sym} 5200 30 0 0 {name=lCw_widem lab=vss}
C {capa.sym} 5300 0 0 0 {name=Cw_stuck m=1 value=20f}
C {lab_pin.sym} 5300 -30 0 0 {name=lCw_stuckp lab=stuck}
C {lab_pin.sym} 5300 30 0 0 {name=lCw_stuckm lab=vss}
C {capa.sym} 4800 140 0 0 {name=Ci_ua1 m=1 value=3f}
C {lab_pin.sym} 4800 110 0 0 {name=lCi_ua1p lab=ua1}
C {lab_pin.sym} 4800 170 0 0 {name=lCi_ua1m lab=vss}
C {capa.sym} 4900 140 0 0 {name=Ci_ua m=1 value=3f}
C {lab_pin.sym} 4900 110 0 0 {name=lCi_uap lab=ua}
C {lab_pin.sym} 4900 170 0 0 {name=lCi_uam lab=vss}
C {capa.sym} 5000 140 0 0 {name=Ci_ub m=1 value=3f}
C {lab_pin.sym} 5000 110 0 0 {name=lCi_ubp lab=ub}
C {lab_pin.sym} 5000 170 0 0 {name=lCi_ubm lab=vss}
C {capa.sym} 5100 140 0 0 {name=Ci_um m=1 value=3f}
C {lab_pin.sym} 5100 110 0 0 {name=lCi_ump lab=um}
C {lab_pin.sym} 5100 170 0 0 {name=lCi_umm lab=vss}
C {capa.sym} 5200 140 0 0 {name=Ci_qu m=1 value=3f}
C {lab_pin.sym} 5200 110 0 0 {name=lCi_qup lab=qu}
C {lab_pin.sym} 5200 170 0 0 {name=lCi_qum lab=vss}
C {capa.sym} 5300 140 0 0 {name=Ci_uq2 m=1 value=3f}
C {lab_pin.sym} 5300 110 0 0 {name=lCi_uq2p lab=uq2}
C {lab_pin.sym} 5300 170 0 0 {name=lCi_uq2m lab=vss}
C {capa.sym} 5400 140 0 0 {name=Ci_uqp m=1 value=3f}
C {lab_pin.sym} 5400 110 0 0 {name=lCi_uqpp lab=uqp}
C {lab_pin.sym} 5400 170 0 0 {name=lCi_uqpm lab=vss}
C {capa.sym} 4800 280 0 0 {name=Ci_da1 m=1 value=3f}
C {lab_pin.sym} 4800 250 0 0 {name=lCi_da1p lab=da1}
C {lab_pin.sym} 4800 310 0 0 {name=lCi_da1m lab=vss}
C {capa.sym} 4900 280 0 0 {name=Ci_da m=1 value=3f}
C {lab_pin.sym} 4900 250 0 0 {name=lCi_dap lab=da}
C {lab_pin.sym} 4900 310 0 0 {name=lCi_dam lab=vss}
C {capa.sym} 5000 280 0 0 {name=Ci_db m=1 value=3f}
C {lab_pin.sym} 5000 250 0 0 {name=lCi_dbp lab=db}
C {lab_pin.sym} 5000 310 0 0 {name=lCi_dbm lab=vss}
C {capa.sym} 5100 280 0 0 {name=Ci_dm m=1 value=3f}
C {lab_pin.sym} 5100 250 0 0 {name=lCi_dmp lab=dm}
C {lab_pin.sym} 5100 310 0 0 {name=lCi_dmm lab=vss}
C {capa.sym} 5200 280 0 0 {name=Ci_qd m=1 value=3f}
C {lab_pin.sym} 5200 250 0 0 {name=lCi_qdp lab=qd}
C {lab_pin.sym} 5200 310 0 0 {name=lCi_qdm lab=vss}
C {capa.sym} 5300 280 0 0 {name=Ci_dq2 m=1 value=3f}
C {lab_pin.sym} 5300 250 0 0 {name=lCi_dq2p lab=dq2}
C {lab_pin.sym} 5300 310 0 0 {name=lCi_dq2m lab=vss}
C {capa.sym} 5400 280 0 0 {name=Ci_dqp m=1 value=3f}
C {lab_pin.sym} 5400 250 0 0 {name=lCi_dqpp lab=dqp}
C {lab_pin.sym} 5400 310 0 0 {name=lCi_dqpm lab=vss}
C {capa.sym} 4800 420 0 0 {name=Ci_ro1 m=1 value=3f}
C {lab_pin.sym} 4800 390 0 0 {name=lCi_ro1p lab=ro1}
C {lab_pin.sym} 4800 450 0 0 {name=lCi_ro1m lab=vss}
C {capa.sym} 4900 420 0 0 {name=Ci_ro2 m=1 value=3f}
C {lab_pin.sym} 4900 390 0 0 {name=lCi_ro2p lab=ro2}
C {lab_pin.sym} 4900 450 0 0 {name=lCi_ro2m lab=vss}
C {capa.sym} 5000 420 0 0 {name=Ci_rp1 m=1 value=3f}
C {lab_pin.sym} 5000 390 0 0 {name=lCi_rp1p lab=rp1}
C {lab_pin.sym} 5000 450 0 0 {name=lCi_rp1m lab=vss}
C {capa.sym} 5100 420 0 0 {name=Ci_rp2 m=1 value=3f}
C {lab_pin.sym} 5100 390 0 0 {name=lCi_rp2p lab=rp2}
C {lab_pin.sym} 5100 450 0 0 {name=lCi_rp2m lab=vss}
C {capa.sym} 5200 420 0 0 {name=Ci_rst0 m=1 value=3f}
C {lab_pin.sym} 5200 390 0 0 {name=lCi_rst0p lab=rst0}
C {lab_pin.sym} 5200 450 0 0 {name=lCi_rst0m lab=vss}
C {capa.sym} 5300 420 0 0 {name=Ci_rst m=1 value=3f}
C {lab_pin.sym} 5300 390 0 0 {name=lCi_rstp lab=rst}
C {lab_pin.sym} 5300 450 0 0 {name=lCi_rstm lab=vss}
C {capa.sym} 5400 420 0 0 {name=Ci_enb m=1 value=3f}
C {lab_pin.sym} 5400 390 0 0 {name=lCi_enbp lab=enb}
C {lab_pin.sym} 5400 450 0 0 {name=lCi_enbm lab=vss}
C {capa.sym} 4800 560 0 0 {name=Ci_wn1 m=1 value=3f}
C {lab_pin.sym} 4800 530 0 0 {name=lCi_wn1p lab=wn1}
C {lab_pin.sym} 4800 590 0 0 {name=lCi_wn1m lab=vss}
C {capa.sym} 4900 560 0 0 {name=Ci_wn2 m=1 value=3f}
C {lab_pin.sym} 4900 530 0 0 {name=lCi_wn2p lab=wn2}
C {lab_pin.sym} 4900 590 0 0 {name=lCi_wn2m lab=vss}
C {capa.sym} 5000 560 0 0 {name=Ci_wn m=1 value=3f}
C {lab_pin.sym} 5000 530 0 0 {name=lCi_wnp lab=wn}
C {lab_pin.sym} 5000 590 0 0 {name=lCi_wnm lab=vss}
C {capa.sym} 5100 560 0 0 {name=Ci_tw m=1 value=3f}
C {lab_pin.sym} 5100 530 0 0 {name=lCi_twp lab=tw}
C {lab_pin.sym} 5100 590 0 0 {name=lCi_twm lab=vss}
C {capa.sym} 5200 560 0 0 {name=Ci_wp1 m=1 value=3f}
C {lab_pin.sym} 5200 530 0 0 {name=lCi_wp1p lab=wp1}
C {lab_pin.sym} 5200 590 0 0 {name=lCi_wp1m lab=vss}
C {capa.sym} 5300 560 0 0 {name=Ci_wd m=1 value=3f}
C {lab_pin.sym} 5300 530 0 0 {name=lCi_wdp lab=wd}
C {lab_pin.sym} 5300 590 0 0 {name=lCi_wdm lab=vss}
C {capa.sym} 5400 560 0 0 {name=Ci_fk1 m=1 value=3f}
C {lab_pin.sym} 5400 530 0 0 {name=lCi_fk1p lab=fk1}
C {lab_pin.sym} 5400 590 0 0 {name=lCi_fk1m lab=vss}
C {capa.sym} 4800 700 0 0 {name=Ci_fk2 m=1 value=3f}
C {lab_pin.sym} 4800 670 0 0 {name=lCi_fk2p lab=fk2}
C {lab_pin.sym} 4800 730 0 0 {name=lCi_fk2m lab=vss}
C {capa.sym} 4900 700 0 0 {name=Ci_fn m=1 value=3f}
C {lab_pin.sym} 4900 670 0 0 {name=lCi_fnp lab=fn}
C {lab_pin.sym} 4900 730 0 0 {name=lCi_fnm lab=vss}
C {capa.sym} 5000 700 0 0 {name=Ci_ts m=1 value=3f}
C {lab_pin.sym} 5000 670 0 0 {name=lCi_tsp lab=ts}
C {lab_pin.sym} 5000 730 0 0 {name=lCi_tsm lab=vss}
C {capa.sym} 5100 700 0 0 {name=Ci_sn m=1 value=3f}
C {lab_pin.sym} 5100 670 0 0 {name=lCi_snp lab=sn}
C {lab_pin.sym} 5100 730 0 0 {name=lCi_snm lab=vss}
C {capa.sym} 5200 700 0 0 {name=Ci_sp1 m=1 value=3f}
C {lab_pin.sym} 5200 670 0 0 {name=lCi_sp1p lab=sp1}
C {lab_pin.sym} 5200 730 0 0 {name=lCi_sp1m lab=vss}
C {capa.sym} 5300 700 0 0 {name=Ci_sl m=1 value=3f}
C {lab_pin.sym} 5300 670 0 0 {name=lCi_slp lab=sl}
C {lab_pin.sym} 5300 730 0 0 {name=lCi_slm lab=vss}
C {capa.sym} 5400 700 0 0 {name=Ci_sq m=1 value=3f}
C {lab_pin.sym} 5400 670 0 0 {name=lCi_sqp lab=sq}
C {lab_pin.sym} 5400 730 0 0 {name=lCi_sqm lab=vss}
