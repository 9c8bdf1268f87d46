Lock window W leaves its range with the passives against the transistors
=========================================================================

The detector's lock window W is made by a 56 kOhm resistor (times rspread) into a 4-fin gate
load, less a matched path that has a pass gate in place of the resistor. At the three corners W
lies within its 12 to 25 ps. The corners pair slow transistors with high resistors and fast
transistors with low ones, though, and at the crossings where the passives go against the
transistors W leaves the range on both sides. With ss transistors and rspread = cspread = 0.8 it
is 10 to 11 ps for an early REF and 7 to 8 ps for a late one. With ff transistors and
rspread = cspread = 1.2 it is 28 to 29 ps and 25 to 26 ps.

Cause
-----

W is the RC delay less the pass gate's delay. The RC part moves with rspread, and the wire part of
its load with cspread. The pass gate's part moves with the process, and a slow pass gate takes
more away from W. At the corners the two effects partly cancel, because ss comes with
rspread = 1.2 and ff with 0.8. At the crossings they add. From the table below, W moves by about
13 ps between rspread 0.8 and 1.2 at the same process, and by about 5 ps between ss and ff at the
same rspread. So the window spans 10.5 to 28.5 ps (early REF) over the crossings, against the
13 ps that the range allows. The resistor value cannot fix this: ss with 0.8 needs a larger
resistor and ff with 1.2 a smaller one.

The temperature and supply crossings stay inside the range, but ss at -40 C reaches 24 to 25 ps
for an early REF and ff at 125 C and 0.665 V 12 to 13 ps for a late one, each within 1 ps of an
end.

What it breaks
--------------

With ss and rspread 0.8, ERR is 1 at e = +10 ps, where the detector's own test expects 0. W is
then below the static offset plus five times the detector's random jitter (about 12 ps at
2.3 ps rms), so a locked loop can raise ERR from jitter alone and the lock detector can report a
false loss of lock. With ff and rspread 1.2, LOCK can be declared with an error near 28 ps. The
rest of the detector holds at every crossing: the DN bound clears the reset width by 13 to 19 ps,
and the static offset stays within the 1.3 ps of the spur budget's detector and pump shares.

Proposed fix
------------

Retuning the resistor cannot help, so the window must lose most of its dependence on rspread.
One way is a delay stage starved by VBN and VBP, like the reference buffer's replicas. At lock
the ring's stage delay is a tenth of the output period (25 ps at 4.0 GHz) whatever the corner
and the passives, so a window made as a fixed share of that delay keeps its width over them. It
then scales with the output frequency instead, by 0.83 at 4.8 GHz and 1.25 at 3.2 GHz. With that
scaling a 12 to 25 ps window has room for at most 4.7 ps of process spread, and none to spare
(about 20 ps at 4.0 GHz less a process part of 0 to 4.7 ps). The present matched path spreads by
about 5 ps between ss and ff, so it would have to come closer as well. The detector also needs
VBN and VBP as ports. None of this has been simulated.

Results
-------

Schematic, the development deck ``benches/dev/selpd_sweep.sp`` driven as in the note "A leaner
detector from levels" (selpd into cpump at trim code 1, VCTRL held at 0.35 V, the ring's bias
from biasgen at band 7 for ss and band 4 for ff with the tuning input at 0.32 V, SEL from
62.5 ps before FB's edge, held until 30 ps after REF when REF is later). W was found in 1 ps
steps by bisection between 10 and 40 ps, and below 10 ps where ERR was already 1 there. The
offset is the error at which the net charge is zero, with the sign of that note. The runs at tt,
ss and ff reproduce its widths and charges to 0.1 ps and 0.001 fC. Run folders are
``build/cross/selpd-NAME``.

=======  =======  =======  =======  ========  ==========  ==========  =======  ========  =======
run      process  temp     supply   rspread,  W early     W late      reset    DN bound  offset
                  (C)      (V)      cspread   (ps)        (ps)        (ps)     (ps)      (ps)
=======  =======  =======  =======  ========  ==========  ==========  =======  ========  =======
tt       tt       25       0.70     1.0       19 to 20    16 to 17    37.5     52.5      -0.18
ss       ss       125      0.665    1.2       23 to 24    19 to 20    53.6     74.9      +0.40
ff       ff       -40      0.735    0.8       15 to 16    13 to 14    28.1     39.6      -0.21
ss_cold  ss       -40      0.665    1.2       24 to 25    20 to 21    44.0     61.5      -0.12
ff_hot   ff       125      0.665    0.8       15 to 16    12 to 13    37.0     52.0      +0.07
ss_rc08  ss       125      0.665    0.8       10 to 11    7 to 8      48.1     67.1      +0.53
ff_rc12  ff       -40      0.735    1.2       28 to 29    25 to 26    30.6     43.3      -0.36
=======  =======  =======  =======  ========  ==========  ==========  =======  ========  =======

Each W gives the last error with ERR = 0 and the first with ERR = 1. W fails at ss_rc08 and
ff_rc12. ERR is 0 at e = 0 and -10 ps in every run, and 1 at +-40 ps, +-80 ps and with REF 1 ns
late.

These runs take the pump's bias from the band DAC of commit 92c9199 at band 7 (ss) or band 4
(ff), which at the crossings is not the 4.0 GHz point. The window does not depend on that bias.
The crossings were run again at each one's 4.0 GHz point from its tuning run, with the band DAC
of commit c4a1b86 (run folders ``build/cross/selpd-lp-NAME``), and gave the same W at all four.
The offset moved by up to 0.51 ps there, to -0.63, -0.07, +0.06 and -0.70 ps at ss_cold, ff_hot,
ss_rc08 and ff_rc12. The remeasure in "A leaner detector from levels" with the rebuilt band DAC
also gives the same W at tt, ss and ff as before.
