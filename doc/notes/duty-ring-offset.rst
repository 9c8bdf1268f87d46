Ring duty offset from the injection mux
=======================================

The ring's own share of the duty budget at 4.8 GHz is +-3 %, and FB already sits below 50 %
without mismatch: 47.76 % at tt, 46.62 % at ss and 48.46 % at ff (duty bench, nominal point,
schematic). At ss that is 0.4 % outside the ring's share before any seed is drawn.

For a ring of five inverting stages, FB's high time is the sum of the mux's falling edge, the
second stage's rising edge and so on around the loop, and its low time is the sum of the other
five edges. Each stage's difference between its rising and falling delay therefore adds
(fall - rise) / (2 T) to the duty, with alternating sign. The delays at the nominal 4.8 GHz point
(a development run of the duty bench's nominal deck with every ring node saved, schematic):

==========  ===================  ===================  ===================  ===================
stage       rise at tt (ps)      fall at tt (ps)      rise at ss (ps)      fall at ss (ps)
==========  ===================  ===================  ===================  ===================
mux, N1     36.15                26.61                42.47                28.92
N2          21.20                20.74                20.53                21.75
N3          19.08                18.32                17.06                17.25
N4          19.29                18.44                17.04                17.23
FB          14.81                14.42                13.12                13.77
==========  ===================  ===================  ===================  ===================

The mux's output rises 9.5 ps (tt) and 13.6 ps (ss) slower than it falls, which alone gives
-2.3 % and -3.2 % of FB duty. The four csinv stages nearly cancel one another. The mux's pull-up
runs through the 16-fin select pfet in series with the 120-fin data pfet, where a csinv stage
has its data pfet alone.

The cells of the ring are not changed here. Over the seeds that the duty bench placed at
4.8 GHz, FB duty spans 47.13 to 48.19 % at tt, 46.04 to 47.01 % at ss and 47.85 to 49.01 % at ff.
At ss the lowest CLKOUT duty is 45.67 % (seed 29), 0.67 % above the limit, and most of its
distance from 50 % is this offset.

The injection mux of the spur repair (select devices next to OUT, commit 764b782) moves FB's
nominal duty at 4.8 GHz to 48.80 % at tt, 48.06 % at ss and 49.07 % at ff. Over the 30 seeds,
all placed with the rebuilt band DAC, FB duty spans 48.23 to 49.42 % at tt, 47.48 to 48.55 % at
ss and 48.46 to 49.83 % at ff, inside the ring's +-3 %. The lowest CLKOUT duty is 47.07 % (ss,
seed 29), 2.07 % above the limit (duty bench, ``build/signoff/bias-duty-CORNER``, schematic).
