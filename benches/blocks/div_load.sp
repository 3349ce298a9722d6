* hipq_div design deck: N changed mid-count, then a reset mid-count
*
* A plain deck: signoff sim supplies the kit's models, the corner (.temp, vdd) and the cells,
*   signoff sim signoff/hipq.toml div_load --corner ff_cold
* Clock 1.5 GHz (under the slowest corner's top with margin; the divider bench covers the top).
* Clock source edge k at (k + 0.5) periods. rstn rises 0.3 period after edge 10, with N = 11
* (p = 00, s = 1): fb must rise on clock edges 11, 22, 33 after the release (edge k of the source
* at k + 10.5 periods). p and s change to N = 16 (p = 11, s = 0) 40.3 periods in, in the middle of
* the count from edge 22 to 33: that count must still be 11 long, the next ones 16 (fb on edges
* 49, 65, 81). rstn falls 120.3
* periods in (mid-count) and rises 140.8 periods in: fb must stay low meanwhile and then rise
* on the 16th clock edge after the release. Clock, rstn and loads as in div_tran.sp.
*
* Figures (transistors at the corner signoff runs):
*   load_count1 ... load_count5  the first five fb periods after the release, in clock periods
*                                (11, 11, 16, 16, 16 are right; the second holds the change)
*   load_first_edge              the clock edge after the first release on which fb rises (11)
*   reset_fb_max_v               fb's highest value while rstn is held low
*   reset_first_edge             the clock edge after the second release on which fb rises (16)
.param f=1.5e9 tp={1/f}
.csparam tp_c={tp}
.csparam vdd_c={vdd}

.subckt inv a y vdd vss wn=1 wp=2 nf=1
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={nf} ad={int((nf+1)/2)*wn/nf*0.29} as={int((nf+2)/2)*wn/nf*0.29} pd={2*int((nf+1)/2)*(wn/nf+0.29)} ps={2*int((nf+2)/2)*(wn/nf+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={nf} ad={int((nf+1)/2)*wp/nf*0.29} as={int((nf+2)/2)*wp/nf*0.29} pd={2*int((nf+1)/2)*(wp/nf+0.29)} ps={2*int((nf+2)/2)*(wp/nf+0.29)}
.ends

vs vs 0 {vdd}
vd vd 0 {vdd}
vck ck0 0 pulse(0 {vdd} {0.5*tp} {0.15*tp} {0.15*tp} {0.35*tp} {tp})
xt ck0 t vs 0 inv wn=1 wp=2.5
ct t 0 3f
xd t cdiv vs 0 inv wn=3 wp=7.5 nf=2
ccd cdiv 0 20f
vr rs 0 pwl(0 0 {10.8*tp} 0 {10.8*tp+100p} {vdd} {120.3*tp} {vdd} {120.3*tp+100p} 0 {140.8*tp} 0 {140.8*tp+100p} {vdd})
xr rs rstn 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
cr rstn 0 5f
vp1 p1 0 pwl(0 0 {40.3*tp} 0 {40.3*tp+100p} {vdd})
vp0 p0 0 pwl(0 0 {40.3*tp} 0 {40.3*tp+100p} {vdd})
vsw sw 0 pwl(0 {vdd} {40.3*tp} {vdd} {40.3*tp+100p} 0)
xdut vd 0 cdiv p1 p0 sw rstn fb hipq_div
xl1 fb l1 vs 0 inv wn=1 wp=2
xl2 fb l2 vs 0 inv wn=1 wp=2

.option method=trap
.control
set num_threads=1
let t_end = 162*tp_c
let t_step = tp_c/50
tran $&t_step $&t_end 0 $&t_step
let hv = vdd_c/2
meas tran t_rel1 when v(rstn)=$&hv rise=1
meas tran t_rst when v(rstn)=$&hv fall=1
meas tran t_rel2 when v(rstn)=$&hv rise=2
meas tran t_ck1 when v(cdiv)=$&hv rise=1 td=t_rel1
meas tran t_ck2 when v(cdiv)=$&hv rise=1 td=t_rel2
meas tran t_f1 when v(fb)=$&hv rise=1 td=t_rel1
meas tran t_f2 when v(fb)=$&hv rise=2 td=t_rel1
meas tran t_f3 when v(fb)=$&hv rise=3 td=t_rel1
meas tran t_f4 when v(fb)=$&hv rise=4 td=t_rel1
meas tran t_f5 when v(fb)=$&hv rise=5 td=t_rel1
meas tran t_f6 when v(fb)=$&hv rise=6 td=t_rel1
meas tran t_g1 when v(fb)=$&hv rise=1 td=t_rel2
let load_first_edge = floor((t_f1 - t_ck1)/tp_c) + 1
let load_count1 = floor((t_f2 - t_f1)/tp_c + 0.5)
let load_count2 = floor((t_f3 - t_f2)/tp_c + 0.5)
let load_count3 = floor((t_f4 - t_f3)/tp_c + 0.5)
let load_count4 = floor((t_f5 - t_f4)/tp_c + 0.5)
let load_count5 = floor((t_f6 - t_f5)/tp_c + 0.5)
let reset_first_edge = floor((t_g1 - t_ck2)/tp_c) + 1
echo "load_first_edge = $&load_first_edge"
echo "load_count1 = $&load_count1"
echo "load_count2 = $&load_count2"
echo "load_count3 = $&load_count3"
echo "load_count4 = $&load_count4"
echo "load_count5 = $&load_count5"
let t_hold = t_rst + 2*tp_c
meas tran reset_fb_max_v max v(fb) from=t_hold to=t_rel2
echo "reset_first_edge = $&reset_first_edge"
.endc
.end
