* hipq_cp into hipq_lf: the leak across vctl at the window's ends.
* The pump idles (up and dn low) with en high, then holds (en low); vctl
* starts at +0.8 V and at -0.8 V (vcp, vcn = vdda/2 +- 0.4 V, each node 0.5 V
* from a rail at 1.8 V) with the filter charged to it.  The leak is the net
* current that moves vctl, (I into vcp and zp - I into vcn and zn)/2, read
* by zero-volt ammeters between the pump and the filter (outputs and C1
* nodes, where the preset ties sit) and averaged over 2 to 4 us;
* + raises vctl.  The common-mode error, (vcp + vcn)/2 - vdda/2, is read at
* 4 us.  Printed, en high: leak_p08_na, leak_m08_na, cm_err_p08_mv,
* cm_err_m08_mv; en low: hold_leak_p08_na, hold_leak_m08_na.
* up, upb, dn, dnb, en, pre and trim come through two kit inverters from
* levels; hipq_bias supplies ib_cp and ib_cmfb.
* A design deck: `signoff sim` supplies the models, corner, temperature and
* the cells (hipq_cp, hipq_bias, hipq_lf by name); the supply is {vdd}.
.param dd=0.4 enl=1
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

xdut vdda 0 up upb dn dnb en p1 p0 t2 t1 t0 ib_cp ib_cmfb op on ozp ozn hipq_cp
* zero-volt ammeters between the pump and the filter
vap op vcp 0
van on vcn 0
vazp ozp zp 0
vazn ozn zn 0
xlf vcp vcn zp zn 0 hipq_lf
.ic v(vcp)={vdd/2+dd} v(vcn)={vdd/2-dd} v(zp)={vdd/2+dd} v(zn)={vdd/2-dd} v(op)={vdd/2+dd} v(on)={vdd/2-dd} v(ozp)={vdd/2+dd} v(ozn)={vdd/2-dd}

.control
set num_threads=1
let vh = 0
foreach e 1 0
  alterparam enl = $e
  foreach d 0.4 -0.4
    alterparam dd = $d
    reset
    tran 5n 4u 0 10n
    meas tran ip avg i(vap) from=2u to=4u
    meas tran in avg i(van) from=2u to=4u
    meas tran izp avg i(vazp) from=2u to=4u
    meas tran izn avg i(vazn) from=2u to=4u
    meas tran vpe find v(vcp) at=4u
    meas tran vne find v(vcn) at=4u
    meas tran va find v(vdda) at=4u
    let lk = (ip + izp - in - izn)/2*1e9
    let cme = ((vpe + vne)/2 - va/2)*1e3
    let vc = vpe - vne
    echo "en $e, vctl $&vc V: leak $&lk nA, common-mode error $&cme mV"
    if $e = 1
      if $d = 0.4
        set lp = $&lk
        set cep = $&cme
      else
        set lm = $&lk
        set cen = $&cme
      end
    else
      if $d = 0.4
        set hp = $&lk
      else
        set hm = $&lk
      end
    end
  end
end
echo "leak_p08_na = $lp"
echo "leak_m08_na = $lm"
echo "cm_err_p08_mv = $cep"
echo "cm_err_m08_mv = $cen"
echo "hold_leak_p08_na = $hp"
echo "hold_leak_m08_na = $hm"
.endc
.end
