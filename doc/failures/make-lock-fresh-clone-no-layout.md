# make lock: a fresh clone had no layout of the ring

**Seen.** In a fresh clone with an empty HOME, `make lock` stopped after
about 6 s with "there is no file build/layout/hipq_ring.gds" on every row
of the loop bench (HIPQ design review, U5).

**Cause.** The target built the cells and then ran `signoff sim
signoff/hipq.toml loop --corner tt`, but signoff/hipq.toml gives hipq_ring
its layout, so every bench of that configuration needs
build/layout/hipq_ring.gds. Only `make test` (through `make signoff`) and
`make loop-full` built it, and a tree that had run either before hid the
gap.

**Fix.** `make lock` depends on `layout` as well as `cells`, and README's
commands open with it. tests/test_makefile.py dry-runs `make lock` in a tree
with no build/ and expects the magic command of layout/hipq_ring.tcl before
the loop bench; the old target fails that test. A fresh clone of a51a6a8
with an empty HOME then ran `make lock` to the end on 2026-12-22 (started
06:55 UTC, 256 s wall on 8 cores with two to four other simulations running, exit 0): lock_err_ps
2.283, agree_err_pct 6.80, ref_spur_dbc -49.44, power_mw 16.501,
count_errors 0, sign_errors 0, fit_ferr_pct 0.0290, every row of the bench
met (schematic blocks around the extracted ring).
