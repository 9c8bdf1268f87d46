Compare bench on the committed parameter set
============================================

The compare bench used to refit part of the model before it ran the transistor top: the bias
lag, the window, the pump's leakage at one point and the whole detector sweep, with the other
parameters as committed. That refit repeated work the model bench does at the same corner, and
the model bench's fit_drift row (at most 5 %) already holds the committed set to its own fresh
fit. The bench now builds the model from the committed set of its corner (the parameter file
that ``make fit`` writes) and fits nothing. The line run of the lock band stays, since it gives
the top its band and start VCTRL, and so do the two top runs, with and without the step, one
after the other on the one core a sign-off run gives the bench. The function that did the refit
is gone from ``model/fit.py``. Nothing else called it.

Results
-------

Each corner is one ``signoff sim`` run of the compare bench (schematic against the model), with
one core for the bench and a load average of 9 to 10 on the 8 cores from other runs. CPU is the
bench's own ``cpu_minutes``, wall time is from ``/usr/bin/time``. The figures with the refit are
from the whole CI run of commit 496f717, its CPU from the process table of the second whole CI
run of commit 580701b (architecture, section 5).

=====================================  ===============  ===============  ===============
figure                                 tt               ss               ff
=====================================  ===============  ===============  ===============
run folder                             cc-compare-tt-1  cc-compare-ss-1  cc-compare-ff-1
step_agree_pct (at most 20)            7.21             14.38            3.85
step_agree_pct with the refit (CI)     7.21             14.38            3.85
top's peak deviation (mV)              0.7434           0.5785           1.0995
model's peak deviation (mV)            0.7415           0.6305           1.1222
CPU (minutes)                          17.4             15.2             31.6
CPU in CI with the refit (minutes)     36               34               63
wall time (minutes)                    20.2             19.0             38.3
=====================================  ===============  ===============  ===============

Every corner gives the refit's figure to the printed digit, so on the merged circuits the
committed set answers the step exactly as the refit did. Together the three corners now take
64 CPU-minutes when run alone, against the 22 of the budget in the architecture (section 5). The
two top runs are about 95 % of that. Over their 69 reference cycles the bench's CPU comes to
about 15, 13 and 27 s a cycle at tt, ss and ff (the 1 ps largest step at ff).

The wall time at ff is 38.3 minutes against the bench's 45. The bench got 83 % of a CPU in that
run. In CI, where the same runs cost about a third more CPU, the same bench would take about 45
to 50 minutes, so the ff corner stays at risk against its limit until a top run goes. The
refit's run ran beside the top runs, so dropping it saves CPU but no wall time.

The figure depends on the bench's 2-cycle lead-in. With ten lead-in cycles it read 3.31 % at tt
and 36.07 % at ff (see the note on one transistor top run for the compare and ripple benches), so
the lead-in stays as it is.
