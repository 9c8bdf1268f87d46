Period jitter from supply ripple
================================

The ripple bench starts the transistor loop in lock at 4.0 GHz, then puts a 10 MHz sine of 20 mV
amplitude on the supply source, which reaches the top through 1 ohm and 1 nH with 100 pF of
decoupling at VDD, and follows the ripple. The figure is the peak difference between the output
periods with the ripple and the loop's own period pattern without it. The figures below come from
the bench as it was then, which followed one ripple period and took the pattern from a second run
from the same start without the ripple. It now runs once (see the note on the ripple bench in
one transistor top run). The stretch row ripple_jitter (at most 5 ps) is missed at every corner
(schematic, development runs dev-ripple-tt, dev-ripple-ss and dev-ripple-ff):

======  ===============  ==================================  ===============
corner  peak difference  largest difference between          ripple at VDD
                         injections
======  ===============  ==================================  ===============
tt      99.0 ps          7.05 ps                              40.2 mV pp
ss      66.2 ps          4.59 ps                              40.2 mV pp
ff      115.0 ps         8.39 ps                              40.3 mV pp
======  ===============  ==================================  ===============

The peak always falls on the period that ends at the injected edge, once every 16 periods. A
starved stage's delay is its load times the swing over its current, and the swing is VDD while
the current is set from VCTRL, so the ring's period moves almost in proportion to VDD: at the
ripple's crest each period is about 6.7 ps longer (2.7 % for 2.9 % of VDD at tt). Within a
reference cycle the ripple hardly changes, and the loop's integral bandwidth (3 to 10 MHz) cannot
follow it, so the error of 16 periods builds up and the injected edge takes it back in one period.
Injection keeps the accumulated phase error to one reference cycle, which is why the peak stays
near 16 times the single-period shift and does not grow.

Not mended. Meeting 5 ps needs the ring's period to move by about 0.3 ps for 20 mV, some 20 times
less: a supply for the ring and its bias from a regulator, or a bias current that rises with VDD
so that swing over current stays constant. Both are new blocks with their own power and area, and
neither has been designed, so the row stands on the pending list with its best figures. If the
specification's 20 mV is meant peak to peak, the figures would be about half, still over the
limit by 13 times or more.


A lost output edge with the merged circuits
-------------------------------------------

The ripple bench at tt on the merged circuits gave no figure (development run main-ripple-tt and
the CI run of commit 424f109, schematic). In its rippled run, CLKOUT gave 15 edges in the windows
opening at 40.12 and 48.14 ns, where FB gave 16. The pairing then found rippled edge 80
194.5 ps from its still partner, which is one period less 55 ps, and refused the runs. In those
windows REF came 61 and 75 ps before FB's edge. That is more than the window's lead of about
35 ps, so REF was already high when the window opened. As in the lock bench's early start
(``doc/notes/counter-slip-early-reference.rst``), the mux then passes REF's level at SEL's rise,
and FB's next phase comes out short. The output buffer, driving 100 fF, swallowed it. The counter
counted 16 FB edges in every window, so it did not slip.

The bench is right to refuse the pair: a forwarded clock that drops an edge fails the link, and
no ripple figure stands for it. The cause is the ring's period moving with VDD, as above. That
error builds up over a reference cycle past the window's lead. The cure is the same regulated or
VDD-tracking ring supply, which is not designed. The ripple bench was not changed.


The cycle before the ripple as the still run
--------------------------------------------

The bench also prints what the rippled run alone would give, with the CLKOUT edges of the cycle
before the ripple repeated every reference cycle in place of the still run. At ss on the merged
circuits (development run base-ripple-ss, schematic) the two runs gave 91.08 ps, and the
rippled run alone 96.05 ps. Its repeated periods were up to 5.64 ps off the still run's, because
after three lead-in cycles the loop is still pulling in and the period that ends at the injected
edge changed by 1.42 ps from one cycle to the next. The bench therefore kept its still run then
(see the note on one transistor top run for the compare and ripple benches). It now gives the
loop ten lead-in cycles, takes the still periods from the last of them, and bounds what the
remaining pull-in can move (see the note on the ripple bench in one transistor top run).
