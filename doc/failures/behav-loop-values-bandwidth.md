# Loop values: crossover 4% low, bandwidth under 1.2 MHz at the low gain

**Seen.** `scripts/loopcalc.py` on the loop values of the HIPQ integration
notes (I 28.6 uA, R 28.5 kOhm, C1 26 pF, C2 0.87 pF a side, Kvco 80 MHz/V,
N 16) gives a 1.25 MHz crossover, 69.6 deg margin, 1.76 MHz bandwidth and
1.06 dB peaking, not the planned 1.3 MHz, 70 deg, 1.83 MHz and 1.0 dB. At
0.66 of the loop gain the bandwidth is 1.168 MHz, under the specification's
1.2 MHz floor (at 1.58: 2.86 MHz, 0.76 dB). The behavioural loop agrees:
settling to 30 ps in 1.84, 2.10 and 1.52 us at 1, 0.66 and 1.58, against
1.85, 2.10 and 1.52 us from the linear model.

**Cause.** R was sized from the asymptotic crossover 2 I R Kvco / (2 pi N)
= 1.30 MHz, which takes |Z| = R there. With the zero only six times lower and
C2 beside R, |Z| at crossover is 0.96 R, so the crossover and everything
scaled from it sit 4% low, and the low end of the gain spread falls out of
the bandwidth row.

**Fix (taken into the integration notes and the filter).** R = 29.5 kOhm a side
(2 I R = 1.69 V), C1 and C2 unchanged (zero 0.21 MHz, pole 6.4 MHz):
1.29 MHz crossover, 69.5 deg, 1.83 MHz, 1.01 dB at nominal; 1.204 to
2.975 MHz and at most 1.36 dB over 0.66 to 1.58. That fits 1.2 to 3 MHz with
only 0.3% and 0.8% to spare: with this filter shape the bandwidth spreads
2.47 times over the 2.39 gain ratio, against a 2.5 window. Holding the gain
within 0.70 to 1.50 (the pump trim from the band's measured reach) gives 1.27
to 2.81 MHz. If the spread cannot be held, a filter with C2 = C1/50 spreads
less: R 31 kOhm, C1 19 pF, C2 0.38 pF gives 1.25 to 2.87 MHz, at most
1.51 dB and 70 deg, but its pole rises to 13.8 MHz and C2 halves, so the
reference ripple from the reset pulse grows by at least 7 dB.
