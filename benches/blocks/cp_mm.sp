* hipq_cp: up/dn mismatch at the window's two edges, the short form of
* cp_current.sp for mismatch samples (one sample a run).
* trim 2, vctl = +0.8 V and -0.8 V (vcp, vcn = vdda/2 +- 0.4 V). The outputs
* sit on 40 pF of kit MIM a side behind zero-volt ammeters; each current is
* the ammeter's average over 30 ns inside a 40 ns pulse, less its idle
* average between the pulses, so the capacitors' own mismatch drops out.
*   up (200-240 ns): into vcp and out of vcn; dn (320-360 ns): the reverse.
*   I_up = (into vcp + out of vcn)/2, I_dn likewise; mismatch =
*   100 (I_up - I_dn) / ((I_up + I_dn)/2) at each edge.
* Printed: mm_p08_pct, mm_m08_pct (signed), mm_pct (the larger magnitude of
* the two: |up - dn| / mean at the worse edge), icp_ua (mean of up and dn at
* +0.8 V).
* up, upb, dn, dnb come from pulse sources (100 ps edges) through two kit
* inverters each; en, pre and trim through two kit inverters from levels;
* hipq_bias supplies ib_cp and ib_cmfb.
* A design deck: `signoff sim` supplies the models, corner, temperature,
* mismatch switch and seed, and the cells (hipq_cp, hipq_bias by name); the
* supply is {vdd}.
.param dd=0.4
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

* up: 200-240 ns; dn: 320-360 ns
vup sup 0 pwl(0 0 200n 0 200.1n {vdd} 240n {vdd} 240.1n 0)
vupb supb 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 240n 0 240.1n {vdd})
vdn sdn 0 pwl(0 0 320n 0 320.1n {vdd} 360n {vdd} 360.1n 0)
vdnb sdnb 0 pwl(0 {vdd} 320n {vdd} 320.1n 0 360n 0 360.1n {vdd})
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

xdut vdda 0 up upb dn dnb en p1 p0 t2 t1 t0 ib_cp ib_cmfb op on op on hipq_cp
* zero-volt ammeters between the pump and its load
vap op vcp 0
van on vcn 0
* 40 pF a side holds each output near its window voltage (29 mV a pulse)
xlp vcp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=20 m=20
xln vcn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=20 m=20
.ic v(vcp)={vdd/2+dd} v(vcn)={vdd/2-dd} v(op)={vdd/2+dd} v(on)={vdd/2-dd}

.control
set num_threads=1
set kk = 0
foreach dv 0.4 -0.4
  alterparam dd = $dv
  reset
  tran 50p 365n 0 50p
  meas tran pu avg i(vap) from=205n to=235n
  meas tran nu avg i(van) from=205n to=235n
  meas tran pi avg i(vap) from=275n to=315n
  meas tran ni avg i(van) from=275n to=315n
  meas tran pd avg i(vap) from=325n to=355n
  meas tran nd avg i(van) from=325n to=355n
  meas tran vp0 find v(vcp) at=200n
  meas tran vn0 find v(vcn) at=200n
  let v0 = vp0 - vn0
  let iup = ((pu - pi) - (nu - ni))/2*1e6
  let idn = (-(pd - pi) + (nd - ni))/2*1e6
  let ia = (iup + idn)/2
  let mis = 100*(iup - idn)/ia
  echo "vctl $&v0 V: up $&iup uA, dn $&idn uA, mismatch $&mis %"
  if $kk = 0
    set mp = $&mis
    set ip = $&ia
  else
    set mm = $&mis
  end
  let kn = $kk + 1
  set kk = $&kn
end
let amp = abs($mp)
let amm = abs($mm)
let aw = amp
if amm > amp
  let aw = amm
end
echo "mm_p08_pct = $mp"
echo "mm_m08_pct = $mm"
echo "mm_pct = $&aw"
echo "icp_ua = $ip"
.endc
.end
