* hipq_qbuf design deck: four phases at 800 MHz into the lane loads.
* `signoff sim signoff/hipq.toml qbuf_tran --corner tt` (any
* corner; signoff supplies models, temperature, {vdd} and the cells).
* Each phase comes from a 100 ps-edge pulse through two kit inverters and a
* stand-in for the ring's first buffer (1/2 um inverter with its 20 fF of
* inter-block wire), so qbuf sees the edges and source impedance it gets in
* the loop. Each output carries 4 lanes x 200 fF of MIM; cdiv drives hipq_div
* itself (running at N = 16 on the source's supply, so qbuf's power is its own).
* Figures: p_mw (qbuf with the lane loads), d90, d180, d270 (degrees after
* ck0), duty0, dly_ps (ip to ck0), cdiv_ps (ck0 to cdiv), edges at ck0 and
* cdiv in ps (10-90 % and 20-80 %).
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
let vn = @vq[dc]
let v50 = vn * 0.5
let v10 = vn * 0.1
let v90 = vn * 0.9
let v20 = vn * 0.2
let v80 = vn * 0.8
tran 25p 25n
meas tran iq avg i(vq) from=10n to=25n
let p_mw = -iq * vn * 1000
meas tran t0r when v(ck0)=$&v50 rise=12
meas tran t90r when v(ck90)=$&v50 rise=12
meas tran t180r when v(ck180)=$&v50 rise=12
meas tran t270r when v(ck270)=$&v50 rise=12
meas tran t0f when v(ck0)=$&v50 fall=13
meas tran tipr when v(ip)=$&v50 rise=12
meas tran tcdr when v(cdiv)=$&v50 rise=12
meas tran t0n when v(ck0)=$&v50 rise=13
let per = t0n - t0r
let d90 = (t90r - t0r) / per * 360
let d180 = (t180r - t0r) / per * 360
let d270 = (t270r - t0r) / per * 360
let duty0 = (t0f - t0r) / per
let dly_ps = (t0r - tipr) * 1e12
let cdiv_ps = (tcdr - t0r) * 1e12
meas tran tr0 trig v(ck0) val=$&v10 rise=12 targ v(ck0) val=$&v90 rise=12
meas tran tf0 trig v(ck0) val=$&v90 fall=12 targ v(ck0) val=$&v10 fall=12
meas tran tr0_28 trig v(ck0) val=$&v20 rise=12 targ v(ck0) val=$&v80 rise=12
meas tran tf0_28 trig v(ck0) val=$&v80 fall=12 targ v(ck0) val=$&v20 fall=12
meas tran trcd trig v(cdiv) val=$&v10 rise=12 targ v(cdiv) val=$&v90 rise=12
meas tran tfcd trig v(cdiv) val=$&v90 fall=12 targ v(cdiv) val=$&v10 fall=12
let rise_ps = tr0 * 1e12
let fall_ps = tf0 * 1e12
let rise28_ps = tr0_28 * 1e12
let fall28_ps = tf0_28 * 1e12
let cdiv_rise_ps = trcd * 1e12
let cdiv_fall_ps = tfcd * 1e12
echo "p_mw = $&p_mw"
echo "d90 = $&d90"
echo "d180 = $&d180"
echo "d270 = $&d270"
echo "duty0 = $&duty0"
echo "dly_ps = $&dly_ps"
echo "cdiv_ps = $&cdiv_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "rise28_ps = $&rise28_ps"
echo "fall28_ps = $&fall28_ps"
echo "cdiv_rise_ps = $&cdiv_rise_ps"
echo "cdiv_fall_ps = $&cdiv_fall_ps"
.endc
.end
