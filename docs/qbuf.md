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

`benches/blocks/qbuf_tran.sp`: four phases at 800 MHz, each from a 100 ps
pulse through two kit inverters and a 1/2 um inverter with 20 fF of wire, the
same as the ring's first buffer; 4 x 200 fF MIM on each output; cdiv drives
hipq_div itself, running at N = 16 on its own supply.

| corner | qbuf power, 800 MHz, all loads | delay ip -> ck0 | edges at the loads, 10-90 % rise / fall | 20-80 % rise / fall | cdiv edges, 10-90 % |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 13.5 mW | 271 ps | 103 / 95 ps | 68 / 64 ps | 108 / 88 ps |
| ss, 1.71 V, 125 C | 12.4 mW | 338 ps | 122 / 122 ps | 78 / 82 ps | 128 / 120 ps |
| ff, 1.89 V, -40 C | 14.8 mW | 213 ps | 86 / 68 ps | 56 / 47 ps | 92 / 70 ps |

The loads' CV^2f alone is 8.5 mW at tt; the chains' own capacitance and
crowbar current make up the rest. Systematic quadrature error at the loads,
tt: under 0.1 degree.

`benches/blocks/qbuf_mm.sp`: mismatch (tt_mm), 20 fixed seeds. Per sample, the
largest of the four spacing errors that qbuf adds (each phase's delay taken
from its own input crossing, so the sources' mismatch drops out): mean 1.17
degrees, sigma 0.46, mean + 3 sigma 2.5 degrees, inside the 3.5 degree share
of the quadrature budget (architecture, budgets of the binding rows). The
row itself is measured by the quad bench on the ring and buffers together.

In the divider bench (benches/div.py) the ring at band 31 with the control at
its top drives qbuf at 1.56 GHz (tt), 1.16 GHz (ss_hot) and 2.07 GHz
(ff_cold), and ck0 is measured there.
