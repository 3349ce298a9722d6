* hipq_ring: supply power near 800 MHz (tt, 1.8 V, 25 C), and the phase order
*
* Band 21, the code that the search keeps for 800 MHz on tt (the highest
* whose frequency at vctl = 0 is below 800 MHz), with vctl = +0.35 V, near
* where the loop locks. The ring has its own supply (vring) so that its
* power is read apart from hipq_qbuf's; the loads are the ring bench's.
* Run from the project's root after `make cells`:
*   ngspice -b benches/blocks/ring_power.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/hipq_ring.spice
.include build/cells/hipq_qbuf.spice
.option method=trap
.temp 25

vring vdd_ring 0 1.8
vq vdd_q 0 1.8
vvcp vcp_s 0 1.075
xrvcp vcp_s vcp 0 sky130_fd_pr__res_high_po_0p35 l=1.75 mult=1
xcvcp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
vvcn vcn_s 0 0.725
xrvcn vcn_s vcn 0 sky130_fd_pr__res_high_po_0p35 l=1.75 mult=1
xcvcn vcn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
* band 21 = 10101
vb4 b4_s 0 1.8
xrb4 b4_s b4 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vb3 b3_s 0 0
xrb3 b3_s b3 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vb2 b2_s 0 1.8
xrb2 b2_s b2 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vb1 b1_s 0 0
xrb1 b1_s b1 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vb0 b0_s 0 1.8
xrb0 b0_s b0 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1

xring vdd_ring 0 vcp vcn b4 b3 b2 b1 b0 ip in qp qn hipq_ring
xqbuf vdd_q 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf
xdn cdl cdiv 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp cdl cdiv vdd_q vdd_q sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccdl cdl 0 3f
cw0 ck0 0 20f
xl00 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=4
cw1 ck90 0 20f
xl10 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=4
cw2 ck180 0 20f
xl20 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=4
cw3 ck270 0 20f
xl30 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=4
.ic v(xring.n1p)=1.8 v(xring.n1n)=0 v(xring.n2p)=1.8 v(xring.n2n)=0

.control
set num_threads=1
tran 20p 40n 0 20p
meas tran t1 when v(ck0)=0.9 rise=8
meas tran t2 when v(ck0)=0.9 rise=24
let f_mhz = 16 / (t2 - t1) / 1e6
meas tran i_ring avg i(vring) from=t1 to=t2
meas tran i_qbuf avg i(vq) from=t1 to=t2
let p_ring_mw = -i_ring * 1.8 * 1e3
let p_qbuf_mw = -i_qbuf * 1.8 * 1e3
* phase order: ck90's rise lags ck0's by a quarter period
meas tran t90 when v(ck90)=0.9 rise=9
let lag_deg = (t90 - t1) * f_mhz * 1e6 * 360
print f_mhz p_ring_mw p_qbuf_mw lag_deg
quit
.endc
.end
