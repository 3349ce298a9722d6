# Corner crossings

The three corners that CI runs put the slow process with the low supply,
the high temperature and high R and C, and the fast process with the high
supply, the low temperature and low R and C. The specification's ranges
allow other combinations (HIPQ specification, Corner crossings), and a block
can fail at one of them while it passes at all three corners: a circuit
whose speed comes from devices near threshold is slowest cold, not hot, and
a block that sets a current with a poly resistor against a MOS gain sees
both move the same way when the passives are crossed against the
transistors. We ran each block's shortest bench once at four crossings,
outside CI. `benches/corners.toml` defines them:

| crossing | process | supply | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | nominal |
| ff_hot | ff | 1.71 V | 125 C | nominal |
| ss_lowrc | ss | 1.71 V | 125 C | low |
| ff_highrc | ff | 1.89 V | -40 C | high |

It also holds ss_cold_highrc and ff_hot_lowrc, the first two with each
process corner's own R and C (see The review's crossing, below).

For comparison, the corners are tt (1.80 V, 25 C, nominal R and C), ss_hot
(ss, 1.71 V, 125 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and
C). A crossing runs with `signoff sim benches/corners.toml BENCH --corner
ss_cold --out DIR`. The same file adds the kit's other process corners at
nominal supply and temperature (ss, ff, sf, fs), as in `signoff sim
benches/corners.toml ring --corner sf`, and any bench or design deck of
signoff/hipq.toml runs at any of its corners with `signoff sim
signoff/hipq.toml BENCH --corner ss_hot`.

## Runs

Unless a table says otherwise, every figure below comes from one `signoff
sim` run of 2026-12-21 between 16:28 and 19:10, one run a bench and corner,
at most two at once on a machine shared with other simulations (load 5 to
8 on 8 cores). The design decks (bias_start, pfd_phase, div_tran,
qbuf_tran) simulate their blocks as schematics with wire estimates. The
ring, bank and div benches simulate hipq_ring as extracted from its layout
(build/layout/hipq_ring.gds, the drawing of doc/ring.md) and hipq_qbuf and
hipq_div as schematics. The ring bench's figures at tt, ss_hot and ff_cold
are the runs of 2026-12-21 08:54 to 09:45 that doc/ring.md tables (CI's
clean-clone run of that day read the same); the bank and div benches at
those corners were run again here and read the same figures as CI.

| bench | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| bias_start, start (wall time) | 16:38 (7 s) | 16:40 (6 s) | 16:43 (7 s) | 16:28 (6 s) | 16:31 (8 s) | 16:33 (7 s) | 16:35 (6 s) |
| pfd_phase | 16:38 (118 s) | 16:41 (121 s) | 16:43 (128 s) | 16:29 (125 s) | 16:31 (104 s) | 16:33 (122 s) | 16:36 (125 s) |
| div_tran | 16:38 (11 s) | 16:40 (10 s) | 16:43 (13 s) | 16:28 (11 s) | 16:31 (12 s) | 16:33 (11 s) | 16:35 (13 s) |
| qbuf_tran | 16:38 (8 s) | 16:41 (8 s) | 16:43 (11 s) | 16:28 (6 s) | 16:31 (10 s) | 16:33 (9 s) | 16:36 (10 s) |
| div | 16:59 (144 s) | 17:02 (149 s) | 17:07 (240 s) | 16:46 (115 s) | 16:49 (128 s) | 16:51 (126 s) | 16:55 (140 s) |
| bank | 16:57 (70 s) | 17:01 (54 s) | 17:04 (137 s) | 16:45 (37 s) | 16:48 (39 s) | 16:51 (39 s) | 16:53 (84 s) |
| ring | 08:54 to 09:45 | as tt | as tt | 16:28 (847 s) | 16:42 (709 s) | 16:54 (1268 s) | 18:30 (2284 s) |

## hipq_bias (bias_start, schematic)

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| en to current within 20 %, bias_start_ns | 74.5 | 114.0 | 47.4 | 89.0 | 86.0 | 130.7 | 43.6 |
| en to ok, ok_ns | 106.7 | 164.4 | 71.6 | 123.6 | 128.7 | 178.7 | 85.4 |
| 1 us supply ramp to ok, ok_ramp_ns | 866 | 902 | 825 | 933 | 846 | 968 | 829 |
| ok before start or while en is low (mV, highest) | 16 | 27 | 16 | 21 | 67 | 27 | 16 |
| ib_cp = ib_cmfb (uA) | 9.67 | 10.18 | 9.77 | 7.84 | 11.70 | 18.92 | 5.91 |
| power_uw | 116.0 | 115.3 | 124.1 | 89.2 | 134.5 | 214.3 | 76.7 |
| off current, en low (nA) | 2.4 | 9.3 | 1.7 | 1.7 | 129.5 | 9.3 | 1.7 |

The bias starts and raises ok once, without a glitch, at every crossing.
Its output current moves far more at the crossings than at the corners. A
beta multiplier's current goes as 1/(mu R^2): at ss_hot and ff_cold the
mobility and the resistor move against each other and the current stays
within 5 % of tt, while at ss_lowrc (hot, low R) both raise it to 1.96 x
tt and at ff_highrc (cold, high R) both lower it to 0.61 x. The pump's
current is set by its own V/R reference (doc/pump.md), so ib_cp and
ib_cmfb only bias its amplifiers; whether the pump's CMFB and reference
amplifiers hold their figures between 5.9 and 18.9 uA is for the pump's
crossing runs, which are not in this page. Power stays inside the 0.3 mW
budget.

## hipq_pfd (pfd_phase, schematic)

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| reset pulse, reset_min_ps / reset_max_ps (150 to 300) | 203.1 / 227.0 | 255.4 / 288.0 | 158.2 / 178.0 | 263.5 / 292.0 | 190.9 / 214.0 | 248.0 / 281.0 | 164.6 / 183.0 |
| dead_zone_ps (5, 10, 20 ps tried) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| gain inside +-20 ps, gain_20ps | 1.125 | 1.128 | 1.115 | 1.093 | 1.163 | 1.143 | 1.095 |
| up - dn at zero phase, net_zero_ps | 0.1 | -0.4 | 0.1 | 0.2 | -0.9 | -0.4 | 0.2 |
| wide's threshold on the XOR, up-led / dn-led (ns; nominal 0.4) | 0.387 / 0.386 | 0.469 / 0.468 | 0.306 / 0.306 | 0.506 / 0.505 | 0.349 / 0.350 | 0.430 / 0.429 | 0.385 / 0.384 |
| wide_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| stuck from up's / dn's edge (ns; nominal 3) | 2.92 / 2.89 | 3.77 / 3.73 | 2.26 / 2.23 | 3.24 / 3.21 | 3.14 / 3.11 | 3.06 / 3.02 | 2.83 / 2.79 |
| power_uw | 51.0 | 47.2 | 56.4 | 44.4 | 51.9 | 47.4 | 55.5 |

The reset pulse stays inside 150 to 300 ps at every crossing. Its longest,
292 ps, is at ss_cold, 4 ps longer than at ss_hot with a nominal
resistor in place of a high one: at 1.71 V the slow gates of the reset
loop are slower cold than hot, and that outweighs the resistor (ss_lowrc,
hot with a low resistor, reads 281 ps). There is no dead zone, wide never
fires inside +-0.1 ns and its threshold is ordered at every crossing. wide's threshold
spreads further than at the corners, from 0.35 ns (ff_hot) to 0.51 ns
(ss_cold) around its nominal 0.4 ns. No row bounds it; the loop's static
offset (under 15 ps) stays far under it, and the model takes each corner's
own value. In every run up and dn stayed under 0.3 mV while en was low or
stuck held them, and stuck stayed under 57 mV before it should fire.

## hipq_div (div_tran, schematic; div bench, ring extracted)

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| div_tran (N = 16, 800 MHz): first edge; three periods | 16; 16 16 16 | 16; 16 16 16 | 16; 16 16 16 | 16; 16 16 16 | 16; 16 16 16 | 16; 16 16 16 | 16; 16 16 16 |
| div_tran: div_delay_ps | 144.9 | 182.4 | 119.0 | 184.1 | 141.9 | 182.4 | 119.0 |
| div_tran: fb high (clock periods) / power_uw | 0.94 / 341 | 0.93 / 320 | 0.95 / 367 | 0.92 / 288 | 0.95 / 351 | 0.93 / 320 | 0.95 / 367 |
| div bench: ring_fastest_mhz (band 31, control at the rail) | 1111.4 | 868.6 | 1458.6 | 808.1 | 1206.1 | 914.9 | 1417.4 |
| div bench: div_clk_mhz (1.3 x) | 1444.8 | 1129.2 | 1896.1 | 1050.5 | 1567.9 | 1189.4 | 1842.6 |
| div bench: count_errors (N = 10, 11, 15, 16; max 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| div bench: div_delay_ps | 144.2 | 181.8 | 116.7 | 185.2 | 140.4 | 181.2 | 116.8 |

The divider counts right at 1.3 x the ring's fastest frequency at every
crossing. hipq_div holds no kit resistor or capacitor, so div_tran reads
the same at ss_lowrc as at ss_hot and at ff_highrc as at ff_cold; the div
bench differs there only through the ring's top frequency.

## hipq_qbuf (qbuf_tran, schematic)

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| qbuf power with the lane loads, 800 MHz (mW) | 13.53 | 13.39 | 13.62 | 11.98 | 12.64 | 11.39 | 16.06 |
| delay ip to ck0 (ps) | 273 | 349 | 215 | 343 | 268 | 337 | 224 |
| edges at the loads, 10-90 % rise / fall (ps) | 103 / 94 | 133 / 133 | 79 / 64 | 127 / 98 | 103 / 115 | 111 / 110 | 97 / 78 |
| edges at the loads, 20-80 % rise / fall (ps) | 67 / 64 | 86 / 91 | 51 / 45 | 84 / 70 | 67 / 78 | 72 / 74 | 63 / 54 |
| ck0's duty cycle | 0.480 | 0.498 | 0.471 | 0.452 | 0.496 | 0.495 | 0.469 |
| ck90 / ck180 / ck270 after ck0 (deg) | 89.95 / 179.92 / 269.92 | 90.00 / 180.00 / 270.00 | 90.00 / 180.00 / 270.00 | 90.00 / 180.00 / 270.00 | 89.87 / 179.89 / 269.88 | 90.00 / 180.00 / 270.00 | 90.00 / 180.01 / 269.94 |
| cdiv edges, 10-90 % rise / fall (ps) | 112 / 89 | 134 / 121 | 97 / 71 | 133 / 95 | 114 / 97 | 133 / 122 | 96 / 71 |

The edges at the loads stay within the corners' spread (ss_hot's 133 ps
is the slowest). The duty cycle is that of the deck's stand-in source and
qbuf together (seven inverters of unequal rise and fall); it is lowest at
ss_cold, 0.452, where the pfets are weakest against the nfets. No row
bounds it; quadrature is read on rising edges. qbuf's power budget (14.0
mW) is set at tt and 800 MHz; at ff_highrc the MIM lane loads sit at
their high corner (about 227 fF a lane, as doc/qbuf.md gives for ss_hot)
at 1.89 V and qbuf draws 16.06 mW, which the power row, judged at tt, does
not see.

## hipq_ring (ring and bank benches, extracted)

| figure (row) | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| fmin_mhz (at most 500) | 211.3 | 157.6 | 312.8 | 150.8 | 242.3 | 224.5 | 227.0 |
| fmax_mhz (at least 800) | 1047.6 | 824.5 | 1382.8 | **758.0** | 1153.7 | 880.8 | 1328.8 |
| overlap_pct (at least 5) | 11.25 | 8.77 | 10.44 | 6.54 | 10.88 | 5.78 | 12.47 |
| rail_stalls / start_fails (0) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Kvco/f at vctl = 0, kvco_min to kvco_max (0.08 to 0.12) | 0.1050 to 0.1154 | 0.0938 to 0.1041 | 0.0985 to 0.1135 | **0.0757** to 0.0863 | 0.1039 to 0.1187 | **0.0692** to 0.0807 | 0.1184 to **0.1353** |
| local Kvco/f over the window, kvco_slope_min to kvco_slope_max (0.08 to 0.12) | 0.0925 to 0.1172 | 0.0837 to 0.1048 | 0.0836 to 0.1141 | **0.0632** to 0.1019 | **0.0799** to **0.1208** | **0.0604** to 0.0816 | 0.1013 to **0.1354** |
| control devices' least overdrive, ctl_vov_min_v (at least 0.15 V) | 0.180 | 0.185 | 0.195 | **-0.055** | 0.248 | 0.206 | 0.184 |
| devices (at most 150) | 149 | 149 | 149 | 149 | 149 | 149 | 149 |
| bank: bit_weight_err_pct (at most 30) | 4.15 | 8.29 | 4.00 | 3.31 | 5.32 | 5.29 | 6.81 |
| bank: band 0 / band 31 at vctl = 0 (MHz) | 228.9 / 968.8 | 169.1 / 768.3 | 339.6 / 1287.3 | 159.4 / 710.0 | 262.7 / 1074.5 | 237.0 / 837.1 | 250.8 / 1218.6 |

Bold figures miss their row. The ring bench at ff_highrc ran with patience
4 through a private file that includes benches/corners.toml: its first two
runs (17:15 with the bench's 24 minutes, 17:40 with 48) stopped before
their end on the busy machine (failure note ring-bench-crossing-timeout.md).

At ss_cold the top band stops at 758.0 MHz, and Kvco/f and the control
devices' overdrive miss: the V-to-I's control pfets MCA and MCB fall 0.055
V under threshold at the window's weak ends, and the legs and MPR keep only
0.12 to 0.16 V of overdrive (failure note ring-crossing-slow-cold.md). At
ff_hot the range holds and the local slope misses at both ends by under 1
% (ring-crossing-fast-hot-kvco.md). At ss_lowrc the range holds, but
Kvco/f sits low in every band (0.060 to 0.082): low R raises the poly half
of the V-to-I's standing current and RB's uncontrolled share while the slow
MOS half and the control pfets' gain fall, so the control moves a smaller
share of the legs' current (ring-crossing-passives-kvco.md). At ff_highrc
the same cause runs the other way: Kvco/f sits high in every band (0.101 to
0.135) and the greatest misses, while range and overdrive hold. The
ring's redesign (HIPQ architecture, changes after the third review) is to
keep these rows at the crossings; nothing in the ring was changed here.

### The review's crossing

The HIPQ design review (T5) read fmax 737.7 MHz, least local Kvco/f 0.0696
and -0.055 V of overdrive at ss, 1.71 V, -40 C, and 289.4 to 1186.3 MHz
with least local Kvco/f 0.0673 at ff, 1.71 V, 125 C. ss_cold and ff_hot
above read other figures (758.0 MHz and 0.0632; 242.3 to 1153.7 MHz and
0.0799). Two more ring bench runs put each process corner's own R and C
at the crossed temperature (benches/corners.toml holds them as ss_cold_highrc and
ff_hot_lowrc; runs of 2026-12-21 through the private file, with patience 2
and 4, extracted ring). They read the review's figures to the last digit:

| figure (row) | ss_cold_highrc (ss, 1.71 V, -40 C, high R and C) | ff_hot_lowrc (ff, 1.71 V, 125 C, low R and C) |
|---|---|---|
| run (start, wall time) | 18:33 (1803 s) | 18:05 (1661 s) |
| fmin_mhz / fmax_mhz | 128.4 / **737.7** | 289.4 / 1186.3 |
| overlap_pct | 6.88 | 8.62 |
| rail_stalls / start_fails | 0 / 0 | 0 / 0 |
| kvco_min to kvco_max | 0.0836 to 0.0936 | 0.0879 to 0.1040 |
| kvco_slope_min to kvco_slope_max | **0.0696** to 0.1105 | **0.0673** to 0.1055 |
| ctl_vov_min_v | **-0.055** | 0.261 |

Each is the stricter reading of its crossing for some rows: high R and C
take the slow and cold top band down from 758.0 to 737.7 MHz, and low R and
C take the fast and hot least local slope down from 0.0799 to 0.0673 (band
31, +0.4 to +0.8 V). Both runs stopped at the bench's 24 minutes once
before (17:11 and 17:35).

The other blocks' benches at these two (`signoff sim benches/corners.toml`,
2026-12-21 19:09 to 19:29, on a busier machine than the runs above;
pfd_phase at ss_cold_highrc stopped at its 5 minutes at 19:10 and ran
again at 19:23 with patience 4 through the private file):

| figure | ss_cold_highrc | ff_hot_lowrc |
|---|---|---|
| bias: bias_start_ns / ok_ns / ok_ramp_ns | 87.1 / 131.4 / 937 | 97.5 / 135.5 / 894 |
| bias: ok before start or while en is low (mV) | 21 | 67 |
| bias: ib_cp (uA) / power_uw / off_na | 6.26 / 71.5 / 1.7 | 16.43 / 188.0 / 129.5 |
| pfd: reset_min_ps / reset_max_ps (150 to 300) | 266.6 / 295.0 | 187.3 / 210.0 |
| pfd: dead_zone_ps / wide_errors | 0 / 0 | 0 / 0 |
| pfd: wide's threshold up-led / dn-led (ns) | 0.546 / 0.544 | 0.349 / 0.310 |
| pfd: stuck_ns / stuck_dn_ns | 3.57 / 3.53 | 2.78 / 2.75 |
| div_tran: first edge; three periods; div_delay_ps | 16; 16 16 16; 184.1 | 16; 16 16 16; 141.9 |
| div bench: ring_fastest_mhz / div_clk_mhz / count_errors | 791.6 / 1029.1 / 0 | 1232.2 / 1601.9 / 0 |
| qbuf: power (mW) / duty | 13.01 / 0.451 | 11.69 / 0.495 |
| qbuf: edges at the loads, 10-90 % rise / fall (ps) | 140 / 108 | 95 / 105 |
| qbuf: ck90 / ck180 / ck270 after ck0 (deg) | 90.00 / 180.00 / 270.00 | 89.88 / 179.90 / 269.89 |
| bank: bit_weight_err_pct / band 0 / band 31 at vctl = 0 (MHz) | 6.48 / 136.3 / 686.2 | 4.11 / 310.6 / 1117.3 |

Every row of these blocks holds at both. The reset pulse's longest, 295 ps
at ss_cold_highrc, is the closest any run came to its 300 ps, and the
edges at the loads there (140 ps rising) are the slowest of all the runs.

## Not run

The pump and the filter are not in this page. The quad, jitter, model and
loop benches were not run at the crossings; the model's bandwidth at
ss_lowrc, where Kvco/f sits near 0.7 of nominal, is the next figure to
read. No crossing was run with the kit's mismatch models.
