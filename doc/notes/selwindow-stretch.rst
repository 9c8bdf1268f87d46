Period after injection over the range
=====================================

The select-window bench holds the transistor top in lock at 3.2, 4.0 and 4.8 GHz and measures
the four select-window margins and the period that follows each injected edge against the median
period. The margins are met everywhere, the least being 18.55 ps (SEL fall before FB's fall, ss,
4.8 GHz) against 15 ps. The period after injection misses the design review's 1 ps at every
corner (schematic, whole CI run of commit 008fad3):

======  ==========  ==========  ==========  ===========================
corner  3.2 GHz     4.0 GHz     4.8 GHz     from REF's edge (3.2/4.0/4.8)
======  ==========  ==========  ==========  ===========================
tt      1.357 ps    1.557 ps    0.753 ps    -0.66 / -0.84 / -0.90 ps
ss      0.306 ps    1.365 ps    0.375 ps    -1.08 / -1.61 / -1.82 ps
ff      1.562 ps    1.434 ps    0.775 ps    -0.29 / -0.35 / -0.30 ps
======  ==========  ==========  ==========  ===========================

The bench counts the period from FB's own edge, as the lock bench does, so the figure holds the
window's phase error as well as what the mux and SEL add. The last column counts it from REF's
edge and leaves the window error out. At ss the REF path alone shortens the period by 1.6 to
1.8 ps at 4.0 and 4.8 GHz: REF passes the mux faster than FB, the same skew that makes the first
period 2.75 ps short in the lock bench at ss and moves the offset bench's mean by -2.25 ps. At ff
the REF path adds only 0.3 ps, and the rest is the loop's window error, which is still settling
after six windows. A development run of ten windows at ff (dev-selwindow-ff-w10) gave 0.795 ps
while that error was crossing zero on its way to the ff static offset. The lock bench, which holds
32 settled cycles at 4.0 GHz, gives 1.197 ps at ff, -2.292 ps at tt and -4.151 ps at ss in the same
CI run, so the miss does not come from the short run.

Not mended. The fix lies in the mux, whose REF and FB paths must match within a fraction of a
picosecond over the corners, and in the detector's static offset. A change there moves every
transistor figure and the fitted model, and it was not tried yet.

Attempt with the always-driven mux
----------------------------------

The mux was rebuilt so that no floating node touches OUT (see the note on the injection mux's
idle branch), with REF's data devices 6 fins larger than FB's. The select-window bench was run
at tt and ss on it (schematic, runs mux-selwin-tt and mux-selwin-ss):

======  ==========  ==========  ==========  ===========================
corner  3.2 GHz     4.0 GHz     4.8 GHz     from REF's edge (3.2/4.0/4.8)
======  ==========  ==========  ==========  ===========================
tt      0.974 ps    0.642 ps    0.636 ps    +0.27 / +0.35 / +0.49 ps
ss      2.567 ps    0.550 ps    0.212 ps    +0.86 / +0.77 / +0.87 ps
======  ==========  ==========  ==========  ===========================

The row is met at tt (0.974 ps) and missed at ss (2.567 ps, at 3.2 GHz). The REF path no
longer shortens the period: counted from REF's edge the period is now 0.3 to 0.9 ps long
instead of 0.7 to 1.8 ps short. At ss and 3.2 GHz most of the figure is the window's phase
error, which was still 1.71 ps in the held windows after six windows, against 0.40 ps at
4.0 GHz. The select-window margins are met at both corners, the least being 20.52 ps (SEL
rise before the edge, ss). The ff corner was not run.

Measured in a settled lock, and the REF request trimmed
--------------------------------------------------------

Failing case. The bench started each point at the tuned control voltage and took the period
after injection over windows 3 to 6. The loop closes only about a tenth of its distance to the
detector's zero of net charge each window, so those windows still held most of the start error.
A run of 24 windows at ss and 3.2 GHz (run long-ss, old bench with SELWINDOW_WINDOWS=24,
detector as in commit 6cf38b3, schematic) shows the error still moving:

======  ==========  ===============  ==========================
window  error       VCTRL step       period after injection
======  ==========  ===============  ==========================
3       -0.93 ps    +15.5 uV         +1.905 ps
7       -0.97 ps    +15.8 uV         +1.952 ps
13      -1.21 ps    +9.6 uV          +2.210 ps
19      -1.37 ps    +5.7 uV          +2.372 ps
24      -1.44 ps    +4.0 uV          +2.456 ps
======  ==========  ===============  ==========================

The error is FB minus REF. A straight line through the step against the error over windows 3
to 23 puts the zero at -1.59 ps (25.1 uV/ps), so the settled period after injection at this
point is about 2.6 ps. At tt the held windows of run mux-selwin-tt still had VCTRL rising by 50
to 110 uV a window, and the same line puts the zero near -2.1, -2.2 and -1.6 ps at 3.2, 4.0 and
4.8 GHz. The 0.974 ps that met the row at tt was therefore read while the error was crossing
zero on its way to about -2 ps, and the settled figure there is near 2.5 ps.

Cause. The zero comes from the detector and the pump, not from the mux. In the offset bench's
detector deck at 4.0 GHz with nominal devices (development runs base-tt, base-ss and base-ff),
the zero lies at REF minus FB of +2.10, +0.64 and +1.99 ps at tt, ss and ff. At tt, with REF
0.32 ps ahead of FB, UP starts 0.61 ps before DN and lasts 0.97 ps longer, and the pump still
delivers +0.067 fC, about 2.6 ps of its current. So about 1.6 ps of the offset is the pump's net
UP charge with equal pulses, and about 1 ps is the detector's REF path being the faster one.

Bench fix. Each point now makes an approach run of four windows from the tuned control voltage.
A straight line through the VCTRL step against the error of each window gives the zero of net
charge, and the held run starts at the control voltage that puts the window error there, using
the tuned KVCO. The bench prints how far the held windows lie from the zero (mean step over the
line's slope) and makes another held run if that is above 0.25 ps, up to three. Every point of
the runs below settled within 0.14 ps, at ss in the first held run and at ff in the second. This
makes the figure larger, not smaller, at every point where the loop had not yet settled. The
bench took 13.5 CPU-minutes at ss (11.1 for the old bench in run mux-selwin-ss) and 28.8 at ff
in its two runs, where one point took 10.4 minutes alone, so with three points on a loaded
machine the ff run comes close to the bench's 20 minutes.

Circuit attempts. The trim moves the detector's REF request (node A) later than the FB request,
so the detector's zero moves by the same amount as the request's delay. The variants were first
compared in the offset bench's deck (development runs n7f2, ax4, n7axp3 and n7ax3 at each
corner, nominal devices, 4.0 GHz, shift of the zero in REF minus FB):

===============================  ==========  ==========  ==========
variant                          tt          ss          ff
===============================  ==========  ==========  ==========
N7 at 2 fins (was 3)             -1.56 ps    -2.55 ps    not run
AX at 4 + 4 fins (was 2 + 2)     -1.26 ps    not run     not run
N7 at 2 fins, AX PMOS at 3 fins  -2.00 ps    -3.16 ps    not run
N7 at 2 fins, AX at 3 + 3 fins   -2.40 ps    -3.71 ps    -2.56 ps
===============================  ==========  ==========  ==========

A delay trim moves the zero about 1.6 times as far at ss as at tt, while the correction needed
is about the same at tt and ss. N7 at 2 fins was taken, since it leaves tt at the edge of the
row and ss least over it. The select-window bench with the settled start gave (schematic, runs
trim-selwin-ss, trim-selwin-ff for 3.2 and 4.0 GHz and trim-selwin-ff-f4g8, trim-selwin-tt):

======  ================  ================  ================  ====================
corner  3.2 GHz           4.0 GHz           4.8 GHz           zero (3.2/4.0/4.8)
======  ================  ================  ================  ====================
ss      -0.282 ps         -0.884 ps         -1.205 ps         +1.13 / +1.45 / +1.99
ff      +1.113 ps         +1.271 ps         +1.379 ps         -0.61 / -0.85 / -0.81
tt      not run           not run           not run           not run
======  ================  ================  ================  ====================

The row is still missed, at 1.205 ps (ss, 4.8 GHz) and 1.271 ps (ff, 4.0 GHz), against about
2.6 ps before the trim. Counted from REF's edge the period is 0.41 to 0.85 ps long, so the mux
adds less than 1 ps and the rest is the detector and pump's zero. The two corners pull in
opposite directions: ff needs the REF request about 0.3 ps later still and ss about 0.2 ps
earlier, so no delay trim in the detector meets both. The zero also moves by 0.5 to 0.9 ps
from 3.2 to 4.8 GHz within a corner. The pump's net UP charge with equal pulses has to go in
the pump itself, whose charge does not scale with the gate delays, before the detector can be
trimmed by delay alone.

The trim leaves the lock window as it was, since the window path starts from REF and FB and
not from the requests: 35.5 ps at tt, 36.5 to 37.5 ps at ss and 32.5 to 33.5 ps at ff, with ERR
set for REF 150 ps late and early (runs trim-lw-tt, trim-lw-ss and trim-lw-ff). The
select-window margins stay above 25 ps, the least being 25.56 ps (SEL rise before the edge, ss,
4.8 GHz). The detector's width table, gain and zero in the fitted model move with the trim.
