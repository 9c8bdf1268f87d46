Run time of the lock bench
==========================

A lock run is a tuning search followed by one start-point run of 9 ns and the closed-loop run.
The tuning search runs free-running points of 6 ns on the whole top: the two ends of the band and
the first VCTRL guess, then secant steps on VCTRL until the top is within 2 MHz of the target.
The band and the first guess come from the corner's committed line table (see below). The
points run one at a time, or as many at once as the cores that the sign-off gives the bench.
The closed-loop run lasts the corner's cycle count of reference cycles from the first window.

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

Band and first VCTRL from the line table
----------------------------------------

The tuning search used to find the band on the top itself. A search by quarters at the middle
VCTRL (0.35 V) took six runs, then came both ends of the band and two or three secant steps,
about ten runs of 6 ns in all. The committed parameter set of each corner holds the line table
(``LINE_FREQ_GHZ``, the ring's frequency in every band at VCTRL 0.2, 0.3, 0.4 and 0.5 V, fitted
by ``make fit``), so the bench now takes the band from the table by the search's own rule (the
band whose frequency at the middle VCTRL lies nearest the target). The top then runs the band's
two ends, which the range check and the figures ``f_band_low_ghz`` and ``f_band_high_ghz``
need. The first VCTRL comes from the band's row scaled by the mean ratio of the two measured
ends to the table, and the secant goes on from the two points nearest the target until the top
is within 2 MHz of it, as before. The bench fails if four steps do not get there.

The table is fitted on the ring with the reference buffer, not on the top, so the band is
checked on the top. The band's frequency at the middle VCTRL is read off its three measured
points, each neighbour's table value is scaled by the ratio of that reading to the table, and a
neighbour that could lie within 40 MHz of being as near the target gets its own run at the
middle VCTRL. The nearer band by the top's runs is then taken, as in the old search. In the runs
below the top ran 0.08 to 0.13 % slower than the table, the nearer neighbour stayed at least
130 MHz farther from the target than the chosen band, and no neighbour was run.

The old search was run alone at tt on the same netlists (the previous bench's tuning in
``build/signoff/cost-lock-tt-1-oldtune``, schematic) and compared with the tuning of the lock
runs, the first with the table's unscaled guess (``cost-lock-tt-1``) and the second with the
guess scaled to the ends (``cost-lock-tt-2``). All are schematic runs made one at a time, with
a load average of 8 to 10 on the 8 cores:

=========================  ===========  ==============  ============
tt                         old search   table guess     scaled guess
=========================  ===========  ==============  ============
free-running runs          9            4               3
tuning CPU (min)           3.71         1.97            1.14
band                       4            4               4
f_band_low_ghz             3.5010       3.5010          3.5010
f_band_high_ghz            4.3159       4.3159          4.3159
VCTRL at lock (V)          0.3852       0.3849          0.3849
Kvco (GHz/V)               2.774        2.776           2.746
=========================  ===========  ==============  ============

The VCTRL values differ by 0.3 mV, which is 0.8 MHz at the measured Kvco and within the 2 MHz
tolerance. At ss the old search, run the same way (``cost-lock-ss-1-oldtune``), took 9 runs and
3.19 CPU-minutes for band 6 and 0.3773 V, and the table's unscaled guess in ``cost-lock-ss-1``
took 4 runs and 1.68 CPU-minutes for band 6 and 0.3770 V, with the same band ends. The
scaled guess in ``cost-lock-ss-2`` took 3 runs and 1.17 CPU-minutes for band 6 and 0.3769 V,
a saving of 2.0 CPU-minutes at ss. The table's unscaled guess missed the target by 4.6 MHz at tt and 3.9 MHz at ss, so
it needed one secant step, and the scaled guess met the tolerance at once. The Kvco figure is
the slope between the last two tuning points, as before. Without a secant step those are the
guess and the nearer band end, and the figure reads about 1 % under the local slope (2.746
against 2.776 GHz/V at tt); ``integral_gain`` moves with it. Neither is judged by a row. The
lever saves 2.6 CPU-minutes at tt, 70 % of the tuning and 13 % of the whole bench, so it does
not bring the bench to its budget by itself.

Runs of the whole bench
-----------------------

==========================  ===============  ===============  ===============  ===============
figure                      tt, run 1        tt, run 2        ss, run 1        ss, run 2
==========================  ===============  ===============  ===============  ===============
band                        4                4                6                6
VCTRL at lock (V)           0.3849           0.3849           0.3770           0.3769
residual (ps)               2.126            2.126            0.957            0.959
spur (dBc)                  -38.12           -38.12           -40.60           -40.63
power (mW)                  0.719            0.719            0.637            0.637
settle (ns)                 92.0             92.0             136.0            136.0
tuning runs                 4                3                4                3
CPU before the loop (min)   2.63             1.73             2.25             1.74
CPU a loop cycle (s)        15.2             14.9             15.2             13.8
cycle_seconds (wall)        15.30            15.07            15.37            13.86
run_minutes                 18.2             17.1             21.8             19.4
cpu_minutes                 18.13            16.87            21.58            19.34
==========================  ===============  ===============  ===============  ===============

Run 1 at tt and at ss (``build/signoff/cost-lock-tt-1`` and ``cost-lock-ss-1``) had the
table's unscaled guess, run 2 at each corner (``cost-lock-tt-2`` and ``cost-lock-ss-2``) the
guess scaled to the ends. The CPU a cycle is the closed loop's CPU time (the bench's
``cpu_minutes`` less its ``start_cpu_minutes``) over the run's length in reference cycles (61.0
at tt, 76.3 at ss). The two ss runs differ by 10 % in it for nearly the same deck, which is the
machine's load. All four runs held their last 32 cycles with no counter slip and ERR in no held
cycle. Against the figures of the earlier runs in the table of results (tt 2.075 ps,
-37.96 dBc, 0.718 mW, 92 ns; ss 0.962 ps, -40.53 dBc, 0.637 mW, 136 ns) the residual at tt
reads 0.05 ps higher and the spur 0.16 dB better, and ss agrees within 0.005 ps and 0.1 dB. The
old search's VCTRL was not run in the closed loop on this commit, so we cannot say how much of
the tt difference comes from the 0.3 mV start difference. ff was not run.
