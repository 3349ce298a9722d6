* hipq_ring: a held band across the supply and temperature swing
*
* A design deck: `signoff sim signoff/hipq.toml ring_drift
* --corner tt` (any corner: the process is the corner's; signoff supplies
* models, {vdd} and the cells). The deck swings the supply by -5 % and +5 %
* around the corner's {vdd} and the temperature between the ends of the
* junction range, -40 and 125 C, itself: that swing is its subject.
*
* The band search (five binary steps from code 16, as the sequencer does,
* keeping a bit while the frequency at vctl = 0 stays below 800 MHz) runs at
* one end of the swing; the kept band is then run at the other end with the
* control at the edge of the window that the drift calls for:
*   search at vdd + 5 %, -40 C; hold at vdd - 5 %, 125 C, vctl = +0.8 V
*   search at vdd - 5 %, 125 C; hold at vdd + 5 %, -40 C, vctl = -0.8 V
* Lock at 800 MHz stays inside the window when the first held frequency is
* at least 800 MHz and the second at most 800 MHz.
* Frequencies from 16 cycles after 5 (10 ps steps: 50 a cycle up to 2 GHz).
* Loads as on the ring bench: hipq_qbuf, the divider's clock input, and on
* every phase 20 fF of wire and four lanes of 200 fF kit MIM, four
* instances (the kit's MIM ignores mult). vcp and vcn through kit poly onto
* 2 pF of kit MIM, band pins through 1 kOhm.
* Figures: cold_band and hot_hold_mhz (pass 1), hot_band and cold_hold_mhz
* (pass 2); the search's steps are echoed as text.
* A third pass reads the held band's drift: the same search at {vdd} and
* 25 C gives nom_band and nom_mhz (vctl = 0); that band, vctl = 0, is run at
* the four ends of the swing (vdd -5 % and +5 %, -40 and 125 C), and
* drift_pct is the largest |f / nom_mhz - 1| of the four, in percent (the
* ring's row: at most 5 %), drift_lo_pct and drift_hi_pct the least and
* greatest signed ones. drift_stalls counts that search's codes that did not
* oscillate; any, or no band kept, sets drift_pct to 1000 (the row fails).

vsup vdda 0 {vdd}
vvcp vcp_s 0 {vdd/2}
xrvcp vcp_s vcp 0 sky130_fd_pr__res_high_po_0p35 l=1.75 mult=1
xcvcp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
vvcn vcn_s 0 {vdd/2}
xrvcn vcn_s vcn 0 sky130_fd_pr__res_high_po_0p35 l=1.75 mult=1
xcvcn vcn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
vband4 b4_s 0 0
xrb4 b4_s b4 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vband3 b3_s 0 0
xrb3 b3_s b3 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vband2 b2_s 0 0
xrb2 b2_s b2 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vband1 b1_s 0 0
xrb1 b1_s b1 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
vband0 b0_s 0 0
xrb0 b0_s b0 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1

xring vdda 0 vcp vcn b4 b3 b2 b1 b0 ip in qp qn hipq_ring
* no inner wire estimates: this configuration simulates the ring extracted
* from its layout (signoff/hipq.toml); a --schematic run reads fast
* 20 fF of estimated wire from each ring output to hipq_qbuf
cwr_ip ip 0 20f
cwr_in in 0 20f
cwr_qp qp 0 20f
cwr_qn qn 0 20f
xqbuf vdda 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf
* the divider's clock input: a kit inverter, 1/2 um
xdn cdl cdiv 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp cdl cdiv vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccdl cdl 0 3f
* lane loads: 20 fF of wire, then four lanes of 200 fF kit MIM on every phase
cw0 ck0 0 20f
xl00 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl01 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl02 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl03 ck0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cw1 ck90 0 20f
xl10 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl11 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl12 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl13 ck90 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cw2 ck180 0 20f
xl20 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl21 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl22 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl23 ck180 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cw3 ck270 0 20f
xl30 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl31 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl32 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl33 ck270 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ic v(xring.n1p)={vdd} v(xring.n1n)=0 v(xring.n2p)={vdd} v(xring.n2n)=0
.option method=trap
.save v(ck0)

.control
set num_threads=1
option noinit
let vnom = @vsup[dc]
let cold_band = -1
let hot_band = -1
let hot_hold_mhz = 0
let cold_hold_mhz = 0
let nom_band = -1
let nom_mhz = 0
let drift_stalls = 0
let drift_lo_pct = 1e3
let drift_hi_pct = -1e3
* three passes, one search each: 1 searches cold and fast, holds hot and
* slow; 2 the reverse; 3 searches at the nominal supply and 25 C and runs
* the kept band at the four ends of the swing
foreach pass 1 2 3
  if $pass = 1
    let vs = 1.05 * vnom
    let ts = -40
    let vh = 0.95 * vnom
    let th = 125
    let vctl = 0.8
  end
  if $pass = 2
    let vs = 0.95 * vnom
    let ts = 125
    let vh = 1.05 * vnom
    let th = -40
    let vctl = -0.8
  end
  if $pass = 3
    let vs = vnom
    let ts = 25
  end
  * the search: a code that does not oscillate is never kept, and counts
  * against the drift row when the nominal search meets it
  alter vsup dc = $&vs
  option temp = $&ts
  let vc = vs / 2
  alter vvcp dc = $&vc
  alter vvcn dc = $&vc
  let code = 0
  let kept_mhz = 0
  foreach bit 16 8 4 2 1
    let trial = code + $bit
    let l0 = vs * (trial - 2 * floor(trial / 2))
    let l1 = vs * (floor(trial / 2) - 2 * floor(trial / 4))
    let l2 = vs * (floor(trial / 4) - 2 * floor(trial / 8))
    let l3 = vs * (floor(trial / 8) - 2 * floor(trial / 16))
    let l4 = vs * floor(trial / 16)
    alter vband0 dc = $&l0
    alter vband1 dc = $&l1
    alter vband2 dc = $&l2
    alter vband3 dc = $&l3
    alter vband4 dc = $&l4
    tran 10p 60n 0 10p
    let ta = -1
    let tb = -1
    meas tran ta when v(ck0)=$&vc rise=6
    meas tran tb when v(ck0)=$&vc rise=22
    let f = 0
    if ta > 0 & tb > 0
      let f = 16 / (tb - ta)
    else
      echo "search pass $pass: fewer than 22 cycles at code $&trial"
      if $pass = 3
        let drift_stalls = drift_stalls + 1
      end
    end
    echo "search pass $pass: code $&trial at $&vs V, $&ts C, vctl = 0: $&f Hz"
    if f < 800e6
      if f > 0
        let code = trial
        let kept_mhz = f / 1e6
      end
    end
    destroy all
  end
  echo "pass $pass: kept band $&code"
  if $pass = 1
    let cold_band = code
  end
  if $pass = 2
    let hot_band = code
  end
  if $pass = 3
    let nom_band = code
    let nom_mhz = kept_mhz
  end
  * the runs at the other end: one hold at the window's edge (passes 1 and
  * 2), or the four ends of the swing at vctl = 0 (pass 3)
  * (pass 3's ends: 1 = vdd - 5 %, -40 C; 2 = vdd - 5 %, 125 C; 3 = vdd + 5 %,
  * -40 C; 4 = vdd + 5 %, 125 C)
  if $pass = 3
    set ends = ( 1 2 3 4 )
  else
    set ends = ( 0 )
  end
  foreach e $ends
    if $pass = 3
      let vh = 0.95 * vnom
      let th = -40
      if $e > 2
        let vh = 1.05 * vnom
      end
      if $e = 2 | $e = 4
        let th = 125
      end
      let vctl = 0
    end
    alter vsup dc = $&vh
    option temp = $&th
    let vp = vh / 2 + vctl / 2
    let vn = vh / 2 - vctl / 2
    alter vvcp dc = $&vp
    alter vvcn dc = $&vn
    let l0 = vh * (code - 2 * floor(code / 2))
    let l1 = vh * (floor(code / 2) - 2 * floor(code / 4))
    let l2 = vh * (floor(code / 4) - 2 * floor(code / 8))
    let l3 = vh * (floor(code / 8) - 2 * floor(code / 16))
    let l4 = vh * floor(code / 16)
    alter vband0 dc = $&l0
    alter vband1 dc = $&l1
    alter vband2 dc = $&l2
    alter vband3 dc = $&l3
    alter vband4 dc = $&l4
    let vc = vh / 2
    tran 10p 60n 0 10p
    let ta = -1
    let tb = -1
    meas tran ta when v(ck0)=$&vc rise=6
    meas tran tb when v(ck0)=$&vc rise=22
    let f = 0
    if ta > 0 & tb > 0
      let f = 16 / (tb - ta)
    else
      echo "pass $pass: fewer than 22 cycles at $&vh V, $&th C"
    end
    echo "hold pass $pass: band $&code at $&vh V, $&th C, vctl = $&vctl: $&f Hz"
    if $pass = 1
      let hot_hold_mhz = f / 1e6
    end
    if $pass = 2
      let cold_hold_mhz = f / 1e6
    end
    if $pass = 3
      * a run that does not oscillate reads -100 %, so it fails the row
      let d = -100
      if nom_mhz > 0
        let d = 100 * (f / (nom_mhz * 1e6) - 1)
      end
      echo "drift: band $&code at $&vh V, $&th C, vctl = 0: $&f Hz, $&d %"
      if d < drift_lo_pct
        let drift_lo_pct = d
      end
      if d > drift_hi_pct
        let drift_hi_pct = d
      end
    end
    destroy all
  end
end
let drift_pct = abs(drift_lo_pct)
if abs(drift_hi_pct) > drift_pct
  let drift_pct = abs(drift_hi_pct)
end
* no band kept at the nominal point, or a band of the search that did not
* oscillate: the row fails
if nom_mhz = 0 | drift_stalls > 0
  let drift_pct = 1e3
end
echo "nom_band = $&nom_band"
echo "nom_mhz = $&nom_mhz"
echo "drift_stalls = $&drift_stalls"
echo "drift_lo_pct = $&drift_lo_pct"
echo "drift_hi_pct = $&drift_hi_pct"
echo "drift_pct = $&drift_pct"
echo "cold_band = $&cold_band"
echo "hot_hold_mhz = $&hot_hold_mhz"
echo "hot_band = $&hot_band"
echo "cold_hold_mhz = $&cold_hold_mhz"
.endc
.end
