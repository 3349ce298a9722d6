* hipq_ring: supply power near 800 MHz, with hipq_qbuf and the lane loads
*
* A design deck: `signoff sim signoff/hipq.toml ring_power
* --corner tt` (any corner; signoff supplies models, temperature, {vdd} and
* the cells). Band 27, the code that the search keeps for 800 MHz on tt (the
* highest whose frequency at vctl = 0 is below 800 MHz: 778.0 MHz on the
* extracted ring, ring bench of 2026-12-21 09:03), with vctl = +0.26 V,
* near where the loop locks at tt; at other corners the same band and control
* run at another frequency, printed as f_mhz. The ring has its own supply
* (vring) so that its power is read apart from hipq_qbuf's.
* Loads as on the ring bench: hipq_qbuf, the divider's clock input (a kit
* inverter), and on every phase 20 fF of wire and four lanes of 200 fF kit
* MIM, four instances (the kit's MIM ignores mult). vcp and vcn from sources
* through kit poly onto 2 pF of kit MIM; band pins through 1 kOhm of kit poly.
* Figures: f_mhz, p_ring_mw, p_qbuf_mw (qbuf with the lane loads),
* lag_deg (ck90's rise after ck0's, in degrees).

vring vdd_ring 0 {vdd}
vq vdd_q 0 {vdd}
vvcp vcp_s 0 {vdd/2 + 0.13}
xrvcp vcp_s vcp 0 sky130_fd_pr__res_high_po_0p35 l=1.75 mult=1
xcvcp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
vvcn vcn_s 0 {vdd/2 - 0.13}
xrvcn vcn_s vcn 0 sky130_fd_pr__res_high_po_0p35 l=1.75 mult=1
xcvcn vcn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
* band 27 = 11011
vb4 b4_s 0 {vdd}
xrb4 b4_s b4 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vb3 b3_s 0 {vdd}
xrb3 b3_s b3 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vb2 b2_s 0 0
xrb2 b2_s b2 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vb1 b1_s 0 {vdd}
xrb1 b1_s b1 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vb0 b0_s 0 {vdd}
xrb0 b0_s b0 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1

xring vdd_ring 0 vcp vcn b4 b3 b2 b1 b0 ip in qp qn hipq_ring
* no inner wire estimates: this configuration simulates the ring extracted
* from its layout (signoff/hipq.toml); a --schematic run reads fast
* 20 fF of estimated wire from each ring output to hipq_qbuf
cwr_ip ip 0 20f
cwr_in in 0 20f
cwr_qp qp 0 20f
cwr_qn qn 0 20f
xqbuf vdd_q 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf
* the divider's clock input: a kit inverter, 1/2 um
xdn cdl cdiv 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp cdl cdiv vdd_q vdd_q sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccdl cdl 0 3f
* lane loads: 20 fF of wire, then four lanes of 200 fF kit MIM on every phase
cw0 ck0 0 20f
xl00 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl01 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl02 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl03 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cw1 ck90 0 20f
xl10 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl11 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl12 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl13 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cw2 ck180 0 20f
xl20 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl21 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl22 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl23 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cw3 ck270 0 20f
xl30 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl31 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl32 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl33 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* start from a differential state (the operating point is the ring's
* metastable middle)
.ic v(xring.n1p)={vdd} v(xring.n1n)=0 v(xring.n2p)={vdd} v(xring.n2n)=0
.option method=trap

.control
set num_threads=1
* 15 ps steps: 83 a cycle at 800 MHz, 57 at ff_cold's 1.16 GHz; cycles 8
* to 24 (the switch nodes of the off band capacitors settle over the first
* 10 ns); 60 ns holds them at ss_hot's 530 MHz
let vn = @vq[dc]
let vh = vn / 2
tran 15p 60n 0 15p
meas tran t1 when v(ck0)=$&vh rise=8
meas tran t2 when v(ck0)=$&vh rise=24
* ck90's first rise after t1
meas tran t90 when v(ck90)=$&vh rise=1 td=$&t1
meas tran i_ring avg i(vring) from=t1 to=t2
meas tran i_qbuf avg i(vq) from=t1 to=t2
let f_mhz = 16 / (t2 - t1) / 1e6
let p_ring_mw = -i_ring * vn * 1e3
let p_qbuf_mw = -i_qbuf * vn * 1e3
* phase order: ck90's rise lags ck0's by a quarter period
let lag_deg = (t90 - t1) * f_mhz * 1e6 * 360
echo "f_mhz = $&f_mhz"
echo "p_ring_mw = $&p_ring_mw"
echo "p_qbuf_mw = $&p_qbuf_mw"
echo "lag_deg = $&lag_deg"
.endc
.end
