* Test circuit for the ring_drift deck's control section (not a bench: a
* behavioural oscillator stands in for the ring, so that the deck's search
* and drift arithmetic meet a known answer). The deck's own sources by name
* (vsup, vvcp, vvcn, vband0..4); ck0 a sine between 0 and vdda at
*   f = F0 * STEP^code * (1 + KV (vdda - 1.8)) * (1 + KT (temp - 25))
* with code read from the band pins, and no oscillation at code DEAD (-1:
* none). F0, STEP, KV, KT and DEAD are filled in by the test.
vsup vdda 0 1.8
vvcp vcp 0 0.9
vvcn vcn 0 0.9
vband0 b0 0 0
vband1 b1 0 0
vband2 b2 0 0
vband3 b3 0 0
vband4 b4 0 0
rl0 b0 0 1k
rl1 b1 0 1k
rl2 b2 0 1k
rl3 b3 0 1k
rl4 b4 0 1k
rlc vcp vcn 1k
bck ck0 0 v = 0.5*v(vdda)*(1 + sin(2*3.14159265*{F0}*pwr({STEP}, (v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4))/v(vdda)) * (1 + {KV}*(v(vdda)-1.8)) * (1 + {KT}*(temper-25)) * (abs((v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4))/v(vdda) - {DEAD}) > 0.5 ? 1 : 0) * time))
rck ck0 0 1k
