* hipq_analog: HIPQ's analog top, hand SPICE over the xschem leaf cells.
* The logic's pins are its ports. Each block has its own supply port so that
* the ring's supply can be routed apart and each block's power is measured on
* its own; the integration joins them to the 1.8 V supplies. The nets between
* blocks carry their 20 fF wire estimates inside the driving cells, except
* the ring's: its four outputs' wires to hipq_qbuf are here, outside the
* cell that is drawn and compared by LVS, since no layout of the ring
* replaces them.
*
* ports:
*   supplies   vdd_bias vdd_cp vdd_ring vdd_qbuf vdd_pfd vdd_div vss
*   reference  ref (50 MHz)
*   from logic bias_en en arm pre[1:0] trim[2:0] band[4:0] p[1:0] s rstn
*   to logic   ok wide stuck fb
*   outputs    ck0 ck90 ck180 ck270 (each into 4 lanes x 200 fF)
.subckt hipq_analog vdd_bias vdd_cp vdd_ring vdd_qbuf vdd_pfd vdd_div vss
+ ref bias_en en arm pre[1] pre[0] trim[2] trim[1] trim[0]
+ band[4] band[3] band[2] band[1] band[0] p[1] p[0] s rstn
+ ok wide stuck fb ck0 ck90 ck180 ck270
xbias vdd_bias vss bias_en ib_cp ib_cmfb ok hipq_bias
xpfd  vdd_pfd vss ref fb en arm up upb dn dnb wide stuck hipq_pfd
xcp   vdd_cp vss up upb dn dnb en pre[1] pre[0] trim[2] trim[1] trim[0]
+     ib_cp ib_cmfb vcp vcn zp zn hipq_cp
xlf   vcp vcn zp zn vss hipq_lf
xring vdd_ring vss vcp vcn band[4] band[3] band[2] band[1] band[0]
+     ip in qp qn hipq_ring
xqbuf vdd_qbuf vss ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf
* 20 fF of estimated wire from each ring output to hipq_qbuf
cwr_ip ip vss 20f
cwr_in in vss 20f
cwr_qp qp vss 20f
cwr_qn qn vss 20f
xdiv  vdd_div vss cdiv p[1] p[0] s rstn fb hipq_div
.ends hipq_analog
