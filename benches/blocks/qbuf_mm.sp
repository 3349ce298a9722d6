* hipq_qbuf mismatch deck: the quadrature error that qbuf adds, one
* mismatch sample a run. `signoff sim benches/blocks/qbuf_mm.toml qbuf_mm
* --corner tt --samples 20` (signoff draws the samples with fixed seeds and
* forms mean + 3 sigma from the row qbuf_mm_err in that file). Each spacing
* error is the difference of two phases' delays from their own input
* crossing, so the stand-in sources' own mismatch drops out.
* Each phase comes from a 100 ps-edge pulse through two kit inverters and a
* stand-in for the ring's first buffer (1/2 um inverter with its 20 fF of
* inter-block wire), so qbuf sees the edges and source impedance it gets in
* the loop. Each output carries 4 lanes x 200 fF of MIM; cdiv drives hipq_div
* itself (running at N = 16 on the source's supply, so qbuf's power is its own).
* Figure: err_deg, the largest of the four spacing errors in this sample.
.param f=800e6 tp={1/f}

.subckt inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
* one phase of the source: pulse, two inverters, ring-buffer stand-in
.subckt src out vdd vss td=0
vp s0 vss pulse(0 {vdd} {td} 100p 100p {tp/2-100p} {tp})
x1 s0 s1 vdd vss inv wn=1 wp=2
x2 s1 s2 vdd vss inv wn=1 wp=2
x3 s2 out vdd vss inv wn=1 wp=2
c1 s1 vss 3f
c2 s2 vss 3f
c3 out vss 20f
.ends
* one phase's lane load: four lanes of 200 fF kit MIM, four instances (the
* kit's MIM ignores mult); the 20 fF of wire is inside hipq_qbuf, on its port
.subckt lanes a vss
xl1 a vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xl2 a vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xl3 a vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xl4 a vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
.ends

vsrc vs 0 {vdd}
vq vq 0 {vdd}
* ip rises at 0, qp at T/4, in at T/2, qn at 3T/4 (each source inverts once more)
xsip ip vs 0 src td={0.5*tp}
xsqp qp vs 0 src td={0.75*tp}
xsin in vs 0 src td={1.0*tp}
xsqn qn vs 0 src td={1.25*tp}
xdut vq 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf
xl0 ck0 0 lanes
xl90 ck90 0 lanes
xl180 ck180 0 lanes
xl270 ck270 0 lanes
* the divider, N = 16, out of reset from the start
xdiv vs 0 cdiv vs vs 0 vs fb hipq_div

.option method=trap
.control
set num_threads=1
let v50 = @vq[dc] * 0.5
tran 25p 16n
meas tran a0 when v(ck0)=$&v50 rise=9
meas tran a90 when v(ck90)=$&v50 rise=9
meas tran a180 when v(ck180)=$&v50 rise=9
meas tran a270 when v(ck270)=$&v50 rise=9
meas tran a360 when v(ck0)=$&v50 rise=10
meas tran b0 when v(ip)=$&v50 rise=9
meas tran b90 when v(qp)=$&v50 rise=9
meas tran b180 when v(in)=$&v50 rise=9
meas tran b270 when v(qn)=$&v50 rise=9
meas tran b360 when v(ip)=$&v50 rise=10
let e1 = abs(((a90-b90)-(a0-b0))/(a360-a0)*360)
let e2 = abs(((a180-b180)-(a90-b90))/(a360-a0)*360)
let e3 = abs(((a270-b270)-(a180-b180))/(a360-a0)*360)
let e4 = abs(((a360-b360)-(a270-b270))/(a360-a0)*360)
let err_deg = max(max(e1, e2), max(e3, e4))
echo "err_deg = $&err_deg"
.endc
.end
