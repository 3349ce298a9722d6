# HIPQ review table

Each finding of the design review of the plan (HIPQ design review, the table
of findings R1 to R10), the test or run of this project that covers it, and
its result now. A finding whose part is not built yet names the part it comes
with; that part is on signoff/pending.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | the band check rejected good bands | logic bench cases with the target between bands, at band 0 and band 31, at every corner's fit; cold_start row | comes with the logic and the model (pending: cell_hipq_ctrl, bench_model) |
| R2 | the loss-of-reference watch was blind in lock and lost its clock | logic bench: 100 us locked with no false loss, reference loss in every state at 16 return phases; relock row | comes with the logic (pending: cell_hipq_ctrl) |
| R3 | restart and pump enable a cycle apart mis-paired the PFD's first edges | the loop bench closes the loop with en and the divider's release on one reference edge (the divider 2 ns later, the bench's phase error); the model's relock run asserts the first pump pulse after a restart is shorter than two ring periods | loop bench: the first pair of edges at the PFD belongs together at every corner, the loop locks (README results); the model's assertion comes with the model (pending: bench_model) |
| R4 | writing N or the band override while locked hung the loop | logic bench cases: N 10 -> 16, 16 -> 10, 15 -> 16 while locked, override on and off, N = 17 refused | comes with the logic (pending: cell_hipq_ctrl) |
| R5 | LOCKING had no exit; the ring was checked only inside the window | ring bench row rail_stalls (every band out to both rails, at most 0), every corner; logic bench case with a ring that stalls in the model | ring bench: 0 stalls at tt, ss_hot and ff_cold (schematic, README results); logic case pending (cell_hipq_ctrl) |
| R6 | the loop gain spread too far for bandwidth and peaking | pump design deck: I x R over corners (benches/blocks); model rows bandwidth_min, bandwidth_max, peaking at every corner and band | pump deck (benches/blocks/cp_current.sp, schematic): I x R 0.850 V at tt, -4.9 % at ss_hot, +5.3 % at ff_cold, inside the 7 % budget; model rows pending (bench_model) |
| R7 | the band span was too narrow for the kit's corners and for layout | ring bench rows range_low, range_high, band_overlap at every corner on the schematic; the extracted ring later | schematic: 285.5 to 1413.9 MHz at tt, 185.6 to 1063.6 at ss_hot, 442.3 to 1868.6 at ff_cold, least overlap 6.14 % (README results); extracted ring pending (cell_hipq_ring_layout) |
| R8 | the divider and the fb clock had to follow the wider span | divider bench row divider_top: right counts at N = 10 and 16 at 1.3 x the ring's fastest frequency, every corner; flow slack rows with fb at 200 MHz | divider bench: 0 wrong counts at 1919, 1443 and 2527 MHz (tt, ss_hot, ff_cold; README results); flow rows pending (flow_hipq_ctrl) |
| R9 | the quadrature buffers were under-budgeted | power row at tt from the loop bench, with each block's power in its log | see README results |
| R10 | CI could not meet 30 minutes | one transistor run a corner (the loop bench), bands batched in one ngspice process a corner, minutes budgets, faults aimed at the ring bench; .ci/run prints each configuration's time | missed: CI's clean-clone run took 3299 s (spec 2434 s, dominated by the loop bench at about 40 minutes a corner; the fault 856 s); the split run that the specification allows is the next step if it must come under 30 minutes |
