# The band-bank fault no longer applied to the redesigned ring

**Seen.** `patch --dry-run` of tests/faults/band_bank_bit3_caps_on_bit4.patch
failed all four hunks on the redesigned cells/hipq_ring.sch (found during
the quadrature resizing runs, 2026-12-21). In signoff's fault phase a patch
that does not apply is a crash, which is no catch.

**Cause.** The patch carried the first cut's lines (switches of mult = 8
with their own coordinates); the redesign redrew the bank with one switch
and one plate tie a node a bit.

**Fix.** The patch rewritten for the new bank: bit 3's four plate switches
on bn4 and its four plate ties on band[4] (both bit 3 lines slipped to bit
4's, as one column of the bank copied from the next). Applied to a copy and
run: bank bench at tt 54.27 % against the row's 30 (healthy bank 11.73 %).
Every fault patch is to be dry-run after a change to the cell it touches.
