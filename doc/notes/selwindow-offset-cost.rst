Cost of the select-window and offset benches
============================================

Both benches spent part of their time on searches that print no row. The select-window bench
tuned the whole top to each of its three frequencies and ran a start run before each held run,
and the offset bench searched for where to place REF before its nominal run and 32 seeds. Those searches now
run once a corner, by ``make selwindow-points`` and ``make offset-placement``, and their results
are committed in ``benches/points``. Each bench starts from the committed result and keeps it
only while its own runs repeat the committed ones. Otherwise it searches as before, so a
changed circuit costs more time but never a different measurement.

Where the time went
-------------------

A select-window point was two tuning runs of 6 ns (every point of the three runs below needed two),
a start run of 9 ns and the held run of six windows, which alone gives the margins and the
stretch. Seconds of each kind of run, from the file times of the run folders (one simulation
at a time, beside other runs on the machine):

==============================  ===========  ===========  ===========  ======
run                             tuning       start        held         all
==============================  ===========  ===========  ===========  ======
selwin-base-selwindow-tt        170 (23 %)   159 (21 %)   420 (56 %)   749
selwin-points-ss-1              205 (29 %)   127 (18 %)   370 (53 %)   702
selwin-points-ff-1              242 (22 %)   160 (15 %)   681 (63 %)   1083
==============================  ===========  ===========  ===========  ======

An offset run is the placement (a detector probe and two skew runs at the nominal devices), then
for the nominal devices and each of the 32 seeds a detector sweep of three windows, a skew run,
and a second sweep when the zero lies outside the first. At tt (run selwin-base-offset-tt) the
sweeps took 369 s, the second sweeps 119 s (10 of the 33), the skew runs 188 s and the placement
16 s. Every run but the placement feeds spur_dbc or mux_skew.

Committed tuning points
-----------------------

A point's plan is its band, VCTRL, the slope from the last two tuning runs, the time the first
window opens and REF's delay from the source, from which the held run's deck follows. The
committed file also holds the held run's FB, REF and SEL rises up to half a reference period
after the first window opens (27 to 48 edges a point). The bench runs the held run from the plan
and keeps it when every one of those rises lies within 0.05 ps of the committed one. A frequency
off by the tuning's whole tolerance (2e-4) would move the rise at 5 ns by 1 ps. When the rises
don't repeat, when the point is missing, or when the file was made with other corner parameters
(``--at wscale=2``), the bench tunes, starts and runs the point again and prints
``f3g2_tuned = 1`` (or the like for the other points). ``SELWINDOW_TUNE=1`` tunes every point.

We compare the held run's own edges because the start run's can't stand in for them. REF's
pulse at 1 ns in the start run kicks the ring's bias through the mux before injection is
enabled, and the FB rises of the start run and of the last tuning run at the same VCTRL (f3g2 of
selwin-base-selwindow-tt) differ by up to 2.03 ps from that edge on.

With the committed points the held decks are the same as those of the tuning path apart from the
include paths, and every figure came out the same (schematic):

========================  ======  ==========  =======================  =========  ===========
run                       corner  points      margins (ps), least      stretch    CPU-minutes
========================  ======  ==========  =======================  =========  ===========
selwin-base-selwindow-tt  tt      tuned       69.78 34.41 70.43 33.02  0.937 ps   11.06
selwin-selwindow-tt-1     tt      committed   69.78 34.41 70.43 33.02  0.937 ps   5.95
selwin-points-ss-1        ss      tuned       77.70 26.64 75.57 27.45  1.911 ps   9.78
selwin-selwindow-ss-1     ss      committed   77.70 26.64 75.57 27.45  1.911 ps   5.48
selwin-points-ff-1        ff      tuned       65.30 38.77 66.57 36.72  1.317 ps   14.73
selwin-selwindow-ff-1     ff      committed   65.30 38.77 66.57 36.72  1.317 ps   9.01
========================  ======  ==========  =======================  =========  ===========

The margins are, in order, SEL's rise after FB's fall, its rise before the edge, its fall after
the edge and its fall before FB's next fall, each the least over 3.2, 4.0 and 4.8 GHz. The CPU
time is the bench's own ``cpu_minutes``. Run selwin-base-selwindow-tt is the bench before the
change, and selwin-points-ss-1 and selwin-points-ff-1 the bench with ``SELWINDOW_TUNE=1``,
which made the ss and ff points. The tt points were taken from selwin-base-selwindow-tt's run
folder. Every printed figure but the times and the ``_tuned`` flags is the same in the two runs of
each corner. Over the three corners the bench took 20.4 CPU-minutes with committed points
against 35.6 with tuning, each run alone beside other runs on the machine. The architecture's
20 CPU-minutes for selwindow count CI, where a run costs about a third more, so the bench is
still about a third over it. What remains is the held run, whose six windows the rows need.

The fallback was run once on purpose (run selwin-stale-selwindow-tt, tt, a copy of the worktree
whose committed f3g2 VCTRL was raised by 1 mV). The held run's early rises lay 4.44 ps from the
committed ones, so the bench tuned f3g2 again (``f3g2_tuned = 1``) and kept the other two points.
Its figures were those of selwin-base-selwindow-tt and it took 8.21 CPU-minutes. A step of 1 mV
is about 0.1 % of the frequency, so the 0.05 ps bound catches a VCTRL about 11 uV off.

Tried and dropped: reading the frequency from the start run's free-running part (1.5 ns to the
first window) in place of the tuning runs. A fit over 1.5 to 4 ns of the last f3g2 tuning run of
selwin-base-selwindow-tt read 3.19794 GHz, against 3.20008 GHz over 1.5 to 6 ns, which is 3.5
times the tuning tolerance, so the shorter run would have moved VCTRL.

Committed placement of the offset bench
---------------------------------------

The placement is the REF source offset that puts the nominal sweep's first window at +4 ps and
the shift that lands REF on FB's edge in the skew run. The committed file holds both, the lock
point they were found at, and the nominal seed's three window errors and REF landing. The bench
runs the nominal seed first at the committed placement and keeps it when those four figures
repeat within 0.05 ps; otherwise it searches, runs the nominal seed again, and goes on to the
seeds. ``OFFSET_PLACE=1`` always searches.

========================  ======  ==========  ==========  =========  ===========
run                       corner  placement   spur_dbc    mux_skew   CPU-minutes
========================  ======  ==========  ==========  =========  ===========
selwin-base-offset-tt     tt      searched    -29.609     0.069 ps   10.08
selwin-offset-tt-1        tt      committed   -29.609     0.069 ps   9.21
selwin-offset-ss-place-1  ss      searched    -29.990     0.189 ps   8.20
selwin-offset-ss-1        ss      committed   -29.990     0.189 ps   8.34
selwin-offset-ff-place-1  ff      searched    -29.045     0.212 ps   17.41
selwin-offset-ff-1        ff      committed   -29.045     0.212 ps   16.04
========================  ======  ==========  ==========  =========  ===========

Every printed figure of the two runs at each corner is the same. The placement is 16 s of the
11.5 minutes of run selwin-base-offset-tt and 39 s of the 21 minutes of selwin-offset-ff-place-1,
so the differences between the runs of a corner (0.9 and 1.4 CPU-minutes less at tt and ff, 0.1
more at ss) are mostly the load of the machine, which moves a run by more than the placement
costs. This lever saves well under a minute a corner. Over the three corners the bench took
33.6 CPU-minutes with the committed placement and 35.7 with the search, far over the
architecture's 18, since the seeds themselves are the cost: at tt a seed takes 15 to 27 s, of
which a second sweep adds about 12 s for 8 to 10 of the 33 runs at each corner. No lever on the seeds
was tried here. Centring the first sweep on the nominal zero (+2.1 ps at tt, where the windows
lie at +3.6, -0.3 and -4.2 ps) would spare most second sweeps, but it moves the windows that the
zero is read between, which is a change of the measurement.
