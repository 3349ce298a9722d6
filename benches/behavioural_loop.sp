* HIPQ behavioural loop: a design aid, no sign-off bench.
* Behavioural blocks only (XSPICE PFD, oscillator and divider; B-source pump;
* ideal R and C filter) close the loop of the HIPQ integration notes, section
* "Loop values", at N = 16 from 50 MHz: it checks the filter and the loop's
* phase-step settling before any transistor exists. No figure here is the IP's.
*
* Run from the project root:  ngspice -b benches/behavioural_loop.sp
* It runs the loop at Kvco x 1, 0.66 and 1.58 (the gain spread of the
* architecture), each from vctl = 0 (800 MHz, the right value) with the
* divided clock 2 ns behind the reference, for 2.5 us, and prints for each:
* the phase error at the PFD at the first and the last pair of edges, the
* output frequency over the last 200 ns, and the time from the first
* reference edge until the phase error stays within 30 ps of its final value
* and of zero.
* Exits 1 when a measurement fails or a run does not settle to 30 ps.

.param fref = 50e6       $ reference
.param n = 16            $ divide ratio, N = 2P + S with P = 8, S = 0
.param f0 = 800e6        $ oscillator at vctl = 0: N x fref, so the preset vctl is 0
.param kv = 80e6         $ Kvco, Hz per volt of vctl: 0.10 x 800 MHz
.param kg = 1            $ factor on Kvco (the loop-gain spread is 0.66 to 1.58)
.param icp = 28.6u       $ pump current a side, trim 2
.param rf = 28.5k        $ filter R a side
.param c1f = 26p         $ filter C1 a side, zero at 0.21 MHz
.param c2f = 0.87p       $ filter C2 a side, C1 / 30
.param terr = 2n         $ start: the divided clock's edge this far behind the reference's
.param tdig = 10p        $ every XSPICE delay is set; the defaults are 1 ns
.param treset = 200p     $ PFD reset delay, inside the 150 to 250 ps of the plan
.param tstop = 2.5u      $ run
.csparam fref = {fref}
.csparam tstop = {tstop}

* ---- reference: 50 MHz, first rising edge placed terr before the divided
* clock's first (the oscillator's (n/2)-th rising edge, at (n/2 - 0.5)/f0 + 2 tdig).
vrc rc 0 0
aref rc ref refosc
.model refosc d_osc(cntl_array=[-1 1] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase={360*(0.5 - fref*((n/2 - 0.5)/f0 + tdig - terr))} rise_delay={tdig} fall_delay={tdig})

* ---- PFD: tri-state, two D flip-flops with D = 1, reset by their AND after treset
apull one pull1
.model pull1 d_pullup(load=0)
aup one ref NULL rst up NULL pfdff
adn one fb NULL rst dn NULL pfdff
arst [up dn] rst rstand
.model pfdff d_dff(clk_delay={tdig} set_delay={tdig} reset_delay={tdig}
+ rise_delay={tdig} fall_delay={tdig} ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model rstand d_and(rise_delay={treset} fall_delay={tdig} input_load=0)

* ---- analog copies of the logic for the pump and the measurements (equal ramps)
abr [ref fb up dn ck] [refa fba upa dna cka] todac
.model todac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=0
+ t_rise=20p t_fall=20p)

* ---- differential pump: up pushes icp into vcp and pulls it from vcn, so
* vctl = vcp - vcn moves by 2 x I x Z; the common mode stays at 0.9 V (the CMFB's job)
bpp 0 vcp i = {icp}*(v(upa) - v(dna))/1.8
bpn vcn 0 i = {icp}*(v(upa) - v(dna))/1.8

* ---- filter, one per side: R in series with C1, C2 beside them, to vss
rp vcp xp {rf}
c1p xp 0 {c1f}
c2p vcp 0 {c2f}
rn vcn xn {rf}
c1n xn 0 {c1f}
c2n vcn 0 {c2f}
.ic v(vcp)=0.9 v(vcn)=0.9 v(xp)=0.9 v(xn)=0.9

* ---- oscillator: d_osc integrates its frequency f0 + kv x vctl into phase
* and schedules each edge from it (no time-step jitter); vctl is differential
avco %vd(vcp vcn) ck vco
.model vco d_osc(cntl_array=[-1 1] freq_array=[{f0 - kv*kg} {f0 + kv*kg}] duty_cycle=0.5
+ init_phase=0 rise_delay={tdig} fall_delay={tdig})

* ---- divide by n: starts low, first rising edge on ck's (n/2)-th rising edge
adiv ck fb div
.model div d_fdiv(div_factor={n} high_cycles={n/2} i_count={n/2 + 1}
+ rise_delay={tdig} fall_delay={tdig} freq_in_load=0)

.options method=trap

.control
set num_threads=1
let nbad = 0
foreach g 1 0.66 1.58
  alterparam kg = $g
  reset
  * 5 ps steps (250 a cycle): d_osc integrates its phase to first order in
  * the step; at 25 ps the final error moves by 1 ps, at 5 ps by 0.2 ps
  tran 5p $&tstop
  * reference edges whose divided partner lies 10 ns or more inside the run
  let tra = -1
  meas tran tra when v(refa)=0.9 rise=1
  if tra < 0
    echo "behavioural_loop: no reference edge at Kvco x $g"
    let nbad = nbad + 1
    break
  end
  let nref = floor((tstop - 10n - tra)*fref) + 1
  * phase error at the PFD, each reference cycle: fb's k-th rising edge
  * minus ref's (trig/targ keeps full resolution; a `when` time keeps 7 digits)
  let tr = vector(nref)
  let er = vector(nref)
  let k = 0
  while k < nref
    let kk = k + 1
    let tra = -1
    let dd = -1
    meas tran tra when v(refa)=0.9 rise=$&kk
    meas tran dd trig v(refa) val=0.9 rise=$&kk targ v(fba) val=0.9 rise=$&kk
    if tra < 0 or dd < -1m
      echo "behavioural_loop: no edge pair $&kk at Kvco x $g"
      let nbad = nbad + 1
      break
    end
    let tr[k] = tra
    let er[k] = dd
    let k = k + 1
  end
  if k < nref
    break
  end
  let efirst = er[0]
  let efin = er[nref - 1]
  let tlast = tr[nref - 1]
  * settling: from the first reference edge until the error stays within
  * 30 ps of its final value (tsf), and of zero (tsz: no static error here)
  let tsf = -1
  let tsz = -1
  foreach m 1 0
    let eref = $m*efin
    let k = nref - 1
    let klast = -1
    while k >= 0
      if abs(er[k] - eref) > 30p
        let klast = k
        break
      end
      let k = k - 1
    end
    if klast < nref - 1
      if $m = 1
        let tsf = tr[klast + 1] - tr[0]
      else
        let tsz = tr[klast + 1] - tr[0]
      end
    end
  end
  let tck = -1
  let tck0 = tstop - 210n
  meas tran tck trig v(cka) val=0.9 td=$&tck0 rise=1 targ v(cka) val=0.9 td=$&tck0 rise=161
  if tck <= 0
    echo "behavioural_loop: no output frequency at Kvco x $g"
    let nbad = nbad + 1
    break
  end
  let fout = 160/tck/1e6
  let vend = v(vcp)[length(time) - 1] - v(vcn)[length(time) - 1]
  let efirst = efirst/1p
  let efin = efin/1p
  let tlast = tlast/1u
  let tsf = tsf/1u
  let tsz = tsz/1u
  echo "Kvco x $g: phase error at the PFD $&efirst ps at the first edge pair, $&efin ps at the last ($&tlast us)"
  echo "Kvco x $g: output $&fout MHz over the last 200 ns; vctl $&vend V at the end"
  if tsf < 0 or tsz < 0
    echo "behavioural_loop: Kvco x $g does not settle within 30 ps by the last edge"
    let nbad = nbad + 1
  else
    echo "Kvco x $g: within 30 ps of its final error $&tsf us, of zero $&tsz us after the first reference edge"
  end
end
if nbad > 0
  quit 1
end
.endc
.end
