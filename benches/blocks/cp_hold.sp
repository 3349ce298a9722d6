* hipq_cp into hipq_lf: the CMFB's hold of the common mode, then en hold.
* Run 1 (en high, pump idle, 80 us): the outputs start at vctl = +0.8 V with
*   their common mode 0.15 V low; the CMFB brings (vcp + vcn)/2 back to
*   vdda/2. It is class A with 0.21 uA a side, so it slews at about
*   0.2 uA / 27 pF: about 20 us for the 150 mV. Printed: the common mode's
*   error after 20, 40 and 80 us, its largest value after 1 us (+ is high),
*   the time to come within 10 mV, and vctl's drift over the first 40 us (the
*   CMFB's output devices' leak, 3 nA a side, moves it about 0.2 mV/us).
* Run 2 (en low for 10 us, up and dn pulsing 2 ns every 20 ns as a worst
*   case, though the PFD holds them low then): every switch must stay open;
*   printed: vctl's and the common mode's change over the 10 us.
* up, upb, dn, dnb come from pulse sources (100 ps edges) through two kit
* inverters each; en, pre and trim through two kit inverters from levels;
* hipq_bias supplies ib_cp and ib_cmfb.
* A design deck: `signoff sim` supplies the models, corner, temperature and
* the cells (hipq_cp, hipq_bias, hipq_lf by name); the supply is {vdd}.
.param enl=1
.param pul=0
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

* up and dn: 2 ns pulses every 20 ns, dn 1 ns after up (pul = 1), else low
vup sup 0 pulse(0 {pul*vdd} 5n 100p 100p 2n 20n)
vupb supb 0 pulse({vdd} {vdd-pul*vdd} 5n 100p 100p 2n 20n)
vdn sdn 0 pulse(0 {pul*vdd} 6n 100p 100p 2n 20n)
vdnb sdnb 0 pulse({vdd} {vdd-pul*vdd} 6n 100p 100p 2n 20n)
xd1 vddd 0 sup up drv
xd2 vddd 0 supb upb drv
xd3 vddd 0 sdn dn drv
xd4 vddd 0 sdnb dnb drv
ven sen 0 {enl*vdd}
vp1 sp1 0 0
vp0 sp0 0 0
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
.ic v(vcp)={vdd/2+0.4-0.15} v(vcn)={vdd/2-0.4-0.15} v(zp)={vdd/2+0.4-0.15} v(zn)={vdd/2-0.4-0.15}

.control
set num_threads=1
* run 1: CMFB (nothing switches: 20 ns steps at most)
tran 5n 80u 0 20n
let cm = (v(vcp) + v(vcn))/2
let vctl = v(vcp) - v(vcn)
let cmerr = cm - vsupc/2
meas tran cm20 find cmerr at=20u
meas tran cm40 find cmerr at=40u
meas tran cm80 find cmerr at=80u
meas tran cmpk max cmerr from=1u to=80u
meas tran tcm when cmerr=-10m cross=1
meas tran v0 find vctl at=10n
meas tran v40 find vctl at=40u
let cm20mv = cm20*1e3
let cm40mv = cm40*1e3
let cm80mv = cm80*1e3
let cmpkmv = cmpk*1e3
let tcmus = tcm*1e6
let drift = (v40 - v0)*1e3
echo "cp_cm_err_20us_mv = $&cm20mv"
echo "cp_cm_err_40us_mv = $&cm40mv"
echo "cp_cm_err_80us_mv = $&cm80mv"
echo "cp_cm_err_max_mv = $&cmpkmv"
echo "cp_cm_settle_us = $&tcmus"
echo "cp_vctl_drift_en_40us_mv = $&drift"
* run 2: en low, up and dn pulsing
alterparam enl=0
alterparam pul=1
reset
tran 0.1n 10u 0 0.5n
let cm = (v(vcp) + v(vcn))/2
let vctl = v(vcp) - v(vcn)
meas tran h0 find vctl at=10n
meas tran h1 find vctl at=10u
meas tran c0 find cm at=10n
meas tran c1 find cm at=10u
let hold = (h1 - h0)*1e3
let holdcm = (c1 - c0)*1e3
echo "cp_hold_vctl_start_v = $&h0"
echo "cp_hold_vctl_drift_10us_mv = $&hold"
echo "cp_hold_cm_drift_10us_mv = $&holdcm"
.endc
.end
