* Known-answer record for tests/test_measure.py: a 100 MHz, 0 to 1.8 V pulse
* (0.1 ns edges, 4 ns high) into R1 = 1 kOhm, C1 = 1 pF; a 1.8 V supply
* across R2 = 1.8 kOhm draws 1 mA (1.8 mW).
* Regenerate in this directory: ngspice -b rc_step.cir
.option method=trap
V1 in 0 pulse(0 1.8 1n 0.1n 0.1n 4n 10n)
R1 in out 1k
C1 out 0 1p
V2 vdd 0 1.8
R2 vdd 0 1.8k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.2n 60n
wrdata rc_step.txt v(in) v(out) i(V1) v(vdd) i(V2)
.endc
.end
