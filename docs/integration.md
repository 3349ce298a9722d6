# HIPQ integration notes

How the blocks meet: ports in order, supplies, signal conventions, and the
loop's design values. The cells follow these; where a cell proves a number
wrong, the number changes here with its reason.

## Conventions

- Supplies: 1.8 V +-5 %, one ground `vss`. Analog blocks use `vdda`, the
  pulse and clock blocks `vddd`; in `hipq_analog` each block has its own supply
  port (`vdd_bias`, `vdd_cp`, `vdd_ring`, `vdd_qbuf`, `vdd_pfd`, `vdd_div`) so
  that the ring's supply can be routed apart and each block's power is
  measured on its own. The integration joins them.
- Control: the ring follows `vctl = vcp - vcn`; the pump's CMFB holds
  `(vcp + vcn)/2` at `vdda/2`. An up pulse raises `vctl`, a rising `vctl`
  raises the frequency, band codes rise with frequency (band 0 slowest).
  Control window: `|vctl| <= 0.8 V` (each of vcp, vcn between 0.5 and 1.3 V at
  1.8 V).
- Phases: `ip` leads `qp` by a quarter period; `in`, `qn` are their
  complements. `ck0, ck90, ck180, ck270` follow in that order, each lagging
  the one before by 90 degrees; `cdiv` is the divider's clock, taken from a
  branch that is matched on all four phases.
- Logic pins are 0 / 1.8 V levels. Buses are netlisted MSB first
  (`band[4] ... band[0]`).
- `pre[1:0]`: 00 pump runs normally; 01 ties vctl to 0 V; 10 to +0.8 V;
  11 to -0.8 V (band search and check).
- `trim[2:0]`: pump current a side, 20 uA + trim x 30/7 uA (20 to 50 uA);
  nominal trim = 2 (28.6 uA).
- Divider: N = 2P + S, P = 5..8 coded as `p[1:0] = P - 5`, S on `s`.
  N = 16 is p = 11, s = 0; N = 10 is p = 00, s = 0.
- Bias currents: `ib_cp` and `ib_cmfb` are 10 uA each, sourced by the bias
  from vdda into a diode-connected nfet in the pump. `ok` goes high once the
  core current is within 20 % of its final value.

## Ports, in order

| cell | ports |
|---|---|
| hipq_bias | vdda vss en ib_cp ib_cmfb ok |
| hipq_pfd | vddd vss ref fb en arm up upb dn dnb wide stuck |
| hipq_cp | vdda vss up upb dn dnb en pre[1:0] trim[2:0] ib_cp ib_cmfb vcp vcn |
| hipq_lf | vcp vcn vss |
| hipq_ring | vdda vss vcp vcn band[4:0] ip in qp qn |
| hipq_qbuf | vddd vss ip in qp qn ck0 ck90 ck180 ck270 cdiv |
| hipq_div | vddd vss clk p[1:0] s rstn fb |

## Loop values

Kvco/f = 0.10 per volt of vctl at the band in use, so Kvco = 80 MHz/V at
800 MHz and Kvco/N = 5 MHz/V. Each side's pump current I drives its own
filter (R in series with C1, C2 beside them, all to vss), so vctl moves by
2 x I x Z: the loop gain is 2 I R Kvco / N. For a 1.3 MHz crossover,
2 I R = 2 pi x 1.3 MHz / (5 MHz/V) = 1.63 V at first sight; with C2 beside R
the filter's impedance at crossover is only 0.96 R, so scripts/loopcalc.py puts
R at 29.5 kOhm (2 I R = 1.69 V): 1.29 MHz crossover, 69.5 deg, 1.83 MHz
bandwidth, 1.0 dB peaking at nominal; 1.20 to 2.98 MHz and at most 1.36 dB over
gains 0.66 to 1.58 (docs/failures/behav-loop-values-bandwidth.md). With
I = 28.6 uA (trim 2):

| part | value a side | kit device |
|---|---|---|
| R | 29.5 kOhm | poly resistor, the pump's reference resistor's type |
| C1 | 26 pF (zero at 1.3 MHz / 6) | MIM |
| C2 | 0.87 pF (C1 / 30, pole near 5 x crossover) | MIM |

## Logic, when it is built

Rules that the control logic must keep, from the reviews of the plan, so that
they are not lost before it exists:

- The loss-of-reference watch: the ref-clocked toggle that crosses into the
  fb domain flips every second ref edge (a 12.5 MHz square wave), not every
  edge, so an fb clock near 25 MHz cannot alias with it; the watch still
  flags loss after 8 fb cycles with no change. The logic bench drives the
  watch with a healthy reference and fb swept from 20 to 170 MHz and expects
  no flag, and with the reference stopped at every fb rate and expects one.
- A held band does not survive the full supply and temperature swing (the
  ring moves about 14 % at a fixed band and control, docs/ring.md): loss of
  lock in service must lead back to a new search.
