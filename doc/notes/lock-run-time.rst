Run time of the lock bench
==========================

A lock run is a tuning search followed by one start-point run of 9 ns and the closed-loop run.
The tuning search takes about ten free-running points of 6 ns (band search by quarters, both ends
of the chosen band, two or three secant steps on VCTRL). The points run one at a time, or as many
at once as the cores that the sign-off gives the bench. The closed-loop run lasts the corner's cycle count of reference
cycles from the first window.

Each run was budgeted before it started from its cycle count at its corner:

=======  ======  ==========  =====================  ===============================
corner   cycles  step (ps)   closed loop, budget    tuning and start, budget
=======  ======  ==========  =====================  ===============================
tt       60      1.5         60 x 18 s = 18 min     7 min serial, 3 min by three
ss       75      1.5         75 x 18 s = 23 min     6 min serial, 2.5 min by three
ff       48      1.0         48 x 25 s = 20 min     7 min serial, 3 min by three
=======  ======  ==========  =====================  ===============================

The cycle counts come from the second runs (see the note on lock at the three corners): the error
is within 3 ps after 23 cycles at tt, 36 at ss and 13 at ff, and the residual is taken over the
last 32. At ss the error is still 2.6 ps in cycle 38, so 70 cycles would leave the residual
within 0.1 ps of its limit, and the run keeps 75.

Measured, with three corners running side by side, each tuning one point at a time, and the
machine loaded by other helpers' runs, the final runs took 25.1 minutes at tt, 27.9 at ss and
30.2 at ff (run folders ``build/signoff/loop-final-<corner>``). The closed loop alone cost 17.6,
18.5 and 29.1 s a reference cycle, and tuning with the start-point run 7.2, 4.4 and 6.5 minutes.
The same ff deck had cost 24.6 s a cycle an hour earlier (27.3 minutes in all), so the load
moves these figures by about a fifth. With tuning by three, as the bench does by default, the ss run
took 23.5 minutes, its tuning and start-point run 2.9 of them (``build/signoff/loop-par3-ss``,
the same figures as the final ss run). tt and ff were not run that way.

The cost of a cycle did not come down to the 12 s of the plan. The leaner detector (130 devices) is in,
but the repaired mux, reference buffer and band DAC brought the top from 400 to 424 devices, and
the step had to be shortened. At tt and 2 ps a cycle costs 13 to 17 s, but the edges move by 0.6 ps against
1 ps, and at ff every step above 1 ps can stop on the divider's control input (see the note on
the time step). No corner needed more than 30 minutes, so no run is split.
