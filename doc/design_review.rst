Second review of the plan: cases that held
==========================================

Cases found by a second reading of the plan and the specification, each
checked here by the shortest simulation that shows it where its part is
built. Only the cases that held are entered. The first review's findings and
their tests are in the project's review table (doc/review.md).

1. A held band cannot follow the supply and temperature swing
-------------------------------------------------------------

*Held.* The ring runs straight from its supply, and calibration keeps the
band whose frequency at vctl = 0 lies just under the target. On the tt
process (``benches/blocks/ring_drift.sp``, schematic), the search at 1.89 V,
-40 C keeps band 19 for 800 MHz; held at 1.71 V, 125 C that band reaches only
684.5 MHz at vctl = +0.8 V, 14.5 % short. The reverse (search at 1.71 V,
125 C, band 23, held at 1.89 V, -40 C) gives 880.7 MHz at vctl = -0.8 V, 10 %
over. The ring moves about 14 % at a fixed band and control across the swing,
while a band's reach is 13 to 16 % in all. Every row calibrates and runs at
one fixed corner, so none of them sees it.

*Status: still open, listed in signoff/pending (held_band_drift).* The fix
needs a supply- and temperature-compensated ring (a regulated ring supply, or
control devices biased against the drift) or a reach several times wider with
the pump rescaled, and a bench that calibrates at one extreme and holds lock
to the other.

2. The two-stage ring can latch in a common-mode state
------------------------------------------------------

*Held.* Two inverting cells make an even number of inversions for a
common-mode signal: cell 1 high on both sides with cell 2 low on both holds
itself. The first complete band bank held that state at band 31 on tt
(doc/failures/ring-cm-start.md).

*Status: fixed.* Each ring node carries a start stack (two series nfets gated
by the node and its partner) that conducts only while both nodes of a cell
are high, pulling the cell into the latch's high-gain region. The ring bench
starts every band at every corner from that state, and six bands from a 1 us
supply ramp, and prints the bands that fail to oscillate (start_fails, the
project's row ring_start, at most 0).

3. The reference watch aliases at half rate
-------------------------------------------

*Held, by analysis of the plan.* A ref-clocked toggle flips every 20 ns, a
25 MHz square wave; an fb clock near 25 MHz (a slow ring at N = 16 early in
the search) samples it at nearly the same phase for many cycles, the 8-cycle
watch flags loss with a good reference, and FREEZE sends SEARCH back to the
same code for ever.

*Status: not built yet.* The rule is in the project's description of the
logic (doc/integration.md, "Logic, when it is built"): the toggle flips
every second ref edge, the 8-cycle limit stays, and the logic bench drives the
watch with a healthy reference and fb swept from 20 to 170 MHz. The case
stands in signoff/pending (review2_watch_alias) until the logic exists.
