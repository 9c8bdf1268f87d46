Lock from a window that opens just after REF falls
==================================================

When a select window opens while REF is low, the mux holds the ring until REF rises, so WIN, SEL
and the retime clock stay frozen for up to 2 ns. We placed the reference so that this happens in
the very first window of a closed-loop run and followed the whole transistor top until it had
settled. In both runs the ring halted for about 1.94 ns, the detector gave one bounded DN pulse
and no UP, and the loop settled and held lock.

Runs
----

The development script ``benches/dev/lock_late_start.py`` uses the lock bench's deck, tuning and
measures, and adds UP, DN and the bound's output (BOUNDB) to the saved nodes. A short probe run
with a single reference pulse gives the first window's opening after injection is enabled and
the reference buffer's delays (68.7 ps to REF's rise and 69.9 ps to its fall). The reference is
then placed so that REF falls 20 ps before that opening, and the loop runs for 64 reference
cycles. The settling rule, the hold of 32 cycles and the figures are the lock bench's own.

The runs are schematic, tt, 4.0 GHz, with a 1.5 ps step and the environment that signoff gives
the lock bench (set by hand from its netlist and header, run folder ``build/late/tt-1``). The
lock bench's tuning gave band 4, VCTRL 0.3693 V and a Kvco of 2.693 GHz/V. One run starts at the
tuned VCTRL (``late_+000``) and one with the ring slow, 15 mV below it (``late_-050``). The
second case was included because the first window's DN then pulls the wrong way for the ring's
frequency. The budget was 64 cycles at 15 to 18 s, 16 to 19 minutes a run. Both ran in parallel
and took 18.8 and 18.4 minutes (17.4 and 17.0 s a cycle).

The first window
----------------

==========================================  ==============  ==============
figure                                      tuned VCTRL     15 mV low
==========================================  ==============  ==============
REF's fall to the window's opening (ps)     20.6            20.6
window's opening to FB's edge (ps)          34.3            43.3
window's opening to REF's rise (ps)         1981            1982
SEL high (ps)                               2068            2068
ring halted (ps)                            1944            1938
DN high (ps)                                55.5            55.5
UP high (ps)                                0               0
FB's edge to the bound (BOUNDB falls, ps)   65.1            65.2
DN's end to REF's rise (ps)                 1852            1843
VCTRL step (mV)                             -2.04           -2.03
ERR sampled at the next REF fall            1               1
==========================================  ==============  ==============

The halt is the longest gap between FB rises across the window less the median period (250.1
and 250.2 ps). DN started at FB's edge and was cut by the bound 55.5 ps later, near the 52.5 ps
that the selpd deck gives with REF 1 ns late, and 1.85 ns before REF rose. UP never started,
because the bound had passed when REF rose. The window therefore cost VCTRL one bounded DN of
2.0 mV, which is the 1.21 fC that the selpd deck gives beyond the bound, on the 0.6 pF of C1.

Settling
--------

============================================  ==============  ==============
figure                                        tuned VCTRL     15 mV low
============================================  ==============  ==============
error of the second window (ps)               -15.8           +25.3
error of the third window (ps)                +8.7            +39.8
lowest VCTRL (V)                              0.3668          0.3523
VCTRL at the end (V)                          0.3709          0.3709
settle to 3 ps (ns)                           44              108
residual over the last 32 cycles (ps)         1.15            1.27
mean error over the last 32 cycles (ps)       -1.04           -0.44
integral_gain                                 0.108           0.109
spur (dBc)                                    -42.4           -46.0
power (mW)                                    0.705           0.705
windows with ERR = 1                          first only      first ten
LOCK (32 windows with ERR = 0), window        32 (128 ns)     41 (164 ns)
ERR = 1 after LOCK                            none            none
============================================  ==============  ==============

Settling is timed from the first window's REF rise. Positive errors are a late FB. From the
third window on VCTRL rose steadily in both runs, with the error falling by 8 to 12 % a window,
and VCTRL ended 1.6 mV above the tuned value, at the same 0.3709 V as the lock bench's run from
its late side. The slow start took 108 ns, as long as that run, which starts 15 mV high. The
settling fit ``loop_gain`` read 0.57 at the tuned start because it spans the jump from -15.8 to
+8.7 ps, so it is not given here. The per-window errors, VCTRL and ERR are in
``build/late/tt-1/late_*_windows.csv``.

In the slow run ERR was 1 in the first ten windows. The tenth had an error of +20.5 ps and the
eleventh +18.9 ps, in line with the 19 to 20 ps window for an early REF at tt. The logic does not
judge ERR during acquisition, and after LOCK no window had ERR = 1, so LOL was never near its 4
of 16 cycles.

The ring runs fast after the halt
---------------------------------

The second window's error is 22 ps (tuned start) and 21 ps (slow start) earlier than VCTRL and
Kvco predict, while the third window's lies within 3 ps of its prediction. The periods
after the halt start at 246.8 ps and return to 250 ps over about ten periods (2.5 ns) in both
runs, much as they do after the forced start. A 12 ns repeat of the tuned run with VBP and VBN
saved (``build/late/vbp``) gave the same periods. Against their values while the ring runs (371.2
and 306.5 mV), VBP rose to 372.3 mV during the halt, fell to 370.4 mV in the first 0.75 ns after
the restart, and came back within 4 ns. VBN was 307.1 mV over those first 0.75 ns. Both moves
speed the ring up. We have not isolated how much of the fast start each bias line causes. The
result is one extra DN of about 0.5 mV at the tuned start, and both runs then settled as
described above.
