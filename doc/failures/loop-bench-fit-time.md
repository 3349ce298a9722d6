# Loop bench: its block fit took up to 13 minutes before the loop started

**Seen.** The loop bench's first whole runs (`signoff sim signoff/hipq.toml
loop`, tt, ss_hot, ff_cold, schematic, 2026-12-21) spent 500 to 810 s on
their block fits before the transistor loop began: 35 ring points at
ff_cold in 765 s, about 22 s a point, against about 1 s a point in the ring
bench.

**Cause.** Every ring point of the loop bench, the search's path and the
check's ties included, ran 40 settling cycles with the whole divider running
on cdiv, the settings that only the chosen band's points need (the fit must
hold the transistor loop's frequency within 0.1 %, and the ring still speeds
up by about 0.1 % between 3 and 40 cycles).

**Fix.** benches/pll.py finds calibration's choice from short runs (3
settling cycles, the divider's clock input as load, as the model bench
does), then runs only the chosen band's five window points again for 40
cycles with the divider running, and logs how far each moved (+0.08 to
+0.12 % at tt). The fit now takes 120 to 170 s (CI's clean-clone run of
2026-12-21).
