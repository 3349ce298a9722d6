# hipq_qbuf: quadrature buffers

Ports, in order: `vddd vss ip in qp qn ck0 ck90 ck180 ck270 cdiv`.

Four identical tapered CMOS inverter chains, one a phase, each driving its
lane load: 20 fF of wire (inside the cell, on the port) and 4 lanes x 200 fF.
Four inversions, so ck0 follows ip, ck90 qp, ck180 in and ck270 qn, rising
edge from rising edge.

| stage | nfet W/L (um) | pfet W/L (um) | fingers | load it drives | why |
|---|---|---|---|---|---|
| 1 | 1.5/0.15 | 3.5/0.15 | 1 | stage 2 + 3 fF | input about 6 fF, under the 10 fF the ring's first buffer may see; wide enough that its threshold mismatch costs under 1 ps |
| 2 | 4/0.15 | 10/0.15 | 2 | stage 3, the tap, 3 fF | taper x2.8 |
| 3 | 13/0.15 | 36/0.15 | 4 | stage 4 + 3 fF | taper x3.2 |
| 4 | 40/0.15 | 120/0.15 | 8 | 840 fF | fanout 4.3 for 100 ps edges; P/N = 3 for equal rise and fall |
| tap | 1/0.15 | 2.5/0.15 | 1 | driver or dummy + 3 fF | on every phase's stage-2 output |
| cdiv driver / dummy | 3/0.15 | 7.5/0.15 | 2 | divider clock (32 um of gate) + 20 fF | phase 0's tap drives cdiv; the other taps drive identical dummies |

Every phase carries the same tap and the same driver-sized load behind it, so
the four phases load alike and the cdiv branch costs no quadrature. cdiv is
in phase with ck0 (two inversions from stage 2's output) and lags it by about
10 ps at tt with the divider's clock input on it. 48 devices.

Input capacitance of each phase: about 6 fF (stage 1's gates).

The final fanout is 4.3 rather than 6 (failure note "qbuf: a fanout of 6 gave slow edges"): at fanout 6 (32/80 um) the edges at the
loads were 136 ps rising and 108 ps falling (10-90 %) at tt; the larger final
stage buys 100 ps edges for 0.4 mW more, inside the 14 mW budget.

## Design-deck results (schematic, with wire estimates)

The decks run by `signoff sim signoff/hipq.toml BENCH --corner C` (signoff supplies the models, the corner's supply and temperature, and
the cells), runs of this revision.

`benches/blocks/qbuf_tran.sp`: four phases at 800 MHz, each from a 100 ps
pulse through two kit inverters and a 1/2 um inverter with 20 fF of wire, the
same as the ring's first buffer; on each output four lanes of 200 fF kit MIM,
four instances (a subcircuit `lanes`); cdiv drives hipq_div itself, running
at N = 16 on its own supply.

| corner | qbuf power, 800 MHz, all loads | delay ip -> ck0 | edges at the loads, 10-90 % rise / fall | 20-80 % rise / fall | cdiv edges, 10-90 % |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 13.5 mW | 273 ps | 103 / 94 ps | 67 / 64 ps | 110 / 88 ps |
| ss_hot, 1.71 V, 125 C, high R and C | 13.4 mW | 349 ps | 133 / 133 ps | 86 / 91 ps | 132 / 120 ps |
| ff_cold, 1.89 V, -40 C, low R and C | 13.6 mW | 215 ps | 79 / 64 ps | 51 / 45 ps | 95 / 69 ps |

These decks always placed four MIM instances on each phase, so no figure
here came from a short lane load (the ring's decks had, see
doc/failures/ring-lane-load-mult.md). The earlier table ran the slow and
fast processes with nominal capacitors (12.4 and 14.8 mW); the corners
above carry the MIM's own corner (2.23 and 1.78 fF/um2 against 2.0, with
its edge term), which makes each 200 fF lane 227 fF at ss_hot and 175 fF at
ff_cold.

The loads' CV^2f alone is 8.5 mW at tt; the chains' own capacitance and
crowbar current make up the rest. Systematic quadrature error at the loads,
tt: under 0.1 degree (89.95, 179.92 and 269.92 degrees after ck0).

The ring driving qbuf (`benches/blocks/ring_power.sp`, tt, band 21,
vctl = +0.35 V, 800.5 MHz): qbuf with the lane loads 13.65 mW from its
own supply, the ring 1.27 mW (doc/ring.md has the other corners).

`benches/blocks/qbuf_mm.sp`: one mismatch sample a run; `signoff sim
benches/blocks/qbuf_mm.toml qbuf_mm --corner tt --samples 20` draws 20
samples with signoff's fixed seeds. Per sample, the largest of the four
spacing errors that qbuf adds (each phase's delay taken from its own input
crossing, so the sources' mismatch drops out): 0.33 to 2.46 degrees, sigma
0.52, mean + 3 sigma 2.81 degrees, inside the 3.5 degree share of the
quadrature budget (HIPQ architecture, budgets of the binding rows). The
earlier run of the same circuit with ngspice's own seeds 0 to 19 gave mean
1.17, sigma 0.46, mean + 3 sigma 2.5 degrees. The row itself is measured by
the quad bench on the ring and buffers together.

In the divider bench (benches/div.py) the ring at band 31 with the control at
its top drives qbuf at 1.56 GHz (tt), 1.16 GHz (ss_hot) and 2.07 GHz
(ff_cold), and ck0 is measured there.
