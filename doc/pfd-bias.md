# hipq_bias and hipq_pfd

Two leaf cells, xschem schematics of kit devices with estimated wire loads
(3 fF on inner nets, 20 fF on output ports). Design decks:
`benches/blocks/bias_start.sp` and `benches/blocks/pfd_phase.sp`, plain
ngspice decks that `signoff sim` runs at any corner (benches `bias_start` and
`pfd_phase`). All figures below are from the schematics. The bias table
below comes from the deck's earlier form (the kit's corner sections swapped
in by hand); the bias cell did not change.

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

The plain deck (bench bias_start, `signoff sim`, schematic, 4 s a corner)
gives: bias_start_ns (en to the current within 20 %) 74.5 / 114.0 / 47.4 ns,
ok_ns (en to ok) 106.7 / 164.4 / 71.6 ns, ib_cp_ua 9.67 / 10.18 / 9.77,
power_uw 116.0 / 115.3 / 124.1, off_na 2.4 / 9.3 / 1.7, ok_ramp_ns 866 / 902 /
825 at tt / ss_hot / ff_cold: the table above, run again.

## hipq_pfd (vddd vss ref fb en arm up upb dn dnb wide stuck)

Second cut: 77 devices (39 nfet, 35 pfet, 3 xhigh_po; 41 wire estimates),
against 178 in the first. The first cut's static six-gate flops, input
buffers, skewed output chains, cross-coupled output pairs and pass-gate
master-slave wide flop are gone.

**Flops.** Each side is a dynamic flop with D = 1 (six devices): A is armed
(precharged) through two pfets while its clock is low and rst is low; the
clock's rising edge pulls B low through a 1.5 um nfet pair (clock device on
top, so the pair's middle node never shares charge with B when A rises; B
needs no keeper); rst pulls A low, so a 4 um pfet raises B. Q = !B (3/1.5 um).
Dynamic nodes hold for at most half a reference period.

**Reset.** rst0 = !((ub + db) en sl): one OAI gate from the flops' B nodes,
with two mirrored 2 um series pfet stacks so that up-led and dn-led pulses
match (failure note "pfd: up-led and dn-led reset pulses differed by
22 ps"); 0.5 um of xhigh_po (about 1.6 kOhm) into an nfet gate (1.5/1 um)
and the four reset gates makes rst. en low or stuck (sl low) hold the reset,
so up and dn stay low and both flops are clear.

**Outputs.** up = two inverters from Q (2/1.1 um, then 2.5/1.3 um); upb = an
always-on pass gate (0.84/1.68 um) then a 2.5/1.3 um inverter, so both are
two stages from Q and cross within 7 ps at every corner. Load in the deck:
one NAND2 input of the pump on up and dn, one NOR2 input on upb and dnb.

**wide.** tw is precharged (two 0.42 um pfets) while both flops are clear and
falls through 2.85 um of xhigh_po (about 9 kOhm) onto a 3.5/1 um nfet gate
while exactly one flop is set, that is during the XOR of up and dn; it holds
while both are set, so the reset pulse drops out. An inverter (2/0.84 um)
gives wd, high once the XOR has lasted past its threshold. The flag node fn
is set by wd at once (1 um nfet) and cleared in the both-set window if wd is
low (three 4 um pfets on wd, ub, db) or by en low; a 0.42/4 um keeper holds
it (failure note "pfd: the sampled wide flag could not be written in the
reset window"). wide = !fn is therefore the answer for the last up-dn
difference, decided in each reference cycle's reset pulse, which comes a
reset pulse after the later edge, so the logic reads it on the next
reference edge. A dn-led difference longer than the threshold can set it
before that cycle's reference edge.

**stuck.** ts follows wd through 11 um of xhigh_po (about 35 kOhm) onto a 4/3
um nfet gate, so it charges only once the XOR has passed wide's threshold.
With arm high, ts at the AOI's trip level sets sl = !(ts arm + stuck) low
and stuck = !(sl + enb) high; sl low holds the reset (up and dn end within a
reset pulse) until en falls, which clears the latch. stuck_ns and
stuck_dn_ns below are delays from the edge of a pulse that lasts (fb 6 ns
late or early in the deck, so stuck ends the pulse first). tw is recharged
only through its two 0.42 um pfets in series, and only once both flops are
clear, so wd stays high for a while after a pulse has ended and ts keeps
charging before it empties through the resistor: a single pulse shorter
than these delays can set stuck.

| figure (bench pfd_phase, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset pulse over all cycles, reset_min_ps / reset_max_ps (budget 150 to 300) | 203.1 / 227.0 | 255.4 / 288.0 | 158.2 / 178.0 |
| reset pulse at zero phase, reset_zero_ps | 216.2 | 277.9 | 168.0 |
| up - dn at fb - ref = 0, net_zero_ps | 0.1 | -0.4 | 0.1 |
| gain inside +-20 ps, gain_20ps | 1.125 | 1.128 | 1.115 |
| dead zone (5, 10, 20 ps tried), dead_zone_ps | 0 | 0 | 0 |
| up - dn at -2 / +2 ns (ps) | -1999 / 2006 | -2000 / 2007 | -2000 / 2005 |
| wide threshold on the XOR, up-led / dn-led (ns; 40 ps steps) | 0.387 / 0.386 | 0.469 / 0.468 | 0.306 / 0.306 |
| wide_threshold_ns, wide_errors | 0.386, 0 | 0.468, 0 | 0.306, 0 |
| stuck from up's / dn's edge, stuck_ns / stuck_dn_ns | 2.92 / 2.89 | 3.77 / 3.73 | 2.26 / 2.23 |
| up's whole width when stuck fires (ns) | 3.39 | 4.39 | 2.63 |
| upb minus up at up's rise / fall (ps) | +0.3 / -1.3 | +7.0 / -5.6 | -5.8 / +0.8 |
| up's 20-80 % rise / fall (ps) | 85 / 56 | 97 / 77 | 75 / 44 |
| supply power over cycles 3-19, power_uw | 51.0 | 47.2 | 56.4 |
| bench wall time (signoff sim, one corner) | 67 s | 66 s | 72 s |

Runs: `signoff sim build/h_<name>/cfg.toml pfd_phase --corner C` with the
[[bench]] entry of the pfd_phase deck, on the schematic netlist of
cells/hipq_pfd.sch, one corner at a time. In every run up and dn stayed
under 16 uV while en was low and while stuck held them (hold_max_v), stuck
stayed under 57 mV before it should fire, and stuck was low again after en
had fallen. The sf and fs corners were not run.

No dead zone: the reset pulse never falls under 158 ps, and up - dn follows
fb - ref through zero with a gain of 1.12 to 1.13 inside +-20 ps (the pulse is
10 to 20 ps longer when ref and fb arrive together than when one leads),
with gain 1.00 beyond.

## Unmet and not run

- The kit's mismatch models were not run on either cell; the up/dn symmetry
  and ok's accuracy above are without mismatch.
- wide's threshold spreads from 0.31 ns (ff_cold) to 0.47 ns (ss_hot) around
  0.4 ns, and stuck_ns from 2.3 to 3.8 ns around 3 ns: the model takes each
  corner's own values.
- The shortest single up or dn pulse that sets stuck is shorter than
  stuck_ns (see stuck above) and was not measured: no bench here runs it.
