Supply ripple
=============

Failure
-------

The ripple bench at tt gave 108 %/V against the 30 %/V limit, with a peak
near 2 kHz. At that frequency vq carried 14 % of the ripple, vy and vw about
9 %, and vx 31 mV per volt (ripple bench with the inner nodes saved,
schematic).

Cause
-----

vq had 200 fF of decoupling against a node impedance of hundreds of MOhm,
so the follower's and the leakers' capacitances carried the ripple into vq
and from there into vy and vw. The mirror gate vp also lagged vdd by about
1 % at high frequency.

Fix
---

vq gets 2.9 pF of MIM to vss, and vp gets 2 pF of MIM to vdd. The bench then
gave 23.9 %/V at tt. Runs of the same deck with ideal capacitors showed that
a 5 nA sink on vq does not help, and that more MIM on vq gains little past
3 pF.
