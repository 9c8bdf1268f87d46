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
