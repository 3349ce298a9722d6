* hipq_cp: pump current into each output over the control window, up/dn
* mismatch, the net current with both on, every trim code, power, and the
* filter's R at the same corner for I x R (hipq_lf).
* The outputs are held near window voltages by 40 pF of kit MIM a side;
* I = C dV/dt over 30 ns of a 40 ns pulse, less the idle slope just after it.
* up, upb, dn, dnb come from pulse sources (100 ps edges) through two kit
* inverters each; en and trim through two kit inverters from levels;
* hipq_bias supplies ib_cp and ib_cmfb.
* A design deck: `signoff sim` supplies the models, corner, temperature and
* the cells (hipq_cp, hipq_bias, hipq_lf by name); the supply is {vdd}.
.param dd=0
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

* up: 200-240 ns, both 440-480 ns; dn: 320-360 ns, both 440-480 ns
vup sup 0 pwl(0 0 200n 0 200.1n {vdd} 240n {vdd} 240.1n 0 440n 0 440.1n {vdd} 480n {vdd} 480.1n 0)
vupb supb 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 240n 0 240.1n {vdd} 440n {vdd} 440.1n 0 480n 0 480.1n {vdd})
vdn sdn 0 pwl(0 0 320n 0 320.1n {vdd} 360n {vdd} 360.1n 0 440n 0 440.1n {vdd} 480n {vdd} 480.1n 0)
vdnb sdnb 0 pwl(0 {vdd} 320n {vdd} 320.1n 0 360n 0 360.1n {vdd} 440n {vdd} 440.1n 0 480n 0 480.1n {vdd})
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
* 40 pF a side holds each output near its window voltage
xlp vcp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=20 m=20
xln vcn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=20 m=20
* the same capacitor alone, for its value at this corner
vcm cm 0 dc 0 ac 1
xlm cm 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=20 m=20
* the filter at this corner, for I x R: at 1 GHz C1 is a short and C2 pure
* susceptance, so the real part of the admittance at vcp is 1/R
vrl rl 0 dc {vdd/2} ac 1
vrn rn 0 dc {vdd/2}
xlr rl rn rlz rnz 0 hipq_lf
.ic v(vcp)={vdd/2+dd} v(vcn)={vdd/2-dd}

.control
set num_threads=1
ac lin 1 1e6 1e6
let cl = imag(-i(vcm))/(2*pi*1e6)
set cload = $&cl
destroy all
ac lin 1 1e9 1e9
let rlf = 1/real(-i(vrl))
set rfilt = $&rlf
destroy all
* each run: slopes of vcp and vcn over idle, up, dn and both windows
* (30 ns inside each 40 ns pulse, 40 ns of idle between pulses)
set imin = 1e9
set imax = 0
set mmax = 0
set kk = 0
* first the window at trim 2 (five control voltages), then trims 0 to 7 at vctl = 0
foreach dv -0.4 -0.2 0 0.2 0.4 0 0 0 0 0 0 0 0
  alterparam dd = $dv
  reset
  if $kk > 4
    let tc = $kk - 5
    let l0 = (tc - 2*floor(tc/2))*vsupc
    let l1 = (floor(tc/2) - 2*floor(tc/4))*vsupc
    let l2 = floor(tc/4)*vsupc
    set code = $&tc
    alter vt0 dc = $&l0
    alter vt1 dc = $&l1
    alter vt2 dc = $&l2
  end
  tran 50p 520n 0 50p
  meas tran vs avg v(vdda) from=150n to=190n
  meas tran iavg avg i(vdda) from=150n to=190n
  meas tran pu0 find v(vcp) at=205n
  meas tran pu1 find v(vcp) at=235n
  meas tran pi0 find v(vcp) at=275n
  meas tran pi1 find v(vcp) at=315n
  meas tran pd0 find v(vcp) at=325n
  meas tran pd1 find v(vcp) at=355n
  meas tran pb0 find v(vcp) at=445n
  meas tran pb1 find v(vcp) at=475n
  meas tran nu0 find v(vcn) at=205n
  meas tran nu1 find v(vcn) at=235n
  meas tran ni0 find v(vcn) at=275n
  meas tran ni1 find v(vcn) at=315n
  meas tran nd0 find v(vcn) at=325n
  meas tran nd1 find v(vcn) at=355n
  meas tran nb0 find v(vcn) at=445n
  meas tran nb1 find v(vcn) at=475n
  let c = $cload
  let ip_idle = c*(pi1-pi0)/40n
  let in_idle = c*(ni1-ni0)/40n
  let iup_p = (c*(pu1-pu0)/30n - ip_idle)*1e6
  let iup_n = -(c*(nu1-nu0)/30n - in_idle)*1e6
  let idn_p = -(c*(pd1-pd0)/30n - ip_idle)*1e6
  let idn_n = (c*(nd1-nd0)/30n - in_idle)*1e6
  let ib_p = (c*(pb1-pb0)/30n - ip_idle)*1e6
  let ib_n = (c*(nb1-nb0)/30n - in_idle)*1e6
  let iup = (iup_p + iup_n)/2
  let idn = (idn_p + idn_n)/2
  let ia = (iup + idn)/2
  let mis = 100*(iup - idn)/ia
  let ibd = (ib_p - ib_n)/2
  let vctl = pu0 - nu0
  let pw = -iavg*vs*1e3
  let idl = (ip_idle - in_idle)/2*1e9
  if $kk < 5
    echo "window vctl $&vctl V: up into vcp $&iup_p out of vcn $&iup_n, dn out of vcp $&idn_p into vcn $&idn_n uA; mismatch $&mis %; both on $&ibd uA; idle $&idl nA; pump power $&pw mW"
    foreach x $&iup_p $&iup_n $&idn_p $&idn_n
      if $x < $imin
        set imin = $x
      end
      if $x > $imax
        set imax = $x
      end
    end
    let am = abs(mis)
    if am > $mmax
      set mmax = $&am
    end
    if $kk = 2
      set inom = $&ia
      set iupn = $&iup
      set idnn = $&idn
      set pnom = $&pw
      set bnom = $&ibd
    end
  else
    echo "trim $code: $&ia uA a side (up $&iup, dn $&idn)"
    set itr$code = $&ia
  end
  let kn = $kk + 1
  set kk = $&kn
end
let lo = 100*($imin - $inom)/$inom
let hi = 100*($imax - $inom)/$inom
let rk = $rfilt/1e3
let ixr = $inom*1e-6*$rfilt
echo "icp_ua = $inom"
echo "icp_up_ua = $iupn"
echo "icp_dn_ua = $idnn"
echo "icp_window_min_pct = $&lo"
echo "icp_window_max_pct = $&hi"
echo "mismatch_pct = $mmax"
echo "both_on_ua = $bnom"
echo "r_lf_kohm = $&rk"
echo "ixr_v = $&ixr"
echo "icp_trim0_ua = $itr0"
echo "icp_trim1_ua = $itr1"
echo "icp_trim2_ua = $itr2"
echo "icp_trim3_ua = $itr3"
echo "icp_trim4_ua = $itr4"
echo "icp_trim5_ua = $itr5"
echo "icp_trim6_ua = $itr6"
echo "icp_trim7_ua = $itr7"
echo "power_mw = $pnom"
.endc
.end
