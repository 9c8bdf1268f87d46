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

Attempt with a settled start and a later REF request (not landed)
-----------------------------------------------------------------

Failing case. The bench starts each point at the tuned control voltage and takes the period
after injection over windows 3 to 6, but the loop closes only about a tenth of its distance to
the detector's zero of net charge each window. A run of 24 windows at ss and 3.2 GHz (run
long-ss, the bench with SELWINDOW_WINDOWS=24, schematic) shows the figure still growing:
1.905 ps in window 3, 2.210 ps in window 13 and 2.456 ps in window 24, with the control voltage
still stepping by 4.0 uV a window. A straight line through the step against the window error
puts the settled figure there near 2.6 ps. The held windows of run mux-selwin-tt still had
VCTRL rising by 50 to 120 uV a window, and the same line puts the zero near -2.1, -2.2 and
-1.6 ps at 3.2, 4.0 and 4.8 GHz, so the 0.974 ps that met the row at tt was read while the error
was crossing zero, and the settled figure at tt is near 2.5 ps.

Cause. The zero comes from the detector and the pump, not from the mux. In the offset bench's
detector deck at 4.0 GHz with nominal devices (development runs base-tt, base-ss and base-ff),
the zero lies at REF minus FB of +2.10, +0.64 and +1.99 ps at tt, ss and ff. About 1.6 ps of it
at tt is the pump's net UP charge with equal pulses (+0.067 fC with REF 0.32 ps ahead), and about
1 ps is the detector's REF path being the faster one.

What was tried. The bench was given an approach run of four windows from the tuned control
voltage, a straight line through the VCTRL step against each window's error to find the zero,
and a held run started on that zero (repeated while the held windows lay more than 0.25 ps
from it, up to three times). The detector's REF request pull-up (N7) was cut from 3 to 2 fins
to move the zero by -1.6 ps at tt. With both, the figure was (schematic, runs trim-selwin-ss,
trim-selwin-ff, trim-selwin-ff-f4g8 and trim-selwin-tt):

======  ==========  ==========  ==========
corner  3.2 GHz     4.0 GHz     4.8 GHz
======  ==========  ==========  ==========
ss      -0.282 ps   -0.884 ps   -1.205 ps
ff      +1.113 ps   +1.271 ps   +1.379 ps
tt      +0.655 ps   +0.951 ps   not run
======  ==========  ==========  ==========

Other pull-up sizes were compared first in the offset bench's deck (runs n7f2, ax4, n7axp3 and
n7ax3, nominal devices, 4.0 GHz). They move the zero about 1.6 times as far at ss as at tt,
while ss and ff need opposite corrections. ff needs the REF request about 0.4 ps later still
and ss about 0.2 ps earlier, so no delay trim in the detector meets both corners. The lock
window stayed at 32.5 to 37.5 ps with the trim (runs trim-lw-tt, -ss and -ff).

Why it did not land. The row is still missed at ss and ff. The settled start made the bench
take 28.8 CPU-minutes at ff, against 11.1 for the old bench at ss, and one of its points took
10.4 minutes alone, which brings the ff run close to the bench's 20-minute limit on a loaded
machine, where a time-out would lose the select-window margins too. The pull-up trim
moves the fitted detector model, which would need new fits and new lock, offset and lockwindow
runs at every corner. The remaining mend is in the pump, whose net UP charge with equal pulses
does not scale with gate delays, before the detector's zero can be trimmed by delay alone.
