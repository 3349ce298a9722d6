# hipq_ring (drawn): Kvco/f with the passives crossed against the transistors

**Seen.** The ring bench on the extracted ring (runs of 2026-12-21) read
Kvco/f low in every band at ss_lowrc (ss, 1.71 V, 125 C, low R and C) and
high in every band at ff_highrc (ff, 1.89 V, -40 C, high R and C):

| crossing | Kvco/f at vctl = 0 | local Kvco/f over the window | range (MHz) | overdrive |
|---|---|---|---|---|
| ss_lowrc (16:54) | 0.0692 to 0.0807 | 0.0604 to 0.0816 | 224.5 to 880.8 | 0.206 V |
| ff_highrc (18:30) | 0.1184 to 0.1353 | 0.1013 to 0.1354 | 227.0 to 1328.8 | 0.184 V |

Rows kvco_low and kvco_slope_low miss at ss_lowrc, kvco_high and
kvco_slope_high at ff_highrc. Range, overlap, stalls, starts and the
control devices' overdrive hold at both.

**Cause.** The legs' reference current is a fixed part (the V-to-I's
standing current, half from the nfet MNS and half from the poly resistors
RS1 to RS3, and the poly RB from vdda to sp) and a part that the control
moves (the control pfets MCA and MCB). Kvco/f is the moving part's share.
The corners put slow transistors with high R and fast ones with low R, so
the poly half moves with the MOS half and the share holds
(ring-standing-current-corners.md). Crossed, they move apart: at ss_lowrc
the poly half and RB carry more current while the control pfets' gain
falls, and at ff_highrc the reverse. Band 0, where RB's share is largest,
moves most (237.0 MHz at vctl = 0 at ss_lowrc against 169.1 at ss_hot).
In loop gain, ss_lowrc's least local slope is 0.60 of the nominal 0.10 per
V, under the 0.66 that the loop's filter was designed to take (HIPQ
architecture, Loop); ff_highrc's greatest, 1.35, is inside the 1.58.

**Fix.** Not made here. A standing current that follows the control pfets'
gain alone, with no poly in it, would hold the share at the crossings, but
the poly half was put there to narrow the band centres' spread over the
corners; the ring's redesign has to hold both. Until then the Kvco rows
are missed at ss_lowrc and ff_highrc.
