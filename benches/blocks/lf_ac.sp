* hipq_lf: capacitances and resistance from the admittance seen at vcp (vcn alike).
* Y = s C2 + s C1 / (1 + s R C1): at 1 kHz Im(Y)/w = C1 + C2; at 1 GHz Re(Y) = 1/R
* and Im(Y)/w = C2 (the C1 branch adds 1/(w^2 R^2 C1), under 0.01 fF there).
* Design values a side: R 29.5 kOhm, C1 26 pF, C2 0.87 pF. The 20 fF wire
* estimates on vcp, vcn and the C1 nodes (zp, zn) sit in the driving cell
* (hipq_cp), not here. zp and zn are left open, as when the pump's ties are off.
* Both ports sit at vdda/2, the common mode that the pump's CMFB holds.
* A design deck: `signoff sim` supplies the models, corner, temperature and
* hipq_lf by name; the supply is {vdd}.
xlf vcp vcn zp zn 0 hipq_lf
vp vcp 0 dc {vdd/2} ac 1
vn vcn 0 dc {vdd/2}
.control
set num_threads=1
ac dec 1 1e3 1e9
let y = -i(vp)
let w = 2*pi*frequency
let c = imag(y)/w
let ctot = c[0]*1e12
let c2 = c[6]*1e12
let rk = 1e-3/real(y[6])
echo "lf_ctot_pf = $&ctot"
echo "lf_c2_pf = $&c2"
echo "lf_r_kohm = $&rk"
.endc
.end
