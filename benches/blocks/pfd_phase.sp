* hipq_pfd design deck: reset pulse and dead zone over phase, wide's threshold, stuck, en hold
*
* A plain deck: signoff sim supplies the kit's models, the corner (.temp, vdd) and the cells,
*   signoff sim signoff/hipq.toml pfd_phase --corner ss_hot
* One run of 55 reference cycles at 50 MHz. Reference edges at the source come at
* t(k) = 5 ns + k x 20 ns; fb's edge in cycle k comes at t(k) + o(k), o(k) listed below, and fb
* stays high 1.25 ns (the divider's pulse is one ring period long).
*   k = 0-1     en low, fb 3 ns early: up and dn must stay low
*   k = 2       en high (raised 1 ns after the previous reference edge), o = 0
*   k = 3-19    o = -2, -1, -0.3, -0.1, -0.05, -0.02, -0.01, -0.005, 0, +0.005, +0.01, +0.02,
*               +0.05, +0.1, +0.3, +1, +2 ns: reset pulse, up - dn, dead zone, output edges
*   k = 20-32   o = +0.20 to +0.68 ns in 40 ps steps (up leads): wide's threshold
*   k = 33-45   o = -0.20 to -0.68 ns (dn leads): wide's threshold
*   k = 46      o = 0 (wide back low)
*   k = 47      arm high (raised 1 ns after reference edge 46), o = 0: stuck stays low
*   k = 48      o = +6 ns: up outlasts 3 ns, stuck fires and ends it
*   k = 49      o = 0: up and dn held low by stuck
*   k = 50      en low (from 2 ns after edge 49 to 2 ns after edge 50): stuck clears
*   k = 51      o = 0: a normal pair of pulses with arm still high
*   k = 52      o = -6 ns: dn outlasts 3 ns, stuck fires
*   k = 53      o = 0: held; en and arm fall 2 ns after edge 53
* Clocks and logic pins: sources with 150 ps edges through about 3 kOhm of kit poly and two kit
* inverters (drv). Loads: up and dn each drive one NAND2 input of the pump (kit pfet and nfet,
* 1 um each), upb and dnb one NOR2 input (pfet 2 um, nfet 0.5 um), as in hipq_cp; wide and stuck
* one logic input (a kit inverter). The cell carries its own wire estimates (20 fF a port).
*
* Figures (all from the transistors at the corner signoff runs):
*   reset_min_ps, reset_max_ps  both up and dn high (from the later rise to the earlier fall at vdd/2), over every
*                               cycle with both edges (k = 2-47, 51); reset_zero_ps at o = 0
*   net_zero_ps                 up width - dn width at o = 0
*   gain_20ps                   (net(+20 ps) - net(-20 ps)) / 40 ps: 1 is a linear detector
*   dead_zone_ps                the largest |o| of 5, 10, 20 ps whose net pulse (less net at 0)
*                               is under half of o or of the wrong sign; 0 when all respond
*   wide_threshold_up_ns, _dn_ns, wide_threshold_ns
*                               XOR width (|up width - dn width|) midway between the widest
*                               cycle that left wide low and the narrowest that set it; the
*                               mean of both signs; wide read 15 ns after each reference edge
*   wide_errors                 cycles of the sweep that break the order (a low above a high),
*                               plus cycles with |o| <= 0.1 ns that set wide (0 is right)
*   stuck_ns, stuck_dn_ns       from up's (dn's) rising edge to stuck's, with arm high
*   up_width_stuck_ns           up's whole width in the stuck cycle
*   hold_max_v                  the highest of up and dn while en is low or stuck holds
*   stuck_false_v               stuck's highest value before it should fire (arm high, o = 0)
*   skew_*_ps                   upb's edge minus up's (dnb's minus dn's) at vdd/2, rising and
*                               falling output; edge_*_ps: 20-80 % times of up and dn
*   power_uw                    supply power over cycles 3-19
.param t0=5n tp=20n tr=150p th=1.25n
.csparam vdd_c={vdd}

vdd_drv vdrv 0 {vdd}
vdd_pfd vddd 0 {vdd}

.subckt drv vdd in out
* a logic source: about 3 kOhm of kit poly into two kit inverters
xr in inr 0 sky130_fd_pr__res_high_po_0p69 l=2
xp1 mid inr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn1 mid inr 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt nandin in vdd
* one NAND2 input of the pump: pfet and nfet gates of 1 um
xn a in b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp a in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt norin in vdd
* one NOR2 input of the pump: pfet 2 um, nfet 0.5 um
xn a in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp a in b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt logicin in vdd
xp o in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn o in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

vref ref_src 0 pulse(0 {vdd} {t0} {tr} {tr} {tp/2-tr} {tp})
vfb fb_src 0 pwl(0 0
+ {t0+0*tp-3n} 0 {t0+0*tp-3n+tr} {vdd} {t0+0*tp-3n+th} {vdd} {t0+0*tp-3n+th+tr} 0
+ {t0+1*tp-3n} 0 {t0+1*tp-3n+tr} {vdd} {t0+1*tp-3n+th} {vdd} {t0+1*tp-3n+th+tr} 0
+ {t0+2*tp+0} 0 {t0+2*tp+0+tr} {vdd} {t0+2*tp+0+th} {vdd} {t0+2*tp+0+th+tr} 0
+ {t0+3*tp-2n} 0 {t0+3*tp-2n+tr} {vdd} {t0+3*tp-2n+th} {vdd} {t0+3*tp-2n+th+tr} 0
+ {t0+4*tp-1n} 0 {t0+4*tp-1n+tr} {vdd} {t0+4*tp-1n+th} {vdd} {t0+4*tp-1n+th+tr} 0
+ {t0+5*tp-0.3n} 0 {t0+5*tp-0.3n+tr} {vdd} {t0+5*tp-0.3n+th} {vdd} {t0+5*tp-0.3n+th+tr} 0
+ {t0+6*tp-0.1n} 0 {t0+6*tp-0.1n+tr} {vdd} {t0+6*tp-0.1n+th} {vdd} {t0+6*tp-0.1n+th+tr} 0
+ {t0+7*tp-50p} 0 {t0+7*tp-50p+tr} {vdd} {t0+7*tp-50p+th} {vdd} {t0+7*tp-50p+th+tr} 0
+ {t0+8*tp-20p} 0 {t0+8*tp-20p+tr} {vdd} {t0+8*tp-20p+th} {vdd} {t0+8*tp-20p+th+tr} 0
+ {t0+9*tp-10p} 0 {t0+9*tp-10p+tr} {vdd} {t0+9*tp-10p+th} {vdd} {t0+9*tp-10p+th+tr} 0
+ {t0+10*tp-5p} 0 {t0+10*tp-5p+tr} {vdd} {t0+10*tp-5p+th} {vdd} {t0+10*tp-5p+th+tr} 0
+ {t0+11*tp+0} 0 {t0+11*tp+0+tr} {vdd} {t0+11*tp+0+th} {vdd} {t0+11*tp+0+th+tr} 0
+ {t0+12*tp+5p} 0 {t0+12*tp+5p+tr} {vdd} {t0+12*tp+5p+th} {vdd} {t0+12*tp+5p+th+tr} 0
+ {t0+13*tp+10p} 0 {t0+13*tp+10p+tr} {vdd} {t0+13*tp+10p+th} {vdd} {t0+13*tp+10p+th+tr} 0
+ {t0+14*tp+20p} 0 {t0+14*tp+20p+tr} {vdd} {t0+14*tp+20p+th} {vdd} {t0+14*tp+20p+th+tr} 0
+ {t0+15*tp+50p} 0 {t0+15*tp+50p+tr} {vdd} {t0+15*tp+50p+th} {vdd} {t0+15*tp+50p+th+tr} 0
+ {t0+16*tp+0.1n} 0 {t0+16*tp+0.1n+tr} {vdd} {t0+16*tp+0.1n+th} {vdd} {t0+16*tp+0.1n+th+tr} 0
+ {t0+17*tp+0.3n} 0 {t0+17*tp+0.3n+tr} {vdd} {t0+17*tp+0.3n+th} {vdd} {t0+17*tp+0.3n+th+tr} 0
+ {t0+18*tp+1n} 0 {t0+18*tp+1n+tr} {vdd} {t0+18*tp+1n+th} {vdd} {t0+18*tp+1n+th+tr} 0
+ {t0+19*tp+2n} 0 {t0+19*tp+2n+tr} {vdd} {t0+19*tp+2n+th} {vdd} {t0+19*tp+2n+th+tr} 0
+ {t0+20*tp+0.20n} 0 {t0+20*tp+0.20n+tr} {vdd} {t0+20*tp+0.20n+th} {vdd} {t0+20*tp+0.20n+th+tr} 0
+ {t0+21*tp+0.24n} 0 {t0+21*tp+0.24n+tr} {vdd} {t0+21*tp+0.24n+th} {vdd} {t0+21*tp+0.24n+th+tr} 0
+ {t0+22*tp+0.28n} 0 {t0+22*tp+0.28n+tr} {vdd} {t0+22*tp+0.28n+th} {vdd} {t0+22*tp+0.28n+th+tr} 0
+ {t0+23*tp+0.32n} 0 {t0+23*tp+0.32n+tr} {vdd} {t0+23*tp+0.32n+th} {vdd} {t0+23*tp+0.32n+th+tr} 0
+ {t0+24*tp+0.36n} 0 {t0+24*tp+0.36n+tr} {vdd} {t0+24*tp+0.36n+th} {vdd} {t0+24*tp+0.36n+th+tr} 0
+ {t0+25*tp+0.40n} 0 {t0+25*tp+0.40n+tr} {vdd} {t0+25*tp+0.40n+th} {vdd} {t0+25*tp+0.40n+th+tr} 0
+ {t0+26*tp+0.44n} 0 {t0+26*tp+0.44n+tr} {vdd} {t0+26*tp+0.44n+th} {vdd} {t0+26*tp+0.44n+th+tr} 0
+ {t0+27*tp+0.48n} 0 {t0+27*tp+0.48n+tr} {vdd} {t0+27*tp+0.48n+th} {vdd} {t0+27*tp+0.48n+th+tr} 0
+ {t0+28*tp+0.52n} 0 {t0+28*tp+0.52n+tr} {vdd} {t0+28*tp+0.52n+th} {vdd} {t0+28*tp+0.52n+th+tr} 0
+ {t0+29*tp+0.56n} 0 {t0+29*tp+0.56n+tr} {vdd} {t0+29*tp+0.56n+th} {vdd} {t0+29*tp+0.56n+th+tr} 0
+ {t0+30*tp+0.60n} 0 {t0+30*tp+0.60n+tr} {vdd} {t0+30*tp+0.60n+th} {vdd} {t0+30*tp+0.60n+th+tr} 0
+ {t0+31*tp+0.64n} 0 {t0+31*tp+0.64n+tr} {vdd} {t0+31*tp+0.64n+th} {vdd} {t0+31*tp+0.64n+th+tr} 0
+ {t0+32*tp+0.68n} 0 {t0+32*tp+0.68n+tr} {vdd} {t0+32*tp+0.68n+th} {vdd} {t0+32*tp+0.68n+th+tr} 0
+ {t0+33*tp-0.20n} 0 {t0+33*tp-0.20n+tr} {vdd} {t0+33*tp-0.20n+th} {vdd} {t0+33*tp-0.20n+th+tr} 0
+ {t0+34*tp-0.24n} 0 {t0+34*tp-0.24n+tr} {vdd} {t0+34*tp-0.24n+th} {vdd} {t0+34*tp-0.24n+th+tr} 0
+ {t0+35*tp-0.28n} 0 {t0+35*tp-0.28n+tr} {vdd} {t0+35*tp-0.28n+th} {vdd} {t0+35*tp-0.28n+th+tr} 0
+ {t0+36*tp-0.32n} 0 {t0+36*tp-0.32n+tr} {vdd} {t0+36*tp-0.32n+th} {vdd} {t0+36*tp-0.32n+th+tr} 0
+ {t0+37*tp-0.36n} 0 {t0+37*tp-0.36n+tr} {vdd} {t0+37*tp-0.36n+th} {vdd} {t0+37*tp-0.36n+th+tr} 0
+ {t0+38*tp-0.40n} 0 {t0+38*tp-0.40n+tr} {vdd} {t0+38*tp-0.40n+th} {vdd} {t0+38*tp-0.40n+th+tr} 0
+ {t0+39*tp-0.44n} 0 {t0+39*tp-0.44n+tr} {vdd} {t0+39*tp-0.44n+th} {vdd} {t0+39*tp-0.44n+th+tr} 0
+ {t0+40*tp-0.48n} 0 {t0+40*tp-0.48n+tr} {vdd} {t0+40*tp-0.48n+th} {vdd} {t0+40*tp-0.48n+th+tr} 0
+ {t0+41*tp-0.52n} 0 {t0+41*tp-0.52n+tr} {vdd} {t0+41*tp-0.52n+th} {vdd} {t0+41*tp-0.52n+th+tr} 0
+ {t0+42*tp-0.56n} 0 {t0+42*tp-0.56n+tr} {vdd} {t0+42*tp-0.56n+th} {vdd} {t0+42*tp-0.56n+th+tr} 0
+ {t0+43*tp-0.60n} 0 {t0+43*tp-0.60n+tr} {vdd} {t0+43*tp-0.60n+th} {vdd} {t0+43*tp-0.60n+th+tr} 0
+ {t0+44*tp-0.64n} 0 {t0+44*tp-0.64n+tr} {vdd} {t0+44*tp-0.64n+th} {vdd} {t0+44*tp-0.64n+th+tr} 0
+ {t0+45*tp-0.68n} 0 {t0+45*tp-0.68n+tr} {vdd} {t0+45*tp-0.68n+th} {vdd} {t0+45*tp-0.68n+th+tr} 0
+ {t0+46*tp+0} 0 {t0+46*tp+0+tr} {vdd} {t0+46*tp+0+th} {vdd} {t0+46*tp+0+th+tr} 0
+ {t0+47*tp+0} 0 {t0+47*tp+0+tr} {vdd} {t0+47*tp+0+th} {vdd} {t0+47*tp+0+th+tr} 0
+ {t0+48*tp+6n} 0 {t0+48*tp+6n+tr} {vdd} {t0+48*tp+6n+th} {vdd} {t0+48*tp+6n+th+tr} 0
+ {t0+49*tp+0} 0 {t0+49*tp+0+tr} {vdd} {t0+49*tp+0+th} {vdd} {t0+49*tp+0+th+tr} 0
+ {t0+50*tp+0} 0 {t0+50*tp+0+tr} {vdd} {t0+50*tp+0+th} {vdd} {t0+50*tp+0+th+tr} 0
+ {t0+51*tp+0} 0 {t0+51*tp+0+tr} {vdd} {t0+51*tp+0+th} {vdd} {t0+51*tp+0+th+tr} 0
+ {t0+52*tp-6n} 0 {t0+52*tp-6n+tr} {vdd} {t0+52*tp-6n+th} {vdd} {t0+52*tp-6n+th+tr} 0
+ {t0+53*tp+0} 0 {t0+53*tp+0+tr} {vdd} {t0+53*tp+0+th} {vdd} {t0+53*tp+0+th+tr} 0
+ )
ven en_src 0 pwl(0 0 {t0+1*tp+1n} 0 {t0+1*tp+1n+tr} {vdd}
+ {t0+49*tp+2n} {vdd} {t0+49*tp+2n+tr} 0 {t0+50*tp+2n} 0 {t0+50*tp+2n+tr} {vdd}
+ {t0+53*tp+2n} {vdd} {t0+53*tp+2n+tr} 0)
varm arm_src 0 pwl(0 0 {t0+46*tp+1n} 0 {t0+46*tp+1n+tr} {vdd} {t0+53*tp+2n} {vdd} {t0+53*tp+2n+tr} 0)
xdr vdrv ref_src ref drv
xdf vdrv fb_src fb drv
xde vdrv en_src en drv
xda vdrv arm_src arm drv

xdut vddd 0 ref fb en arm up upb dn dnb wide stuck hipq_pfd
xl1 up vddd nandin
xl2 upb vddd norin
xl3 dn vddd nandin
xl4 dnb vddd norin
xl5 wide vddd logicin
xl6 stuck vddd logicin

.option method=trap
.control
set num_threads=1
tran 2p 1085n 0 10p
let hv = vdd_c/2
* fb's offset o(k) (s) of cycles 0-53
compose offs values (-3n) (-3n) 0 (-2n) (-1n) (-0.3n) (-0.1n) (-50p) (-20p) (-10p) (-5p) 0 5p 10p 20p 50p 0.1n 0.3n 1n 2n 0.20n 0.24n 0.28n 0.32n 0.36n 0.40n 0.44n 0.48n 0.52n 0.56n 0.60n 0.64n 0.68n (-0.20n) (-0.24n) (-0.28n) (-0.32n) (-0.36n) (-0.40n) (-0.44n) (-0.48n) (-0.52n) (-0.56n) (-0.60n) (-0.64n) (-0.68n) 0 0 6n 0 0 0 (-6n) 0
let ncyc = 54
if length(offs) <> ncyc
  echo "error: the offset list does not hold 54 cycles"
  quit 1
end
let tur = vector(ncyc)*0
let tuf = vector(ncyc)*0
let tdr = vector(ncyc)*0
let tdf = vector(ncyc)*0
let wid = vector(ncyc)*0
* cycles with both edges and en high: 2-47 and 51; each cycle's crossings print once, as cK_...
let k = 2
while k <= 51
  if k = 48
    let k = 51
  end
  set kk = "$&k"
  let ts = 5n + k*20n - 2.6n
  meas tran c{$kk}_up_rise when v(up)=$&hv rise=1 td=$&ts
  meas tran c{$kk}_up_fall when v(up)=$&hv fall=1 td=$&ts
  meas tran c{$kk}_dn_rise when v(dn)=$&hv rise=1 td=$&ts
  meas tran c{$kk}_dn_fall when v(dn)=$&hv fall=1 td=$&ts
  let tw = 5n + k*20n + 15n
  meas tran c{$kk}_wide find v(wide) at=$&tw
  let tur[k] = c{$kk}_up_rise
  let tuf[k] = c{$kk}_up_fall
  let tdr[k] = c{$kk}_dn_rise
  let tdf[k] = c{$kk}_dn_fall
  let wid[k] = c{$kk}_wide
  let k = k + 1
end
let wup = tuf - tur
let wdn = tdf - tdr
* both high: from the later rise to the earlier fall
let wbo = (tuf + tdf - abs(tuf - tdf))/2 - (tur + tdr + abs(tur - tdr))/2

* reset pulse over every cycle with both edges
let rmin = 1
let rmax = 0
let k = 2
while k <= 51
  if k = 48
    let k = 51
  end
  if wbo[k] < rmin
    let rmin = wbo[k]
  end
  if wbo[k] > rmax
    let rmax = wbo[k]
  end
  let k = k + 1
end
let reset_min_ps = rmin*1e12
let reset_max_ps = rmax*1e12
let reset_zero_ps = wbo[11]*1e12
echo "reset_min_ps = $&reset_min_ps"
echo "reset_max_ps = $&reset_max_ps"
echo "reset_zero_ps = $&reset_zero_ps"

* up - dn against the offset; dead zone at 5, 10, 20 ps (cycles 10/12, 9/13, 8/14)
let net = wup - wdn
let net_zero_ps = net[11]*1e12
let gain_20ps = (net[14] - net[8])/40p
echo "net_zero_ps = $&net_zero_ps"
echo "gain_20ps = $&gain_20ps"
let net_m2ns_ps = net[3]*1e12
let net_p2ns_ps = net[19]*1e12
echo "net_m2ns_ps = $&net_m2ns_ps"
echo "net_p2ns_ps = $&net_p2ns_ps"
let dz = 0
compose kp values 12 13 14
compose km values 10 9 8
compose om values 5p 10p 20p
let j = 0
while j < 3
  let rp = net[kp[j]] - net[11]
  let rm = net[11] - net[km[j]]
  if rp < om[j]/2
    let dz = om[j]
  end
  if rm < om[j]/2
    let dz = om[j]
  end
  let j = j + 1
end
let dead_zone_ps = dz*1e12
echo "dead_zone_ps = $&dead_zone_ps"

* wide: the sweep, up leading (cycles 20-32) and dn leading (33-45)
let werr = 0
let k = 3
while k <= 19
  if abs(offs[k]) <= 0.1n
    if wid[k] > hv
      let werr = werr + 1
    end
  end
  let k = k + 1
end
let wth = vector(2)*0
let s = 0
while s < 2
  let k0 = 20 + 13*s
  let lowmax = 0
  let highmin = 1
  let k = k0
  while k < k0 + 13
    let x = abs(net[k])
    if wid[k] > hv
      if x < highmin
        let highmin = x
      end
    else
      if x > lowmax
        let lowmax = x
      end
    end
    let k = k + 1
  end
  if lowmax > highmin
    let werr = werr + 1
  end
  if lowmax = 0
    echo "wide: set at every width of the sweep (sign $&s)"
    let werr = werr + 100
  end
  if highmin = 1
    echo "wide: low at every width of the sweep (sign $&s)"
    let werr = werr + 100
  end
  let wth[s] = (lowmax + highmin)/2
  let s = s + 1
end
let wide_errors = werr
* a threshold is printed only where the sweep bracketed it on both sides
if werr < 100
  let wide_threshold_up_ns = wth[0]*1e9
  let wide_threshold_dn_ns = wth[1]*1e9
  let wide_threshold_ns = (wth[0] + wth[1])/2*1e9
  echo "wide_threshold_up_ns = $&wide_threshold_up_ns"
  echo "wide_threshold_dn_ns = $&wide_threshold_dn_ns"
  echo "wide_threshold_ns = $&wide_threshold_ns"
end
echo "wide_errors = $&wide_errors"

* stuck: up held in cycle 48, dn in cycle 52
meas tran t_stu_up when v(up)=$&hv rise=1 td=965n
meas tran t_stu when v(stuck)=$&hv rise=1 td=965n
meas tran t_stu_upf when v(up)=$&hv fall=1 td=965n
meas tran t_std_dn when v(dn)=$&hv rise=1 td=1038n
meas tran t_std when v(stuck)=$&hv rise=1 td=1038n
let stuck_ns = (t_stu - t_stu_up)*1e9
let stuck_dn_ns = (t_std - t_std_dn)*1e9
let up_width_stuck_ns = (t_stu_upf - t_stu_up)*1e9
echo "stuck_ns = $&stuck_ns"
echo "stuck_dn_ns = $&stuck_dn_ns"
echo "up_width_stuck_ns = $&up_width_stuck_ns"
meas tran stuck_false_v max v(stuck) from=0 to=965n
* up and dn while en is low (cycles 0-1, 50) or stuck holds (the cycles after each firing)
meas tran hup_a max v(up) from=0 to=26n
meas tran hdn_a max v(dn) from=0 to=26n
meas tran hup_b max v(up) from=975n to=1024n
meas tran hdn_b max v(dn) from=975n to=1024n
meas tran hup_c max v(up) from=1047n to=1085n
meas tran hdn_c max v(dn) from=1047n to=1085n
let hh = vector(6)*0
let hh[0] = hup_a
let hh[1] = hdn_a
let hh[2] = hup_b
let hh[3] = hdn_b
let hh[4] = hup_c
let hh[5] = hdn_c
let hold_max_v = vecmax(hh)
echo "hold_max_v = $&hold_max_v"
meas tran stuck_cleared_v find v(stuck) at=1025n

* output pairs at o = +1 ns (cycle 18, up alone) and -1 ns (cycle 4, dn alone)
meas tran sk_ur trig v(up) val=$&hv rise=1 td=362n targ v(upb) val=$&hv fall=1 td=362n
meas tran sk_uf trig v(up) val=$&hv fall=1 td=362n targ v(upb) val=$&hv rise=1 td=362n
meas tran sk_dr trig v(dn) val=$&hv rise=1 td=82n targ v(dnb) val=$&hv fall=1 td=82n
meas tran sk_df trig v(dn) val=$&hv fall=1 td=82n targ v(dnb) val=$&hv rise=1 td=82n
let v20 = 0.2*vdd_c
let v80 = 0.8*vdd_c
meas tran ed_ur trig v(up) val=$&v20 rise=1 td=362n targ v(up) val=$&v80 rise=1 td=362n
meas tran ed_uf trig v(up) val=$&v80 fall=1 td=362n targ v(up) val=$&v20 fall=1 td=362n
meas tran ed_dr trig v(dn) val=$&v20 rise=1 td=82n targ v(dn) val=$&v80 rise=1 td=82n
meas tran ed_df trig v(dn) val=$&v80 fall=1 td=82n targ v(dn) val=$&v20 fall=1 td=82n
let skew_up_rise_ps = sk_ur*1e12
let skew_up_fall_ps = sk_uf*1e12
let skew_dn_rise_ps = sk_dr*1e12
let skew_dn_fall_ps = sk_df*1e12
let edge_up_rise_ps = ed_ur*1e12
let edge_up_fall_ps = ed_uf*1e12
let edge_dn_rise_ps = ed_dr*1e12
let edge_dn_fall_ps = ed_df*1e12
echo "skew_up_rise_ps = $&skew_up_rise_ps"
echo "skew_up_fall_ps = $&skew_up_fall_ps"
echo "skew_dn_rise_ps = $&skew_dn_rise_ps"
echo "skew_dn_fall_ps = $&skew_dn_fall_ps"
echo "edge_up_rise_ps = $&edge_up_rise_ps"
echo "edge_up_fall_ps = $&edge_up_fall_ps"
echo "edge_dn_rise_ps = $&edge_dn_rise_ps"
echo "edge_dn_fall_ps = $&edge_dn_fall_ps"
let ipfd = -i(vdd_pfd)
meas tran ipfd_avg avg ipfd from=62n to=402n
let power_uw = ipfd_avg*vdd_c*1e6
echo "power_uw = $&power_uw"
.endc
.end
