# hipq_div: the feedback divider

Ports, in order: `vddd vss clk p[1:0] s rstn fb`.

N = 2P + S with P = 5..8 coded as p[1:0] = P - 5 and S on s: N = 10..17
(the logic refuses N = 17; the divider counts it). Transistor level, kit
01v8 FETs only, positive-edge TSPC flops throughout. 162 devices (168 in the
first cut), and 91 wire estimates (3 fF on every inner net, 20 fF on fb).

**Second cut.** Two parts carried more than their job: the two inverters
after the fb flop (its own output stage, widened to a 3 um pfet and 2.4 um
nfets, now drives fb's 20 fF and the PFD's and the logic's inputs), and the
buffered copy of rstn for the reset pfets (they take rstn from the pin; rst =
!rstn still drives the reset nfets). The delay from cdiv to fb fell from
294 to 179 ps at ss_hot. The counting core (prescaler, retimed terminal count,
counter) is unchanged; a leaner counter was not tried in this revision.

## How it counts

Every flop's first stage is a gate with a clocked pull-up, x = !g(inputs)
while its clock is low; on the clock's rising edge q takes x, so q = !g.

- **2/3 prescaler, on clk** (flops a and bn): a <= !(a | b & m3), b <= a.
  With m3 low it toggles (divide by 2); with m3 high it passes through
  (a, b) = (0, 0) once (divide by 3). a rises once a prescaler cycle.
- **Program counter, on ac** (a through two inverters): c counts P - 1 down
  to 0, one step a prescaler cycle. ptc marks the second-last cycle of a count
  (ptc <= !tc & c == 2), tc the last (tc <= ptc). On the rising a that ends a
  tc cycle the counter reloads c = P - 1 = {1, p1, p0} and m3 = s: P and S are
  taken only there, so a change of p or s mid-count acts at the next count.
- **Swallow bit**: m3 is high for the first prescaler cycle of each count,
  which therefore divides by 2 + S: N = (2 + S) + 2(P - 1) = 2P + S.
- **fb, retimed on clk**: t2 <= ptc and fb <= a & t2, both on clk; the fb
  flop's output stage drives the port. ptc settles a whole prescaler cycle before t2 takes
  it, so the only path that must close in one clock period is
  clk -> a -> an -> f. fb rises one clk edge after the last prescaler cycle
  of a count starts and stays high for one clk period.
- **Reset**: rstn low holds a = b = f = 0, tc = 1, ptc = 0, m3 = 0 and c = 0,
  each flop's output by one reset device (a through bm, which rstn drives
  straight from the pin). The first clk edge after rstn rises is a rising a
  that ends a tc cycle, so the first count starts there and fb rises on clk
  edge N, exactly as every later fb edge follows the one before by N. rstn
  needs about 175 ps of setup before a clk edge at tt; a release closer to
  the edge starts the count one edge later.

The logic was checked first in a cycle model (every N from 10 to 17: first
fb on clock edge N, then every N), then in transistors.

## Sizes

| part | devices | why |
|---|---|---|
| a, bn, t2, f flops (on clk) | stage 1: each nfet 0.84 um x its stack's depth, each pfet (the clock device too) 1.5 um x its stack's depth; stage 2: pfet 1.0, nfets 1.5 um; stage 3: pfet 1.5, nfets 1.5 um | sized for 2.2 GHz at tt with margin; a's output stage 3.0/2.4 um drives bn, an, ac and itself |
| counter flops (on ac) | stage 1: 0.42 (n) and 0.6 um (p) x stack depth; stages 2 and 3: 0.42-0.84 um | two clock periods a step: small, to keep a's load and the power down |
| gates | 0.42-2 um | bm, an and ac sized for the one-period path |
| fb flop's output stage | pfet 3.0, nfets 2.4 um | drives fb's 20 fF of wire and the PFD's and the logic's inputs itself |

clk sees 32 um of gate (about 40 fF with its 20 fF of wire in qbuf), driven
by qbuf's cdiv branch.

## Results (schematic, with wire estimates)

Design decks: `benches/blocks/div_tran.sp` (one N, one frequency; the clock
is a pulse with edges 15 % of its period through qbuf's cdiv branch, tap and
driver; rstn a quarter period after a clock edge), `benches/blocks/div_load.sp`
(N changed mid-count, reset mid-count). The sweeps over frequency and corner
ran these decks at each corner's models, supply and temperature.

| corner | counts right at (N = 10 and 16) | first wrong | clk -> fb | power at 800 MHz |
|---|---|---|---|---|
| tt, 1.80 V, 25 C | 3.2 GHz | 3.4 GHz | 229 ps | 0.36 mW (N = 10), 0.34 mW (N = 16), 0.33 mW (N = 17) |
| ss, 1.71 V, 125 C | 2.4 GHz (N = 10 also at 2.7) | 2.7 GHz (N = 16) | 293 ps | 0.32 mW (N = 16) |
| ff, 1.89 V, -40 C | 3.6 GHz | 4.0 GHz | 182 ps | 0.37 mW (N = 16) |

At 2.2 GHz, tt, every N from 10 to 15 counted right (0.9 mW). At 200 MHz
(ss, 125 C, the leakiest case for the dynamic nodes) and 300 MHz (ff, -40 C),
N = 11 and 16 and N = 10 counted right. In `div_load.sp` (2.2 GHz, tt) a change
from N = 11 to 16 in mid-count left that count at 11 and the next ones at 16,
and a reset in mid-count held fb low until release, after which fb rose on
clock edge 16.

## Divider bench (benches/div.py), second cut

The signoff bench finds the ring's top frequency (band 31, control at the
top), clocks four dividers (N = 10, 11, 15, 16) at 1.3 x that frequency,
and counts wrong or missing fb periods and first edges (hipq.divmath); it
prints the divider's delay, cdiv's rising edge to fb's, as div_delay_ps
(median over every fb edge of the four dividers, hipq.divmath.edge_delays)
and div_delay_max_ps. One ngspice process at a time, one thread; nothing in
it depends on the process corner's name.

| corner | ring_fastest_mhz | div_clk_mhz | count_errors | div_delay_ps | wall time | run |
|---|---|---|---|---|---|---|
| tt | 1476.3 | 1919.2 | 0 | 141.8 | 64 s | benches/div.py on the second cut's netlist (scratch run before the cell was saved) |
| ss_hot | 1109.6 | 1442.5 | 0 | 179 | 47 s | as tt |
| ff_cold | 1943.9 | 2527.0 | 0 | 115.4 | 66 s | `signoff sim ... div --corner ff_cold`, cells/hipq_div.sch |

The first cut, in the same bench at ss_hot (`signoff sim`), also counted
right at 1442.6 MHz, 294 ps behind its clock edge. All figures are from the
schematic. The sf and fs corners were not run.

## Design decks

`benches/blocks/div_tran.sp` (N = 16 at 800 MHz, the loop's case: first
edge, three periods, delay, fb's width, power) and
`benches/blocks/div_load.sp` (N changed from 11 to 16 mid-count, then a
reset mid-count, at 1.5 GHz) are plain decks that `signoff sim` runs at any
corner (benches div_tran and div_load).

| figure (schematic; `signoff sim` per corner) | tt | ss_hot | ff_cold |
|---|---|---|---|
| div_tran: div_first_edge, div_period1..3_clk (N = 16) | 16; 16 16 16 | 16; 16 16 16 | 16; 16 16 16 |
| div_tran: div_delay_ps at 800 MHz (cdiv to fb) | 144.9 | 182.4 | 119.0 |
| div_tran: fb high for (clock periods) / power_uw | 0.94 / 341 | 0.93 / 320 | 0.95 / 367 |
| div_load: load_first_edge; load_count1..5 (11; 11 11 16 16 16 right) | 11; 11 11 16 16 16 | 11; 11 11 16 16 16 | 11; 11 11 16 16 16 |
| div_load: fb while held in reset (V) / reset_first_edge | 0.018 / 16 | 0.016 / 16 | 0.019 / 16 |
| deck wall time, div_tran / div_load | 7 / 16 s | 7 / 15 s | 7 / 16 s |
