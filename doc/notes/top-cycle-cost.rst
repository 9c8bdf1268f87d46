Cost of a top reference cycle and the simulator levers
======================================================

A reference cycle of the whole transistor top costs about 3 Newton iterations at every time
point, and every point costs about the same, so the CPU time of a cycle follows the number of
points and nothing else. From 1.25 to 2 ps the largest step binds at nearly every point, and
90 % of the transient time goes into loading the devices. No simulator option we tried cuts the
iterations of a point by more than 2 %, and none gives 12 s of CPU a cycle with the FB and
CLKOUT edges within 0.2 ps of a 1 ps run. The 1.5 ps step of the lock bench already misses that
bar, and the longest step that holds it, about 1.25 ps, costs 27 to 30 s a cycle.

How the levers were measured
----------------------------

Every run is the lock deck as the lock bench writes it, started near lock and run for ten
reference cycles after the first select window (development script
``benches/dev/levers/top_levers.py``, schematic). REF comes 62 ps after the first window opens,
as in the note on the time step of the closed-loop runs. Each run changes one thing against the
lock deck's options (``method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5``) and is compared
with the 1 ps run from the same start point. The run stops 11.01 reference cycles after time
zero, and every figure a cycle is the run's total divided by that count. A set of runs at one
corner is started like this, the first run being the reference::

   python3 benches/dev/levers/top_levers.py tt 4 0.3872 build/levers/tt ref:1 s15:1.5 klu:1.5:klu

The CPU time is user plus system time of the ngspice process from ``/usr/bin/time``. Time
points, iterations and the share of device loading come from ngspice's own ``rusage all``.
Three runs of this study and other benches shared the machine (load average 5 to 7 on 8 cores),
and two runs with the same solution (``tt-s15`` and ``tt-sparse``, since Sparse 1.3 is the default
solver) differed by 15 % in CPU time. A lever that moves the CPU time by less than that is
therefore judged by its iterations.

The edge error is the largest difference of a FB or CLKOUT rising edge (at VDD/2) from the same
edge of the 1 ps run, over the edges after injection is enabled (160 at tt, 156 at ff). At tt the
error is largest in the first cycle and falls through the ten, as the step's bias moves into
VCTRL (see the note on the time step). At ff it swings from cycle to cycle. The tables therefore
also give the largest FB error in the tenth cycle.

Results at tt
-------------

Band 4 and VCTRL 0.3872 V, the top's own locked VCTRL found for the compare bench (see the note
on one transistor top run for the compare and ripple benches). The run folders are under
``build/levers/tt``.

===================  ==========  =====================  ========  ========  ==========  ========  =========  ========
run                  step        options changed        CPU s     points    iterations  FB        FB in      CLKOUT
                     (ps)                               a cycle   a cycle   a point     (ps)      cycle 10   (ps)
===================  ==========  =====================  ========  ========  ==========  ========  =========  ========
tt-ref               1.0                                32.87     4014      3.02        1 ps run
tt-s125              1.25                               27.20     3214      3.06        0.225     0.071      0.249
tt-s15               1.5                                23.12     2682      3.11        0.474     0.138      0.513
tt-sparse            1.5         sparse                 19.83     2682      3.11        0.474     0.138      0.513
tt-klu               1.5         klu                    17.17     2682      3.11        0.545     0.135      0.588
tt-reltol2e-3        1.5         reltol=2e-3            20.52     2682      3.07        0.535     0.131      0.580
tt-vntol1e-4         1.5         vntol=1e-4             19.72     2682      3.07        0.523     0.128      0.567
tt-abstol1e-9        1.5         abstol=1e-9            19.95     2682      3.10        0.484     0.130      0.523
tt-chgtol1e-13       1.5         chgtol=1e-13           23.18     2682      3.11        0.474     0.138      0.513
tt-loose             1.5         the three tolerances   22.59     2682      3.05        0.481     0.116      0.522
tt-gear2             1.5         Gear, maxord=2         19.63     2682      3.14        3.832     1.364      3.982
tt-gear4             1.5         Gear, maxord=4         24.29     2682      3.14        3.832     1.364      3.982
tt-interp            1.5         interp                 20.51     2682      3.11        failed
tt-s175              1.75                               21.15     2300      3.17        0.521     0.165      0.555
tt-s2                2.0                                17.95     2032      3.24        1.081     0.315      1.174
tt-s2-trtol1         2.0         trtol=1                17.26     2035      3.24        1.090     0.330      1.161
tt-gear2-s2          2.0         Gear, maxord=2         15.25     2032      3.29        6.932     2.477      7.184
===================  ==========  =====================  ========  ========  ==========  ========  =========  ========

``tt-loose`` takes ``reltol=2e-3 vntol=1e-4 abstol=1e-9`` together. No time point was rejected
except in ``tt-s2-trtol1`` (518).

The step sets both the cost and the error. At 1.25 ps the FB edges move by 0.225 ps at most, in
the first cycle, and by 0.07 ps in the tenth, so even that step misses the bar narrowly at tt
while it costs 27 s a cycle.

The tolerances change the count of iterations by 0.1 to 1.9 %, because a point in ngspice takes
at least two iterations and most points of the top take three. The third is the one that finds
the solution converged, and a looser tolerance saves it only where the second iteration already
lies within it. The edges move by up to 0.06 ps against the 1.5 ps run, which is rounding in
the solution, not a better one. The CPU times of these runs lie within the spread of the repeat.

KLU cut the factoring and solving time of a run from 12.2 to 8.3 s (``tt-klu`` against its
repeat without it, ``tt-sparse``), about 2 % of the transient time. The rest of its lower CPU
time is load, since its device loading took 172 s where the other 1.5 ps runs took 194 to 229 s
for about the same iterations. The same holds at ff (``ff-klu15``), with 208 s of loading against
227 s for identical iterations.

A tighter ``trtol`` at 2 ps only adds rejected points, because the largest step binds wherever
the truncation error would allow a longer one. Gear integration damps the ring, which then runs
slow, and its edges move by 3.8 ps at 1.5 ps and 6.9 ps at 2 ps. With ``maxord=4`` the
waveforms were identical to those with ``maxord=2``, byte for byte, so the order never rose
above two while the largest step bound. ``interp`` changes nothing in the solution (the same
91,750 iterations as ``tt-s15``), but the run failed, because the interpolated vectors ended
before the averaging window of the supply current and the deck's ``meas`` stopped with "out of
interval".

Results at ff
-------------

Band 3 and VCTRL 0.351 V, the tuned point of the lock bench's second runs at ff. From there
the ring gave 156 FB edges in the ten cycles, where a locked ring gives 160, so this start is off
lock, which a comparison of levers does not need. The run folders are under
``build/levers/ff``, and every run stops 11.03 reference cycles after time zero.

===================  ==========  =====================  ========  ========  ==========  ========  =========  ========
run                  step        options changed        CPU s     points    iterations  FB        FB in      CLKOUT
                     (ps)                               a cycle   a cycle   a point     (ps)      cycle 10   (ps)
===================  ==========  =====================  ========  ========  ==========  ========  =========  ========
ff-ref               1.0                                34.37     4014      3.08        1 ps run
ff-s125              1.25                               29.55     3214      3.16        0.176     0.148      0.196
ff-s15               1.5                                23.01     2682      3.22        0.535     0.535      0.588
ff-klu15             1.5         klu                    20.76     2682      3.22        0.535     0.535      0.587
ff-s2                2.0                                failed
===================  ==========  =====================  ========  ========  ==========  ========  =========  ========

At 1.5 ps the ff run went through the ten cycles with one rejected point, so the stop of the
ff lock run at 1.5 ps (at 132 ns) was not reached in this shorter run. The FB error per cycle
was 0.25, 0.35, 0.06, 0.25, 0.04, 0.20, 0.03, 0.30, 0.03 and 0.54 ps. At 2 ps the run stopped at
0.133 ns with "Timestep too small" on NSEL0, as in the note on the time step. At 1.25 ps the
edges stayed within the bar (0.176 ps on FB and 0.196 ps on CLKOUT), at 29.6 s a cycle.

What would meet the budget
--------------------------

The work of a cycle is its iterations, and its cost is the device loading of each. The 1.5 ps
runs at tt need about 8,330 iterations a cycle at 2.1 to 2.8 ms each on this loaded machine, so
12 s would need either about 5,000 iterations a cycle at 2.4 ms or about 1.4 ms an iteration at
1.5 ps. The first means a step near 2.6 ps, where the note on the time step records stops on the
divider's control input at tt and where the edges would move by more than 1 ps. The second is a
matter of fewer or cheaper devices in the top, not of a simulator option. The longest step that
holds the 0.2 ps bar is about 1.25 ps (met at ff, 0.225 ps at tt), at 27 to 30 s a cycle, so the
rule and the budget cannot both be met with these circuits and this simulator.
