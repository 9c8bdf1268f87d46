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
