# hipq_bias and hipq_pfd

Two leaf cells, xschem schematics of kit devices with estimated wire loads
(3 fF on inner nets, 20 fF on output ports). Design decks:
`benches/blocks/bias_start.sp` and `benches/blocks/pfd_phase.sp`, plain
ngspice, written at tt; the ss_hot and ff_cold runs swap the corner lines for
the kit's ss (ff) section with its passive files at high (low) R and C,
1.71 V (1.89 V), 125 C (-40 C), as signoff's corner header does. All figures
below are from the schematics.

## hipq_bias (vdda vss en ib_cp ib_cmfb ok)

**Core.** A beta multiplier: M1 (nfet 2/2 um) as a diode, M2 (four such
units) over R1 (25 um of res_high_po_0p69, about 12 kOhm), and a pfet mirror
M3/M4 of four 2/1 um units each, its diode on the resistor branch. The kit's
pfet_01v8 has |Vth| near 1 V, so the mirror is wide (W/L = 8) to keep Vsg
near 1.15 V at 10 uA. Outputs M5 (ib_cp) and M6 (ib_cmfb) are 1:1 copies
sourcing into the pump's diode-connected nfets.

**Start-up and enable.** MS1 (pfet 0.42/8, on with en) weakly raises st;
MS2 (nfet on ng) holds st low once the core runs; MS3 (nfet 0.42/8 on st)
pulls pg down while the core is off. en low parks pg at vdda and ng, st at
vss: no current (1 to 2 nA off), outputs off, ok low.

**ok.** 1.25 I (M7, five units) runs through a replica of M2 and R1 as a
diode (M10, R2); M9, a copy of M1 on that gate, sinks more than the 1.25 I
of M8 only once the core current exceeds 0.8 of its fixed point, taking the
comparator node cmp low. ok's internal node is raised only by a 2.5 uA copy
of the core current and pulled down by cmp, by en low and, at power-up, by
an nfet on pg; 55 fF of MIM delays it about 20 ns, past the start-up
overshoot; an lvt-pfet inverter holds ok low through a supply ramp before any
01v8 pfet conducts. Accuracy: with pg forced in a DC sweep the flag trips at
0.845 (tt), 0.858 (ss_hot) and 0.845 (ff_cold) of the final current,
without mismatch (not yet run with the kit's mismatch models).

30 devices: 14 nfet, 12 pfet, 1 lvt pfet, 2 high_po, 1 MIM; 13 wire estimates.

| figure (bias_start.sp) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ib_cp = ib_cmfb (uA) | 9.67 | 10.18 | 9.76 |
| supply current, en high (uA) | 64.4 | 67.4 | 65.6 |
| power (mW) | 0.116 | 0.115 | 0.124 |
| off current, en low (nA) | 2.4 | 9.1 | 1.7 |
| 1 us ramp, en high: current within 20 % (ns from ramp start) | 822 | 852 | 787 |
| 1 us ramp: ok rises (ns) / current then, share of final | 866 / 0.96 | 902 / 0.97 | 825 / 0.94 |
| from en: current within 20 % (ns) | 74 | 114 | 60 |
| from en: ok rises (ns) / current then | 107 / 1.01 | 164 / 0.98 | 72 / 1.06 |
| overshoot of the first current after en | 1.12 | 1.00 | 1.51 |
| ok falls after en falls (ns) | 0.7 | 1.0 | 0.5 |

ok rose once in each start (no glitch) and stayed low while en was low and
before the core started (at most 27 mV).

## hipq_pfd (vddd vss ref fb en arm up upb dn dnb wide stuck)

**Flops.** Each side is the six-gate static edge-triggered flop (the classic
clocked-NAND structure) with D tied high: n1..n4 and qb are NAND gates, and
Q is an AOI, Q = !(n2 qb + rc), so the active-high reset rc clears Q in one
gate; clrb = !rc clears the rest. Inputs pass two inverters each.

**Reset.** ra = !(qu qd + enb + stk) (AOI, 6 um nfets) pulls 1.1 um of
xhigh_po (about 4 kOhm) onto an nfet gate of 1.5/1 um; an inverter skewed
high (10 um pfet) turns that into rc, which drives 6 um reset nfets in the
two Q gates. en low or stuck hold the reset, so up and dn stay low and the
state is cleared.

**Outputs.** From Q, two inverters (pfet 1.0, nfet 0.84; pfet 2.0, nfet
1.0) then a taper to up; upb from the same node through an always-on pass
gate and one inverter; both final inverters 1/2.7 um; a weak cross-coupled
pair (0.42/0.3 um) between each output and its complement.

**wide.** p = up or dn (after the first two output stages) charges about
10 fF of MIM through 1.3 um of xhigh_po; two inverters square it into wd,
which a master-slave pass-gate flop samples as p falls, at the end of the
cycle's pulses. wide is therefore high when the longer of the last up and
dn pulses outlasted the delay, re-decided every reference cycle; en low
clears it.

**stuck.** While p is high, a pfet and 15 um of xhigh_po charge an nfet
gate of 4/3 um (about 100 fF); p low empties it at once. A low-threshold
inverter and a second inverter give thr; thr and arm set a latch, stk =
!(sl + enb), that only en low clears. stk holds the reset: up and dn go low
within about 0.4 ns and stay low until en falls.

178 devices: 88 nfet (two of them the reset and stuck timing capacitors),
86 pfet, 3 xhigh_po, 1 MIM; 83 wire estimates.

| figure (pfd_phase.sp) | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset pulse over all phases (ps; limit 150 to 250) | 209 to 233 | 250 to 284 | 162 to 181 |
| reset pulse at zero phase (ps) | 229 | 280 | 177 |
| up - dn at fb - ref = 0 (ps) | 2 | 3 | 2 |
| up - dn at +-20 ps (ps) | 28 / -26 | 31 / -28 | 29 / -27 |
| up - dn at +-100 ps (ps) | 120 / -121 | 128 / -131 | 120 / -121 |
| up - dn at +-2 ns (ps) | 2020 / -2027 | 2031 / -2038 | 2021 / -2025 |
| upb edge minus up edge, rising / falling up (ps) | -3 / -9..-11 | +6 / -22..-33 | -8 / -3..-5 |
| wide threshold, longer pulse (ns) | 0.39 to 0.44 | 0.49 to 0.59 | 0.28 to 0.34 |
| stuck fires at pulse length (ns) | about 2.7 | about 4.0 | about 2.3 |
| supply current, 50 MHz (uA) / power (mW) | 64.5 / 0.116 | 62.5 / 0.107 | 67.2 / 0.127 |

No dead zone: up - dn follows fb - ref through zero with a gain of 1.2 to
1.4 inside +-0.1 ns (the reset pulse is 10 to 20 ps longer at zero phase
than with one input leading), and with gain 1.00 and a 20 ps offset beyond.
With en low (two cycles, both clocks running) up and dn stayed low; the first
cycle after en rose gave a normal pair of pulses. wide was low at every
phase within +-0.1 ns and high from +-0.3 ns. With arm high a missing fb edge
set stuck, which ended the up pulse and held up and dn low through the next
cycle; en low cleared it and the PFD resumed.

## Unmet

- Reset pulse at ss_hot: 250 to 284 ps against the 250 ps ceiling (the floor,
  150 ps, holds at every corner with 12 ps to spare at ff_cold). See
  `docs/failures/pfd-reset-width.md`.
- stuck's threshold spreads from about 2.3 ns (ff_cold) to 4.0 ns (ss_hot)
  around 3 ns; wide's from 0.3 to 0.6 ns around 0.4 ns.
- Neither cell has been run with the kit's mismatch models; ok's accuracy and
  the up/dn symmetry above are without mismatch.
