# Jitter: the random-jitter estimate (bench `jitter`)

HIPQ specification, Readings: Jitter. Random jitter integrated from 10 kHz
to 25 MHz at 800 MHz, held at ss_hot: at most 12 ps (stretch 9 ps). Budget
(HIPQ architecture, Budgets): ring 9 ps, pump, filter resistor and bias
4 ps, divider and PFD 2 ps, 10 ps rss; the ring needs L(1 MHz) <= -94 dBc/Hz
at ss_hot.

**Every figure here is an estimate.** ngspice has no periodic noise analysis
and its devices are silent in a transient, so the bench builds the phase
noise from simulated impulse sensitivities, .noise of the devices at the
cycle's bias points, and the loop's transfer. The reference clock is taken
as ideal. The PFD's and the divider's own noise are not in the estimate
(their 2 ps of budget stand apart). The ring is simulated as extracted
from its layout (doc/ring.md); the other blocks are the cells' schematic
netlists with junction areas and wire estimates.

Files: `benches/jitter.py` (the bench), `hipq/jitter.py` (the arithmetic
and the band check), `tests/test_jitter.py`, `tests/test_jitter_bench.py`,
`scripts/plot_pn.py` and `doc/plots/phase_noise_ss_hot.png`.

## Results

### The corner's own loop (single run of 2026-12-21 16:43)

The bench shapes the noise with the loop that the model's rows judge at the
corner: the filter fitted to hipq_lf's admittance at the corner, the pump
current measured at the lock point, and the band that calibration closes on
when it counts at the pre ties' levels. Two `signoff sim signoff/hipq.toml
jitter --corner ss_hot` runs on 2026-12-21 on the same cells (ring
extracted, other blocks schematic) show the change: at 16:29 the bench as
it was (the loop values' filter, a frequency check at +-0.8 V), at 16:43
the bench as it is now. Both are estimates.

| ss_hot (1.71 V, 125 C) | 16:29, loop values | 16:43, the corner's loop |
|---|---|---|
| filter a side: R, C1, C2 | 29.5 kOhm, 26 pF, 0.87 pF (loop values) | 33.89 kOhm, 29.16 pF, 0.980 pF (fitted at the corner) |
| levels of the check | +-0.8 V | pre ties at -0.7567 and +0.7567 V (common mode 0.8512 V), 01 at 0 V |
| band 31 at those levels | 711.2 and 824.4 MHz | 713.83 and 822.05 MHz: 57.1 and 65.8 counts in 64 |
| calibration closes on | band 31 (frequency bracket, 2 % each side) | band 31 at every window phase (a count of 66 passes, 65 closes as an end code) |
| lock point: vctl, local Kvco | +0.4391 V, 71.18 MHz/V (0.089 per V) | +0.4391 V, 71.13 MHz/V (0.089 per V) |
| pump current a side (trim 2, at the lock point) | 23.79 uA | 23.79 uA |
| unity gain | 0.97 MHz | 1.09 MHz |
| ring alone, L(1 MHz) (budget -94) | **-92.4 dBc/Hz** | **-92.4 dBc/Hz** |
| rj from ring, pump, filter resistors, bias | 9.96, 0.48, 0.67, under 0.01 ps | 9.43, 0.50, 0.64, under 0.01 ps |
| **rj_ps** (10 kHz to 25 MHz; row 12, stretch 9) | **10.00 ps** | **9.47 ps** |
| wall time (`signoff sim`; machine shared, load average 5 to 7 on 8 cores) | 10 min 11 s | 11 min 43 s |

A rerun of the same commit at 17:12 gave the same figures (rj_ps 9.466,
ring_l1m_dbc -92.36) in 22 min 48 s, with the machine more heavily loaded
(load average near 7). CI's clean-clone runs of e5fd6e6, 9ca352f and
c1cc01a (2026-12-21 23:47 to 2026-12-22 01:59) read rj_ps 9.461 and
ring_l1m_dbc -92.36. The bench's minutes in signoff/hipq.toml (60) are
over three times the slowest CI run's time (1049 s, c1cc01a).

Shares of rj^2 now: ring 99.3 %, pump 0.3 %, filter resistors 0.5 %, bias
under 0.1 %. The row (12 ps) is met by the estimate and the stretch row
(9 ps) is missed by 0.47 ps; the ring's own L(1 MHz) misses its
-94 dBc/Hz budget by 1.6 dB. The corner's filter has 15 % more R and 12 %
more C1 than the loop values, so the loop gain (2 Icp R Kvco / N) rises
and the loop takes out more of the ring's noise. The ring's impulse
sensitivity (mean +0.00258, rms 0.00725 rad/fC on n1p) and its leading
devices at 1 MHz are the same in both runs: the legs' diode MPR (X118 in
the extraction, 15.2 % of the ring, 73 % of it white), the four inverter
nfets MIN* (8.1 to 8.2 % each, mostly flicker) and the three MND units
(5.7 % each). Without the end code's close, a count of 65 at the high tie
(about one window phase in four) would end in CAL_FAIL at this corner
(HIPQ design review, T1).

![phase noise by source, ss_hot](plots/phase_noise_ss_hot.png)

The plot is scripts/plot_pn.py on the phase_noise.csv of the 16:43 run:
each source open loop (dashed: the free-running ring, or the ring modulated
by that control noise with no loop) and closed loop (solid), and the closed
loop's total.

### Earlier runs, with the loop values' filter

Two runs of the bench by `signoff sim` on 2026-12-20 (a private
configuration holding signoff/hipq.toml and this bench's entry), one at
ss_hot and one at tt, on the cells' schematic netlists of that day (the
pump with its common-mode sense at MOS gates).

| | ss_hot (1.71 V, 125 C) | tt (1.8 V, 25 C) |
|---|---|---|
| band, vctl at 800 MHz | 28, -0.112 V | 21, +0.347 V |
| local Kvco (secant over +-0.05 V) | 80.4 MHz/V (0.100 per V) | 73.5 MHz/V (0.092 per V) |
| pump current a side (trim 2, measured) | 23.8 uA | 28.8 uA |
| unity gain (R 29.5 kOhm, C1 26 pF, C2 0.87 pF) | 1.09 MHz | 1.20 MHz |
| ISF of a ring node: mean, rms (rad/fC) | +0.00067, 0.00838 | +0.00065, 0.00645 |
| ring alone, L(1 MHz) | **-93.2 dBc/Hz** (budget -94) | -94.2 dBc/Hz |
| rj from the ring | 8.43 ps | 6.97 ps |
| rj from the pump | 0.51 ps | 0.44 ps |
| rj from the filter's resistors | 0.71 ps | 0.51 ps |
| rj from the bias | under 0.01 ps | under 0.01 ps |
| **rj_ps** (10 kHz to 25 MHz) | **8.47 ps** | 7.00 ps |
| rj with the filter as the corner's AC analysis gives it (cross-check) | 7.97 ps | 6.98 ps |
| wall time (`signoff sim`, machine shared) | 4 min 58 s | 5 min 34 s |

Shares of rj^2 at ss_hot: ring 98.9 %, pump 0.4 %, filter resistors 0.7 %,
bias under 0.1 %. The row (12 ps) and the stretch row (9 ps) are met by the
estimate; the ring's own L(1 MHz) misses its -94 dBc/Hz budget by 0.8 dB at
ss_hot.

Where the noise comes from: at 1 MHz the ring's phase noise is 88 %
flicker at ss_hot (91 % at tt), and 83 % of it comes from the four nfet
input devices of the delay cells (XMIN1p, XMIN1n, XMIN2p, XMIN2n, each
about 21 %, 97 % of that flicker); the latch nfets (XMLN*) give about 2 %
each. Their channel is the minimum 0.15 um. The ring's redesign has the
lever (HIPQ known-here, ngspice: flicker sets a ring's phase noise; twice
the minimum length where speed allows). The filter's resistors and the
pump follow far behind: the pump's differential noise into the filter is
5.6 pA/rtHz at 1 MHz with up and dn both on, but only 0.45 pA/rtHz idle,
which it is for 98.5 % of each reference cycle. (An earlier run on the
pump before its common-mode sense moved to MOS gates gave 2.0 pA/rtHz
idle, 1.5 ps from the pump and 8.57 ps in all.)

### On the drawn ring, extracted, loop values (CI's run of 2026-12-21)

Once the models configuration took the drawn ring (doc/ring.md), the
bench runs it extracted. CI's clean-clone run (the same figures as the
single `signoff sim signoff/hipq.toml jitter --corner ss_hot` run before
it), ss_hot, estimate: lock point band 31, vctl +0.439 V, local Kvco 71.2
MHz/V (0.089 per V); the ring alone L(1 MHz) **-92.4 dBc/Hz** (budget -94;
33 % white, 67 % flicker at 1 MHz); rj from the ring 9.96 ps, pump 0.48,
filter resistors 0.67, bias under 0.01; **rj_ps 10.00** (row 12 met,
stretch 9 missed; 9.43 ps with the filter as the corner's AC analysis
gives it). Shares of rj^2: ring 99.3 %, pump 0.2 %, filter resistors 0.5 %.
The first table of this section is the first cut's, on its schematic.

## Method

1. **Start point**, as calibration finds it. An operating point of
   hipq_bias + hipq_cp + hipq_lf with en low gives vcp and vcn under each
   pre tie (01, 11 and 10). The ring runs at those vcp and vcn, and its
   frequency is counted as hipq_seq counts fb: a count over W reference
   cycles is the floor or the ceiling of W f / (N f_ref), depending on the
   window's phase, and the bench follows every count that can occur. The
   search makes five binary steps from code 16 at the 01 tie and keeps a
   bit while the count is below W (32 for the first four bits, 64 for the
   last). The check counts the chosen code over 64 cycles at the 11 and 10
   ties and passes if the counts are at most 62 and at least 66. Otherwise
   it moves one code toward the target (up if the counts' sum is below
   128) and checks once more. An end code (0 or 31) whose move would leave
   the bank closes if its two counts bracket 64 (low count below 64, high
   count above it). Every code the check can close on is estimated, and
   the bench prints the largest rj and the highest L(1 MHz) among them; it
   stops if no code can be closed on, and logs a window phase that would
   end in CAL_FAIL. Then vctl for 800 MHz comes from interpolation between
   the ties and two secants across it (+-0.05 V) at the common mode vdd/2,
   whose slope is the local Kvco. The ring is loaded as in the loop: hipq_qbuf, 4 x 200 fF of kit MIM behind
   20 fF on every phase, hipq_div (held in reset) on cdiv. The control
   reaches vcp and vcn through 1 kOhm of kit poly onto 2 pF of MIM. No held
   runs of the whole loop.
2. **Impulse sensitivity.** One transient at the lock point with 40 charge
   kicks of 2 fC (kit-free test current sources, 10 ps trapezoids: they are
   the noise being modelled), 4 cycles apart: 32 on n1p at phases sliding
   by 1/32 of a cycle, 8 on n2p. A kick-free twin of the same deck is run
   beside it; each ring crossing's delay (kicked minus twin) is a step
   function, read over the settled cycles between kicks (failure note
   "Jitter bench: one kicked run could not give the impulse sensitivity").
   h(x) = dphi / dq in rad per coulomb against the phase x after n1p's
   rising crossing, fitted with 8 harmonics. The four ring nodes are alike
   by symmetry (two identical cells, complementary pairs, loads matched on
   all four phases): n1n, n2p and n2n take n1p's h shifted by their
   measured lag (178.9, 268.8 and 89.7 degrees at ss_hot; 179.6, 269.5 and 90.0 at tt). The 8 kicks on
   n2p check that shift: 2.3 % of the peak rms at ss_hot, 1.1 % at tt.
   Hajimiri's Gamma is h times the node's q_max; only h enters the sums.
   The bench stops if the n2p check passes 10 % of the peak, or if the
   delays between kicks spread by more than 5 % of the rms step (an
   unsettled ring). The kicks are small enough to be linear: at ss_hot,
   two scratch runs of the bench's kick transients with 1 and 4 fC kicks
   gave a mean h of +0.00069 and +0.00066 rad/fC and an rms of 0.00837 and
   0.00838 rad/fC, against +0.00067 and 0.00838 with the bench's 2 fC.
3. **Device noise.** .noise of hipq_ring alone at 32 bias points over one
   cycle of the twin run: the four ring nodes held at their voltages by
   sources, vcp and vcn at the lock point, the band bits at their levels;
   the noise current into each held node read through a current-controlled
   voltage source, each device's generators apart (`pts_per_summary`),
   flicker (`1overf`) apart from white. Then hipq_bias + hipq_cp + hipq_lf
   with vcp and vcn held at the lock point: the differential noise current
   into the filter, i(vcp) - i(vcn), with the pump idle and with up and dn
   both on, and the pump's current from the DC steps of up and dn alone.
   No KLU, one thread. The bench stops if a noise deck's cells hold an
   nfet_g5v0d10v5 (the kit gives a fully-on one negative thermal noise).
4. **The ring's phase noise.** A device's channel current leaves its drain
   and enters its source; with the ring nodes held, it reaches every node
   at once, with signs known from where its terminals are (the node at its
   own terminal one way, the nodes reached through the free tail nodes the
   other). For each device, with g(x) = sum over nodes of sign h_node(x)
   sqrt(S_node(x)):
   S_phi(f) = [mean over x of g_white(x)^2 + (mean over x of g_flicker(x))^2] / (2 pi f)^2,
   the white part through the rms of the sensitivity (Gamma_rms) and the
   flicker part through its mean (Gamma_dc, upconversion), each weighted by
   the noise's own modulation over the cycle (Hajimiri and Lee, "A general
   theory of phase noise in electrical oscillators", IEEE JSSC, 1998).
   Devices add as independent. L(f) = S_phi / 2.
   For comparison the log also gives Hajimiri's per-node form, each node's
   own total noise through its own h as if independent: -101.8 dBc/Hz a
   node at 1 MHz at ss_hot, -95.8 for the four together (-97.7 at tt),
   against -93.2 (-94.2 at tt) from the device form. The device form is
   the one used: an input nfet's
   flicker pulls charge from its own node and pushes it into the node whose
   nfet shares the tail, and the two effects add where the per-node form
   lets them cancel in the mean.
5. **Pump, filter and bias.** The pump's noise is averaged over the
   reference cycle: both on for 300 ps (the top of the PFD reset pulse's
   150 to 300 ps budget; 1.5 %), idle otherwise. Its Norton current times
   the filter's impedance Z is the control noise. The kit's poly bodies are
   silent in .noise (failure note "Jitter bench: the filter's resistor made
   almost no noise in .noise"), so the filter's resistors give 4 k T Re(Z)
   a side from the corner's fitted filter (step 6), the two sides
   independent. The bias's share is its devices' part of the same .noise.
6. **The loop.** G(f) = 2 Icp Z(f) Kvco / (N s), each side's pump current
   into its own filter, N = 16, Icp and Kvco as measured at the lock
   point. Z is the corner's own filter: R, C1 and C2 a side fitted to
   hipq_lf's admittance at vcp from an AC analysis at the corner, as the
   model bench fits them (hipq.fit.measure_filter; the fit must meet every
   point within 2 %). At ss_hot that is 33.89 kOhm, 29.16 pF and 0.980 pF,
   against the loop values' 29.5 kOhm, 26 pF and 0.87 pF. The ring's noise
   is shaped by |1/(1 + G)|^2, the control noise by
   |2 pi Kvco / s|^2 / |1 + G|^2 (in band that is the pump's current noise
   times (2 pi N / (2 Icp))^2). The rms jitter is sqrt(integral of S_phi
   from 10 kHz to 25 MHz) / (2 pi f0).

## What the estimate leaves out or assumes

- The reference is ideal; the PFD's and divider's noise are not included.
- Quasi-static bias points: each .noise sees the ring frozen at one
  instant, its tail nodes at their DC values for the held ring nodes.
- Noise at the harmonics is taken as the low-frequency white density (the
  ring nodes are held, so only the tail nodes' capacitance would shape it).
- Poly bodies are silent in ngspice: the filter's resistors are added by
  Nyquist; the pump's V/R reference (its reference resistor and vdda/2
  divider: their noise moves up and dn together, so it cancels while both
  are on, and the idle currents go to the dump) and the unpowered preset
  ladder are left out.
- The PFD's both-on time is the budget's 300 ps, not a measured pulse
  (the PFD's block deck gave 250 to 284 ps at ss_hot in the first landing).
- Supply noise and the divider's loading noise are not modelled.
- The ties are read at their settled operating point. The logic counts
  0.64 us after each change of pre, and at ss_hot a tie had not settled by
  then in the pump of the third review (HIPQ design review, T2), so a check
  in the circuit can count a little lower at the high tie than the bench
  does.
- The lock point is taken at the common mode vdd/2 that the CMFB holds in
  lock; the ties' own common mode (0.8512 V at ss_hot) is used only for the
  search's and the check's counts.

## Tests

`tests/test_jitter.py`: the impulse sensitivity read back from synthetic
twin runs with a drifting period (phase within 2 mrad, shift within 0.1 %,
a swapped pair of runs reads the opposite sign); the Fourier mean and rms;
a flat L(f) of -100 dBc/Hz integrating to its closed form (14.1 ps at
800 MHz) and a 1/f^2 spectrum to its own; white and flicker noise through a
flat and a zero-mean sensitivity; a device between two alike nodes
cancelling; the open-loop gain by hand; the pump's noise low-passed to
(2 pi N / (2 Icp))^2 S_i in band; the ring's high-passed; Nyquist's 4kTR;
rawfiles read, and garbled, cut, NaN or missing ones refused. The band
check: its constants against rtl/hipq_seq.sv's parameters; one check step
for each outcome (pass, a move either way, a spent move, an end code that
closes, and one whose high count of 64 does not); T1's band 31 at ss_hot
(60.8 and 65.7 counts) closing at every window phase, the same bank at
N = 8 moving down, a single move and a second miss ending in CAL_FAIL;
swapped or zero tie frequencies and non-integer or negative counts
refused; the worst of two estimates picked in both orders.

`tests/test_jitter_bench.py` (the bench with ngspice replaced by synthetic
answers): the tie levels read back from their prints, and ties out of
order, a low ok, a missing or garbled print refused; a bank whose band 30
counts 64.99 at +0.756 V and 66.02 at +0.8 V, so that the tie's level
decides between bands 31 and 30; each ring point measured once; a bank
that reaches no band fails; the lock point and Kvco of a straight band,
and a falling band or one that misses 800 MHz refused.

## Reference

The ring and pump follow "1.0 - 2.0 GHz Wideband PLL CMOS Frequency
Synthesizer" (MS thesis, University of California, Santa Barbara, 2004),
sections 2.3 (phase noise and timing jitter) and 3.2 (the two-stage
latched ring); it gives no phase-noise figures of its own.
