* hipq_qbuf design deck: four phases at 800 MHz into the lane loads, tt.
* Run from the project root: ngspice -b benches/blocks/qbuf_tran.sp
* Each phase comes from a 100 ps-edge pulse through two kit inverters and a
* stand-in for the ring's first buffer (1/2 um inverter with its 20 fF of
* inter-block wire), so qbuf sees the edges and source impedance it gets in
* the loop. Each output carries 4 lanes x 200 fF of MIM; cdiv drives hipq_div
* itself (running at N = 16 on the source's supply, so qbuf's power is its own).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/hipq_qbuf.spice
.include build/cells/hipq_div.spice
.param vdd=1.8 f=800e6 tp={1/f}
.temp 25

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
tran 25p 25n
meas tran iq avg i(vq) from=10n to=25n
let p_mw = -iq*1.8*1000
print p_mw
meas tran t0r when v(ck0)=0.9 rise=12
meas tran t90r when v(ck90)=0.9 rise=12
meas tran t180r when v(ck180)=0.9 rise=12
meas tran t270r when v(ck270)=0.9 rise=12
meas tran t0f when v(ck0)=0.9 fall=12
meas tran tipr when v(ip)=0.9 rise=12
meas tran tcdr when v(cdiv)=0.9 rise=12
let d90 = (t90r-t0r)/1.25e-9*360
let d180 = (t180r-t0r)/1.25e-9*360
let d270 = (t270r-t0r)/1.25e-9*360
let duty0 = (t0f-t0r)/1.25e-9
let dly_ps = (t0r-tipr)*1e12
let cdiv_ps = (tcdr-t0r)*1e12
print d90 d180 d270 duty0 dly_ps cdiv_ps
meas tran tr0 trig v(ck0) val=0.18 rise=12 targ v(ck0) val=1.62 rise=12
meas tran tf0 trig v(ck0) val=1.62 fall=12 targ v(ck0) val=0.18 fall=12
meas tran tr0_28 trig v(ck0) val=0.36 rise=12 targ v(ck0) val=1.44 rise=12
meas tran tf0_28 trig v(ck0) val=1.44 fall=12 targ v(ck0) val=0.36 fall=12
meas tran trcd trig v(cdiv) val=0.18 rise=12 targ v(cdiv) val=1.62 rise=12
meas tran tfcd trig v(cdiv) val=1.62 fall=12 targ v(cdiv) val=0.18 fall=12
meas tran trip trig v(ip) val=0.18 rise=12 targ v(ip) val=1.62 rise=12
.endc
.end
