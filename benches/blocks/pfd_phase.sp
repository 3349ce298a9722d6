* hipq_pfd design deck: up/dn pulse widths against phase, reset pulse, en hold, wide and stuck
*
* Corner: tt as written. For ss_hot (ff_cold) replace the three corner lines with the kit
* section ss (ff) with its passive files swapped to res_high__cap_high (res_low__cap_low),
* as signoff's corner header does, .param vdd=1.71 (1.89) and .temp 125 (-40).
*
* One run of 31 reference cycles at 50 MHz, the first ref edge at 5 ns:
*   cycles 0-1     en low, fb 3 ns early: up and dn must stay low
*   cycle 2        en high (raised 1 ns after the previous ref edge, as the logic does)
*   cycles 3-19    fb offset (fb edge minus ref edge) -2, -1.5, -1, -0.5, -0.3, -0.1, -0.05, -0.02, 0, 0.02, 0.05, 0.1, 0.3, 0.5, 1, 1.5, 2 ns
*   next 5         offsets 0.25, 0.7, 0.25, -0.7, 0 ns: wide low, high, low, high, low
*   next 6         arm high: offset 2.5 ns (no stuck), a missing fb edge (stuck), 0, then en low
*                  for one cycle (clears stuck), arm low, 0
* Clocks: pulse shapes with 150 ps edges through 1 kOhm of kit poly and two kit inverters.
* Loads: each of up, upb, dn, dnb drives a pump switch gate (kit nfet and pfet, 1 um each);
* wide and stuck drive one logic input (a kit inverter). The cell carries its own wire estimates.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include build/cells/hipq_pfd.spice
.option method=trap

vdd_drv vdrv 0 {vdd}
vdd_pfd vddd 0 {vdd}

.subckt drv vdd in out
xr in inr 0 sky130_fd_pr__res_high_po_0p69 l=2
xp1 mid inr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn1 mid inr 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt swload in vdd
* a pump switch: nfet and pfet gates of 1 um
xn a in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp b in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt logicin in vdd
xp o in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn o in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

vref ref_src 0 pwl(
+ 0 0
+ 5.0000n 0
+ 5.1500n {vdd}
+ 15.0000n {vdd}
+ 15.1500n 0
+ 25.0000n 0
+ 25.1500n {vdd}
+ 35.0000n {vdd}
+ 35.1500n 0
+ 45.0000n 0
+ 45.1500n {vdd}
+ 55.0000n {vdd}
+ 55.1500n 0
+ 65.0000n 0
+ 65.1500n {vdd}
+ 75.0000n {vdd}
+ 75.1500n 0
+ 85.0000n 0
+ 85.1500n {vdd}
+ 95.0000n {vdd}
+ 95.1500n 0
+ 105.0000n 0
+ 105.1500n {vdd}
+ 115.0000n {vdd}
+ 115.1500n 0
+ 125.0000n 0
+ 125.1500n {vdd}
+ 135.0000n {vdd}
+ 135.1500n 0
+ 145.0000n 0
+ 145.1500n {vdd}
+ 155.0000n {vdd}
+ 155.1500n 0
+ 165.0000n 0
+ 165.1500n {vdd}
+ 175.0000n {vdd}
+ 175.1500n 0
+ 185.0000n 0
+ 185.1500n {vdd}
+ 195.0000n {vdd}
+ 195.1500n 0
+ 205.0000n 0
+ 205.1500n {vdd}
+ 215.0000n {vdd}
+ 215.1500n 0
+ 225.0000n 0
+ 225.1500n {vdd}
+ 235.0000n {vdd}
+ 235.1500n 0
+ 245.0000n 0
+ 245.1500n {vdd}
+ 255.0000n {vdd}
+ 255.1500n 0
+ 265.0000n 0
+ 265.1500n {vdd}
+ 275.0000n {vdd}
+ 275.1500n 0
+ 285.0000n 0
+ 285.1500n {vdd}
+ 295.0000n {vdd}
+ 295.1500n 0
+ 305.0000n 0
+ 305.1500n {vdd}
+ 315.0000n {vdd}
+ 315.1500n 0
+ 325.0000n 0
+ 325.1500n {vdd}
+ 335.0000n {vdd}
+ 335.1500n 0
+ 345.0000n 0
+ 345.1500n {vdd}
+ 355.0000n {vdd}
+ 355.1500n 0
+ 365.0000n 0
+ 365.1500n {vdd}
+ 375.0000n {vdd}
+ 375.1500n 0
+ 385.0000n 0
+ 385.1500n {vdd}
+ 395.0000n {vdd}
+ 395.1500n 0
+ 405.0000n 0
+ 405.1500n {vdd}
+ 415.0000n {vdd}
+ 415.1500n 0
+ 425.0000n 0
+ 425.1500n {vdd}
+ 435.0000n {vdd}
+ 435.1500n 0
+ 445.0000n 0
+ 445.1500n {vdd}
+ 455.0000n {vdd}
+ 455.1500n 0
+ 465.0000n 0
+ 465.1500n {vdd}
+ 475.0000n {vdd}
+ 475.1500n 0
+ 485.0000n 0
+ 485.1500n {vdd}
+ 495.0000n {vdd}
+ 495.1500n 0
+ 505.0000n 0
+ 505.1500n {vdd}
+ 515.0000n {vdd}
+ 515.1500n 0
+ 525.0000n 0
+ 525.1500n {vdd}
+ 535.0000n {vdd}
+ 535.1500n 0
+ 545.0000n 0
+ 545.1500n {vdd}
+ 555.0000n {vdd}
+ 555.1500n 0
+ 565.0000n 0
+ 565.1500n {vdd}
+ 575.0000n {vdd}
+ 575.1500n 0
+ 585.0000n 0
+ 585.1500n {vdd}
+ 595.0000n {vdd}
+ 595.1500n 0
+ 605.0000n 0
+ 605.1500n {vdd}
+ 615.0000n {vdd}
+ 615.1500n 0
+ )
vfb fb_src 0 pwl(
+ 0 0
+ 2.0000n 0
+ 2.1500n {vdd}
+ 12.0000n {vdd}
+ 12.1500n 0
+ 22.0000n 0
+ 22.1500n {vdd}
+ 32.0000n {vdd}
+ 32.1500n 0
+ 45.0000n 0
+ 45.1500n {vdd}
+ 55.0000n {vdd}
+ 55.1500n 0
+ 63.0000n 0
+ 63.1500n {vdd}
+ 73.0000n {vdd}
+ 73.1500n 0
+ 83.5000n 0
+ 83.6500n {vdd}
+ 93.5000n {vdd}
+ 93.6500n 0
+ 104.0000n 0
+ 104.1500n {vdd}
+ 114.0000n {vdd}
+ 114.1500n 0
+ 124.5000n 0
+ 124.6500n {vdd}
+ 134.5000n {vdd}
+ 134.6500n 0
+ 144.7000n 0
+ 144.8500n {vdd}
+ 154.7000n {vdd}
+ 154.8500n 0
+ 164.9000n 0
+ 165.0500n {vdd}
+ 174.9000n {vdd}
+ 175.0500n 0
+ 184.9500n 0
+ 185.1000n {vdd}
+ 194.9500n {vdd}
+ 195.1000n 0
+ 204.9800n 0
+ 205.1300n {vdd}
+ 214.9800n {vdd}
+ 215.1300n 0
+ 225.0000n 0
+ 225.1500n {vdd}
+ 235.0000n {vdd}
+ 235.1500n 0
+ 245.0200n 0
+ 245.1700n {vdd}
+ 255.0200n {vdd}
+ 255.1700n 0
+ 265.0500n 0
+ 265.2000n {vdd}
+ 275.0500n {vdd}
+ 275.2000n 0
+ 285.1000n 0
+ 285.2500n {vdd}
+ 295.1000n {vdd}
+ 295.2500n 0
+ 305.3000n 0
+ 305.4500n {vdd}
+ 315.3000n {vdd}
+ 315.4500n 0
+ 325.5000n 0
+ 325.6500n {vdd}
+ 335.5000n {vdd}
+ 335.6500n 0
+ 346.0000n 0
+ 346.1500n {vdd}
+ 356.0000n {vdd}
+ 356.1500n 0
+ 366.5000n 0
+ 366.6500n {vdd}
+ 376.5000n {vdd}
+ 376.6500n 0
+ 387.0000n 0
+ 387.1500n {vdd}
+ 397.0000n {vdd}
+ 397.1500n 0
+ 405.2500n 0
+ 405.4000n {vdd}
+ 415.2500n {vdd}
+ 415.4000n 0
+ 425.7000n 0
+ 425.8500n {vdd}
+ 435.7000n {vdd}
+ 435.8500n 0
+ 445.2500n 0
+ 445.4000n {vdd}
+ 455.2500n {vdd}
+ 455.4000n 0
+ 464.3000n 0
+ 464.4500n {vdd}
+ 474.3000n {vdd}
+ 474.4500n 0
+ 485.0000n 0
+ 485.1500n {vdd}
+ 495.0000n {vdd}
+ 495.1500n 0
+ 507.5000n 0
+ 507.6500n {vdd}
+ 517.5000n {vdd}
+ 517.6500n 0
+ 545.0000n 0
+ 545.1500n {vdd}
+ 555.0000n {vdd}
+ 555.1500n 0
+ 565.0000n 0
+ 565.1500n {vdd}
+ 575.0000n {vdd}
+ 575.1500n 0
+ 585.0000n 0
+ 585.1500n {vdd}
+ 595.0000n {vdd}
+ 595.1500n 0
+ 605.0000n 0
+ 605.1500n {vdd}
+ 615.0000n {vdd}
+ 615.1500n 0
+ )
ven en_src 0 pwl(
+ 0 0
+ 26.0000n 0
+ 26.1500n {vdd}
+ 546.0000n {vdd}
+ 546.1500n 0
+ 566.0000n 0
+ 566.1500n {vdd}
+ )
varm arm_src 0 pwl(
+ 0 0
+ 486.0000n 0
+ 486.1500n {vdd}
+ 566.0000n {vdd}
+ 566.1500n 0
+ )
xdr vdrv ref_src ref drv
xdf vdrv fb_src fb drv
xde vdrv en_src en drv
xda vdrv arm_src arm drv

xdut vddd 0 ref fb en arm up upb dn dnb wide stuck hipq_pfd
xl1 up vddd swload
xl2 upb vddd swload
xl3 dn vddd swload
xl4 dnb vddd swload
xl5 wide vddd logicin
xl6 stuck vddd logicin

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 630n 0 10p
let ipfd = -i(vdd_pfd)
meas tran ipfd_avg avg ipfd from=65n to=405n
wrdata pfd_phase.txt v(ref) v(fb) v(en) v(arm) v(up) v(upb) v(dn) v(dnb) v(wide) v(stuck) ipfd
.endc
.end
