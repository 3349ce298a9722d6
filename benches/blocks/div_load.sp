* hipq_div design deck: N changed mid-count, then a reset mid-count, tt.
* Run from the project root: ngspice -b benches/blocks/div_load.sp
* N starts at 11 (p = 00, s = 1); p and s change to N = 16 (p = 11, s = 0)
* 40.3 clock periods in, in the middle of a count: that count must still be
* 11 long and the next ones 16. rstn falls 120.3 periods in, mid-count, and
* rises 140.3 periods in: fb must then rise on the 16th clock edge after it.
* The clock is a pulse with edges 15 % of its period into two kit inverters
* sized like qbuf's cdiv branch (tap 1/2.5 um, driver 3/7.5 um, 20 fF of
* wire on cdiv), so the divider sees the edges it gets in the loop. rstn comes
* from a 100 ps pulse through 1 kOhm of kit poly and is released midway
* between two clock edges; p and s are static. fb carries 20 fF (inside the
* cell) and a stand-in for the PFD's and the logic's inputs.
* Writes build/work/div/div_load.dat (time, cdiv, rstn, p0, fb).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/hipq_div.spice
.param vdd=1.8 f=2.2e9 tp={1/f} p1=0 p0=0 s=1
.temp 25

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
* rstn released about a quarter period after a rising cdiv edge
vr rs 0 pwl(0 0 {10.8*tp} 0 {10.8*tp+100p} {vdd} {120.3*tp} {vdd} {120.3*tp+100p} 0 {140.8*tp} 0 {140.8*tp+100p} {vdd})
xr rs rstn 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1
cr rstn 0 5f
vp1 p1 0 pwl(0 0 {40.3*tp} 0 {40.3*tp+100p} {vdd})
vp0 p0 0 pwl(0 0 {40.3*tp} 0 {40.3*tp+100p} {vdd})
vsw sw 0 pwl(0 {vdd} {40.3*tp} {vdd} {40.3*tp+100p} 0)
xdut vd 0 cdiv p1 p0 sw rstn fb hipq_div
* fb's loads: PFD and logic clock inputs
xl1 fb l1 vs 0 inv wn=1 wp=2
xl2 fb l2 vs 0 inv wn=1 wp=2

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 9p 100n
meas tran idd avg i(vd) from=20n to=100n
let p_uw = -idd*1.8*1e6
print p_uw
wrdata build/work/div/div_load.dat v(cdiv) v(rstn) v(p0) v(fb)
.endc
.end
