* hipq_cp into hipq_lf: the preset ties. en low, pump idle, filter empty at
* the start (power-up). pre steps as the sequencer does:
*   01 from 0.1 us: vcp = vcn = vdda/2 from an empty filter (vctl 0)
*   10 from 6 us:   vcp, vcn = vdda/2 +- 0.4 V at 1.8 V (vctl +0.8 V, ratiometric)
*   11 from 12 us:  the reverse (vctl -0.8 V)
*   01 from 15 us:  back to 0 (a search after a tie)
*   11 from 18 us, then 00 from 21 us: the ties open; vctl must stay put.
* The ties drive the C1 nodes (zp, zn); vcp and vcn follow through R.
* Printed: vctl at the end of each tie, the common mode's error under 01,
* the times vctl takes to come within 1 % and 0.1 % of its 1.6 V step from
* 10 to 11, vctl's distance from its final value 0.16 us and 0.64 us after
* the 10 to 11 and 11 to 01 steps (the sequencer's close and count waits),
* how far the C1 nodes still lag vctl at the end of a 3 us tie, vctl's move
* in the 4 us after the ties open, and the supply power with the ladder on
* and off.
* pre comes through two kit inverters from levels (pwl with 100 ps edges);
* hipq_bias supplies ib_cp and ib_cmfb.
* A design deck: `signoff sim` supplies the models, corner, temperature and
* the cells (hipq_cp, hipq_bias, hipq_lf by name); the supply is {vdd}.
.csparam vsupc={vdd}
.option method=trap

* two kit inverters: a logic driver with real edges and source impedance
.subckt drv vdd vss a y
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
xn1 m a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xn2 y m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
.ends

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}
* hipq_bias feeds ib_cp and ib_cmfb from its own supply, enabled throughout
vbe sbe 0 {vdd}
xd11 vddd 0 sbe benb drv
xb vddb 0 benb ib_cp ib_cmfb bok hipq_bias
vup sup 0 0
vupb supb 0 {vdd}
vdn sdn 0 0
vdnb sdnb 0 {vdd}
xd1 vddd 0 sup up drv
xd2 vddd 0 supb upb drv
xd3 vddd 0 sdn dn drv
xd4 vddd 0 sdnb dnb drv
ven sen 0 0
* pre[1:0]: 01 from 0.1 us, 10 from 6 us, 11 from 12 us, 01 from 15 us,
* 11 from 18 us, 00 from 21 us
vp1 sp1 0 pwl(0 0 6u 0 6.0001u {vdd} 15u {vdd} 15.0001u 0 18u 0 18.0001u {vdd} 21u {vdd} 21.0001u 0)
vp0 sp0 0 pwl(0 0 0.1u 0 0.1001u {vdd} 6u {vdd} 6.0001u 0 12u 0 12.0001u {vdd} 21u {vdd} 21.0001u 0)
vt2 st2 0 0
vt1 st1 0 {vdd}
vt0 st0 0 0
xd5 vddd 0 sen en drv
xd6 vddd 0 sp1 p1 drv
xd7 vddd 0 sp0 p0 drv
xd8 vddd 0 st2 t2 drv
xd9 vddd 0 st1 t1 drv
xd10 vddd 0 st0 t0 drv

xdut vdda 0 up upb dn dnb en p1 p0 t2 t1 t0 ib_cp ib_cmfb vcp vcn zp zn hipq_cp
xlf vcp vcn zp zn 0 hipq_lf
.ic v(vcp)=0 v(vcn)=0 v(zp)=0 v(zn)=0

.control
set num_threads=1
tran 1n 25u 0 2n
let vctl = v(vcp) - v(vcn)
meas tran p01 find v(vcp) at=5.9u
meas tran n01 find v(vcn) at=5.9u
meas tran p10 find v(vcp) at=11.9u
meas tran n10 find v(vcn) at=11.9u
meas tran p11 find v(vcp) at=14.9u
meas tran n11 find v(vcn) at=14.9u
meas tran v11a find vctl at=12.16u
meas tran v11b find vctl at=12.64u
meas tran q01 find vctl at=17.9u
meas tran v01a find vctl at=15.16u
meas tran v01b find vctl at=15.64u
meas tran p11e find v(vcp) at=20.9u
meas tran n11e find v(vcn) at=20.9u
meas tran z11p find v(zp) at=20.9u
meas tran z11n find v(zn) at=20.9u
meas tran p00 find v(vcp) at=24.9u
meas tran n00 find v(vcn) at=24.9u
let v01 = p01 - n01
let v10 = p10 - n10
let v11 = p11 - n11
let v11e = p11e - n11e
let v00 = p00 - n00
let cm01 = ((p01 + n01)/2 - vsupc/2)*1e3
let lag = ((z11p - z11n) - v11e)*1e3
let tgt1 = v11 + 0.01*(v10 - v11)
let tgt01 = v11 + 0.001*(v10 - v11)
meas tran t1 when vctl=tgt1 fall=1 from=12u
meas tran t01 when vctl=tgt01 fall=1 from=12u
let ts1 = (t1 - 12u)*1e6
let ts01 = (t01 - 12u)*1e6
let e11a = (v11a - v11)*1e3
let e11b = (v11b - v11)*1e3
let e01a = (v01a - q01)*1e3
let e01b = (v01b - q01)*1e3
meas tran ion avg i(vdda) from=14u to=14.9u
meas tran ioff avg i(vdda) from=24u to=24.9u
let pon = -ion*vsupc*1e3
let poff = -ioff*vsupc*1e3
let hold = (v00 - v11e)*1e3
echo "pre 01: vcp $&p01 vcn $&n01 vctl $&v01"
echo "pre 10: vcp $&p10 vcn $&n10 vctl $&v10"
echo "pre 11: vcp $&p11 vcn $&n11 vctl $&v11"
echo "pre 00 after 11: vcp $&p00 vcn $&n00 vctl $&v00"
echo "cp_pre_vctl_0_mv = $&v01"
echo "cp_pre_vctl_pos_v = $&v10"
echo "cp_pre_vctl_neg_v = $&v11"
echo "cp_pre_cm_01_mv = $&cm01"
echo "cp_pre_settle_1pct_us = $&ts1"
echo "cp_pre_settle_01pct_us = $&ts01"
echo "cp_pre_err_11_016us_mv = $&e11a"
echo "cp_pre_err_11_064us_mv = $&e11b"
echo "cp_pre_err_01_016us_mv = $&e01a"
echo "cp_pre_err_01_064us_mv = $&e01b"
echo "cp_pre_c1_lag_mv = $&lag"
echo "cp_pre_release_drift_mv = $&hold"
echo "cp_power_ladder_on_mw = $&pon"
echo "cp_power_ladder_off_mw = $&poff"
.endc
.end
