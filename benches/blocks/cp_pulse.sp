* hipq_cp: charge per PFD cycle at lock-like pulse widths, over the window.
* vctl -0.8, -0.4 and 0 V (the pump is symmetric: +vctl mirrors -vctl).
* Each run gives 20 cycles of 20 ns (50 MHz): either up and dn together for
* 200 ps (the PFD's reset overlap in lock), or up alone or dn alone for 1 ns.
* The outputs sit on 40 pF of kit MIM a side; the differential charge per
* cycle is C x (change of vctl) / 2 / 20, less that of an idle run, and is
* printed in fC and as a time at 28.57 uA (charge / 28.57 uA; at another
* corner divide by that corner's current instead):
*   both: the static phase offset the loop needs to cancel it (ps);
*   up, dn: the pulse's effective width, against 1000 ps.
* up, upb, dn, dnb come from pulse sources (100 ps edges) through two kit
* inverters each; en and trim through two kit inverters from levels;
* hipq_bias supplies ib_cp and ib_cmfb.
* A design deck: `signoff sim` supplies the models, corner, temperature and
* the cells (hipq_cp, hipq_bias, hipq_lf by name); the supply is {vdd}.
.param dd=0
.param au=0 ad=0 wu=1n wd=1n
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

* width is measured at half swing: 100 ps edges around pw
vup sup 0 pulse(0 {au*vdd} 20n 100p 100p {wu-100p} 20n)
vupb supb 0 pulse({vdd} {vdd-au*vdd} 20n 100p 100p {wu-100p} 20n)
vdn sdn 0 pulse(0 {ad*vdd} 20n 100p 100p {wd-100p} 20n)
vdnb sdnb 0 pulse({vdd} {vdd-ad*vdd} 20n 100p 100p {wd-100p} 20n)
xd1 vddd 0 sup up drv
xd2 vddd 0 supb upb drv
xd3 vddd 0 sdn dn drv
xd4 vddd 0 sdnb dnb drv
ven sen 0 {vdd}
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

xdut vdda 0 up upb dn dnb en p1 p0 t2 t1 t0 ib_cp ib_cmfb vcp vcn vcp vcn hipq_cp
xlp vcp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=20 m=20
xln vcn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=20 m=20
vcm cm 0 dc 0 ac 1
xlm cm 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=20 m=20
.ic v(vcp)={vdd/2+dd} v(vcn)={vdd/2-dd}

.control
set num_threads=1
ac lin 1 1e6 1e6
let cl = imag(-i(vcm))/(2*pi*1e6)
set cload = $&cl
destroy all
* nominal current a side at trim 2, for the conversion to time
set inom = 28.57e-6
set bmax = 0
foreach dv -0.4 -0.2 0
  alterparam dd = $dv
  * runs: idle, both 200 ps, up 1 ns, dn 1 ns
  foreach r 0 1 2 3
    if $r = 0
      alterparam au = 0
      alterparam ad = 0
    end
    if $r = 1
      alterparam au = 1
      alterparam ad = 1
      alterparam wu = 200p
      alterparam wd = 200p
    end
    if $r = 2
      alterparam ad = 0
      alterparam wu = 1n
    end
    if $r = 3
      alterparam au = 0
      alterparam ad = 1
      alterparam wd = 1n
    end
    reset
    tran 10p 420n 0 10p
    meas tran pa find v(vcp) at=15n
    meas tran na find v(vcn) at=15n
    meas tran pb find v(vcp) at=415n
    meas tran nb find v(vcn) at=415n
    let a = pa - na
    let dq = $cload*((pb - nb) - a)/2/20
    set q$r = $&dq
    set vstart = $&a
  end
  let qb = ($q1 - $q0)/$inom*1e12
  let qu = ($q2 - $q0)/$inom*1e12
  let qd = -($q3 - $q0)/$inom*1e12
  let qi = $q0/20n*1e9
  let qbf = ($q1 - $q0)*1e15
  echo "vctl $vstart V: both 200 ps -> $&qbf fC, $&qb ps; up 1 ns -> $&qu ps; dn 1 ns -> $&qd ps; idle $&qi nA"
  let ab = abs(qb)
  if ab > $bmax
    set bmax = $&ab
  end
end
echo "cp_reset_charge_max_ps = $bmax"
.endc
.end
