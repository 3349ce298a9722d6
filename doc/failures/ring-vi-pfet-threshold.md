# Ring V-to-I: plain pfet_01v8 is unusable as a mirror at long length

**Seen.** The first V-to-I candidate's output diode (pfet_01v8, W 12, L 1)
sat at Vsg 1.09 V for 10 uA, and its strength leg's overdrive read 0.05 V at
tt: the legs could not carry their current with any headroom.

**Cause.** In this kit pfet_01v8's threshold rises with length: |Vt| 0.69 V
at L 0.15, 0.80 to 0.92 V at L 0.25, 0.88 to 1.04 V at L 0.5 to 1 (W 0.42
to 8 um, tt, single-device op sweeps in /tmp during this work).
pfet_01v8_lvt stays at 0.44 to 0.47 V for L 1 to 4.

**Fix.** The V-to-I's diodes and mirrors and every strength leg are
pfet_01v8_lvt (L 1 or 2); plain pfet_01v8 only as a minimum-length switch.
