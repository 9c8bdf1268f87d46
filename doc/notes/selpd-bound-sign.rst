DN bound with the wrong net sign
================================

The DN pulse is bounded so that a reference that arrives late (the mux holds the ring and SEL
stays high until REF rises, up to 2 ns) does not pump DN for the whole wait. The first bound
took QD through a delay chain (BOUND) and used BOUND to clear the DN arming latch and the DN
output stage. With REF 1 ns late this cleared QD before REF rose, so the reset (QU AND QD) never
fired and UP ran until SEL fell: 78 ps of UP against 56 ps of DN at tt, a net UP although FB
was early. A fast ring then pumps VCTRL to its top every cycle.

BOUND now leaves the flip-flops alone and gates both outputs instead. UP out is QU AND NOT BOUND
and DN out is QD AND NOT BOUND, each a NOR of the flip-flop's inverted output and BOUND, placed
ahead of the UP/UPB and DN/DNB splitters, so the complements stay aligned. BOUND is QD delayed by
four stacked inverter stages (a matching dummy stage loads QU). For REF late by e, UP lasts
bound minus e and DN lasts the bound, so the net DN is e up to e = bound, and beyond that DN
stays at the bound with no UP. In lock the reset clears QD before BOUND rises, and an output
needs QD or QU high, so BOUND's delayed copy of a short QD pulse cannot make a pulse of its own.
Every window of the sweeps below gave one DN pulse and at most one UP pulse.

An UP pulse shorter than about 15 to 20 ps does not get through the NOR and the splitter, so
near e = bound minus 20 ps the net DN steps from about e to the full bound (at tt between
e = 35 ps, net DN 42 ps, and e = 40 ps, net DN 55 ps). The step keeps the
sign, and it lies well outside the lock window.

Results
-------

Schematic, selpd driving cpump with VCTRL held at 0.35 V, REF, FB and SEL through 100 ohm and
two inverters, one 4 ns reference cycle per error (development sweep runs s2 and s3). Widths
are the time each output spends high. Positive e is a late REF.

=========  ==========  ==========  ==========
e (ps)     tt (ps)     ss (ps)     ff (ps)
=========  ==========  ==========  ==========
-80        +47.3       +47.2       +47.4
-40        +39.6       +39.5       +39.7
-20        +20.5       +21.1       +20.2
-10        +11.0       +11.1       +10.7
0          -0.1        -0.1        -0.1
+10        -11.2       -11.3       -10.9
+20        -20.7       -21.5       -20.6
+30        -30.9       -31.5       -41.3
+40        -55.3       -43.1       -41.2
+50        -55.8       -71.4       -42.1
+80        -57.4       -81.5       -42.1
+1000      -57.4       -83.8       -42.1
=========  ==========  ==========  ==========

The table gives UP minus DN. For an early REF, UP starts at SEL's rise, so the net UP saturates
near 47 ps at every corner. The DN bound is 56 ps at tt, 84 ps at ss (SEL's fall cuts it to
72 ps while the window is not held) and 42 ps at ff, against a reset pulse of 40, 55 and 30 ps,
so the bound clears the reset pulse by 16, 17 and 11 ps.

Skew (REF to UP minus FB to DN) at e = 0 is +0.04 ps at tt, +0.16 ps at ss and +0.02 ps at ff.

The ff decks do not find an operating point, so they start from zero with ``uic``, and the
first window of each ff deck carries the pump's settling in its charge but not in its widths.
