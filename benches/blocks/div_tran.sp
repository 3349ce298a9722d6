* hipq_div design deck: count and delay at one N and one clock frequency
*
* A plain deck: signoff sim supplies the kit's models, the corner (.temp, vdd) and the cells,
*   signoff sim signoff/hipq.toml div_tran --corner ss_hot
* As written: N = 16 (p = 11, s = 0) at 800 MHz, the loop's own case; change n_p1, n_p0,
* n_s and f below for another. The clock is a pulse with edges 15 % of its period into two kit
* inverters sized like qbuf's cdiv branch (tap 1/2.5 um, driver 3/7.5 um, 20 fF of wire on
* cdiv), so the divider sees the edges it gets in the loop. rstn comes from a 100 ps ramp
* through 1 kOhm of kit poly, released 0.3 of a period after a clock source edge; p and s are
* static. fb carries 20 fF (inside the cell) and the PFD's and the logic's inputs.
*
* Figures (transistors at the corner signoff runs):
*   div_first_edge   the clock edge after the release on which fb rises (N is right)
*   div_period1_clk, div_period2_clk, div_period3_clk
*                    the first three fb periods in clock periods (N is right)
*   div_delay_ps     fb's first rising edge after the Nth cdiv edge that follows the release
*                    (both at vdd/2): the divider's delay, which the model uses
*   div_fb_width_clk fb's high time in clock periods (1 is right)
*   power_uw         the divider's supply power over the last three fb periods
.param f=800e6 tp={1/f} n_p1=1 n_p0=1 n_s=0 nn=16
.csparam tp_c={tp}
.csparam nn_c={nn}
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
* rstn released 0.3 of a period after clock source edge 10
vr rs 0 pwl(0 0 {10.8*tp} 0 {10.8*tp+100p} {vdd})
xr rs rstn 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
cr rstn 0 5f
vp1 p1 0 {n_p1*vdd}
vp0 p0 0 {n_p0*vdd}
vsw sw 0 {n_s*vdd}
xdut vd 0 cdiv p1 p0 sw rstn fb hipq_div
* fb's loads: the PFD's and the logic's clock inputs
xl1 fb l1 vs 0 inv wn=1 wp=2
xl2 fb l2 vs 0 inv wn=1 wp=2

.option method=trap
.control
set num_threads=1
let t_end = (11 + 4*nn_c + 2)*tp_c
let t_step = tp_c/50
tran $&t_step $&t_end 0 $&t_step
let hv = vdd_c/2
meas tran t_rel when v(rstn)=$&hv rise=1
meas tran t_ck1 when v(cdiv)=$&hv rise=1 td=t_rel
meas tran t_fb1 when v(fb)=$&hv rise=1 td=t_rel
meas tran t_fb2 when v(fb)=$&hv rise=2 td=t_rel
meas tran t_fb3 when v(fb)=$&hv rise=3 td=t_rel
meas tran t_fb4 when v(fb)=$&hv rise=4 td=t_rel
meas tran t_fbf when v(fb)=$&hv fall=1 td=t_fb1
let lat = (t_fb1 - t_ck1)/tp_c
let div_first_edge = floor(lat) + 1
let div_delay_ps = (t_fb1 - t_ck1 - (nn_c - 1)*tp_c)*1e12
let div_period1_clk = (t_fb2 - t_fb1)/tp_c
let div_period2_clk = (t_fb3 - t_fb2)/tp_c
let div_period3_clk = (t_fb4 - t_fb3)/tp_c
let div_fb_width_clk = (t_fbf - t_fb1)/tp_c
echo "div_first_edge = $&div_first_edge"
echo "div_delay_ps = $&div_delay_ps"
echo "div_period1_clk = $&div_period1_clk"
echo "div_period2_clk = $&div_period2_clk"
echo "div_period3_clk = $&div_period3_clk"
echo "div_fb_width_clk = $&div_fb_width_clk"
meas tran idd avg i(vd) from=t_fb1 to=t_fb4
let power_uw = -idd*vdd_c*1e6
echo "power_uw = $&power_uw"
.endc
.end
