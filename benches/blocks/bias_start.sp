* hipq_bias design deck: start-up from a 1 us supply ramp and from en, shut-down, currents, ok
*
* A plain deck: signoff sim supplies the kit's models, the corner (.temp, vdd) and the cells,
*   signoff sim signoff/hipq.toml bias_start --corner ss_hot
*
* Figures (transistors at the corner signoff runs):
*   bias_start_ns   from en rising (XB, 2 us) to ib_cp within 20 % of its final value
*   ok_ns           from en rising to ok rising: the start-up time the model uses
*   ib_cp_ua, ib_cmfb_ua   the two outputs, en high (XA)
*   power_uw        supply power of XA, en high
*   off_na          supply current of XB with en low after it ran
*   ok_ramp_ns      from the start of the 1 us supply ramp to ok rising (XA)
*
* XA: en tied high through the driver, so it rises with the supply (1 us ramp).
* XB: en held low through the ramp, high at 2 us, low at 4 us, high again at 5 us.
* Each output sources into a diode-connected nfet of W/L = 2/1, as the pump's.
.csparam vdd_c={vdd}
.option method=trap

vsup vsup 0 pwl(0 0 1u {vdd})
vdda_a vdda_a vsup 0
vdda_b vdda_b vsup 0

* en drivers: pulse source through 1 kOhm of kit poly and two kit inverters
.subckt endrv vdd in out
xr in inr vdd_0 sky130_fd_pr__res_high_po_0p69 l=2
xp1 mid inr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn1 mid inr vdd_0 vdd_0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn2 out mid vdd_0 vdd_0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
vgnd vdd_0 0 0
.ends
xdra vsup vsup en_a endrv
venb enb_src 0 pwl(0 0 2u 0 2.00015u {vdd} 4u {vdd} 4.00015u 0 5u 0 5.00015u {vdd})
xdrb vsup enb_src en_b endrv

xa vdda_a 0 en_a cp_a cm_a ok_a hipq_bias
xb vdda_b 0 en_b cp_b cm_b ok_b hipq_bias
* the pump's diode-connected input nfets (W/L = 2/1), through 0 V sources that read the currents
vcp_a cp_a dcp_a 0
vcm_a cm_a dcm_a 0
vcp_b cp_b dcp_b 0
vcm_b cm_b dcm_b 0
xdcp_a dcp_a dcp_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdcm_a dcm_a dcm_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdcp_b dcp_b dcp_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdcm_b dcm_b dcm_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 7u
let icp_a = i(vcp_a)
let icm_a = i(vcm_a)
let icp_b = i(vcp_b)
let icm_b = i(vcm_b)
let idd_a = -i(vdda_a)
let idd_b = -i(vdda_b)
let hv = v(vsup)/2
* trap rings on branch currents step by step: every current is read as an average (amperes)
meas tran ib_cp avg icp_a from=2.5u to=3.5u
meas tran ib_cmfb avg icm_a from=2.5u to=3.5u
meas tran idd avg idd_a from=2.5u to=3.5u
meas tran ib_cp_b avg icp_b from=3.5u to=3.95u
meas tran ib_cp_off avg icp_b from=4.5u to=4.95u
meas tran idd_off avg idd_b from=4.5u to=4.95u
meas tran ib_cp_re avg icp_b from=6.5u to=6.95u
meas tran t_ok_ramp when v(ok_a)=hv rise=1 td=0.1u
meas tran ok_a_max_early max v(ok_a) from=0 to=0.5u
meas tran ok_a_min_after min v(ok_a) from=1.2u to=7u
meas tran t_en_b1 when v(en_b)=hv rise=1 td=1u
meas tran t_en_b0 when v(en_b)=hv fall=1 td=3u
meas tran t_en_b2 when v(en_b)=hv rise=1 td=4.5u
meas tran t_ok_b1 when v(ok_b)=hv rise=1 td=1u
meas tran t_ok_b0 when v(ok_b)=hv fall=1 td=3u
meas tran t_ok_b2 when v(ok_b)=hv rise=1 td=4.5u
meas tran ok_b_max_while_off max v(ok_b) from=0 to=1.99u
meas tran ok_b_max_while_off2 max v(ok_b) from=4.01u to=4.99u
meas tran icp_pk_b1 max icp_b from=2u to=2.5u
meas tran icp_pk_b2 max icp_b from=5u to=5.5u
let i80 = 0.8*ib_cp_b
meas tran t_cur_b1 when icp_b=$&i80 rise=1 td=t_en_b1
let bias_start_ns = (t_cur_b1 - t_en_b1)*1e9
let ok_ns = (t_ok_b1 - t_en_b1)*1e9
let ib_cp_ua = ib_cp*1e6
let ib_cmfb_ua = ib_cmfb*1e6
let power_uw = idd*vdd_c*1e6
let off_na = idd_off*1e9
let ok_ramp_ns = t_ok_ramp*1e9
echo "bias_start_ns = $&bias_start_ns"
echo "ok_ns = $&ok_ns"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_cmfb_ua = $&ib_cmfb_ua"
echo "power_uw = $&power_uw"
echo "off_na = $&off_na"
echo "ok_ramp_ns = $&ok_ramp_ns"
.endc
.end
