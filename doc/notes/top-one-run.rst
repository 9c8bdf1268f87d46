One transistor top run for the compare and ripple benches
=========================================================

The compare bench runs the transistor top twice from the same start, with and without the 20 ps
reference step, and the ripple bench runs it twice, with and without the ripple. A loop in lock
repeats every reference cycle, so the cycles before the step or the ripple could stand for the
second run, and the top's CPU time in both benches would halve. For the compare bench the
baseline is VCTRL in the last lead-in cycles, read half a cycle plus the step after each REF edge,
which is the time of its cycle at which the run without the step is read beside the stepped one.
For the ripple bench the CLKOUT edges of the cycle before the ripple are repeated every reference
cycle. On synthetic waveforms (a locked ripple that repeats every cycle plus a known step answer,
and a locked period pattern plus a sine on the periods) both give the two-run figure to rounding,
and a lost edge under the ripple still stops the pairing.

On transistors neither holds yet, because the top is not settled at the end of its lead-in. In a
development run at tt (``base-compare-tt``, schematic, a version of the compare bench with its
lead-in at 12 reference cycles that took both deviations from the same stepped run), VCTRL in the run
without the step rose from 383.28 mV in the first lead-in cycle to 386.11 mV in the last and
387.21 mV 32 cycles after the step. Each cycle's rise was 0.89 of the one before, so the top was
taking back a start about 4 mV below its own locked VCTRL by some 11 % a cycle. Over the four
baseline cycles VCTRL still rose by 153.6 uV a cycle. The two deviations were:

===========================================  ==================  ==================
figure                                       run without step    baseline
===========================================  ==================  ==================
top's deviation, first cycle after step      -0.742 mV           -0.395 mV
top's deviation, last of the 32 cycles       -0.032 mV           1.292 mV
top's peak deviation                         0.742 mV            1.292 mV
step_agree_pct (model peak 0.715 mV)         3.61 %              101.72 %
===========================================  ==================  ==================

The baseline's deviation was up to 1.325 mV off the two-run one, 179 % of the peak. For the drift
to move the figure by less than 1 % of the peak (7.4 uV), the top would have to start within
about 8 uV of its locked VCTRL with a 12-cycle lead-in, or the lead-in would have to be about 65
cycles, which costs more than the second run. Note that the 12-cycle lead-in alone moved the
two-run figure from 7.21 % with the bench's two lead-in cycles (``base2-compare-tt``, the same
circuits) to 3.61 %, because the step then meets a top nearer lock. With two lead-in cycles the
stepped run alone is further off still: its baseline drifts by 436.0 uV a cycle, its deviation
misses the two-run one by 490 % of the 0.743 mV peak, and it reads 100.61 %. That run started
the top at 383.22 mV and its second window showed a 9.24 ps error.

The ripple figure meets the same settling in the period that ends at the injected edge, which
takes back the whole error of the 16 periods. Repeating a cycle of FB edges of that run without
the step by the ripple bench's own repeat, as for a ripple that started after the cycle, left
periods up to 9.80 ps from the run's own at a 3-cycle lead-in (the ripple bench's), 3.52 ps at
12 cycles and 2.22 ps at 16, against ripple figures of 66 to 115 ps. In the ripple bench at ss (``base-ripple-ss``, schematic, the bench's
3-cycle lead-in) the two runs gave 91.08 ps and the rippled run alone 96.05 ps, with the repeated
periods up to 5.64 ps off the still run's.

A start in lock is needed but is not enough by itself. The same version of the bench, started
at the top's own locked VCTRL of 387.24 mV (the end of the settling above, development run
``lockstart-compare-tt``, schematic, tt), left a slower swing: VCTRL rose by 0.11 mV over the
first eight lead-in cycles and fell by 0.15 mV over the 32 cycles after the step, by up to 7.0 uV
a cycle, and over the baseline's four cycles by 2.5 uV a cycle. The stepped run alone then missed
the two-run deviation by 19.2 % of the 0.749 mV peak and read 20.54 % against 6.19 % from the two
runs. Its second window still showed a -1.48 ps error against -0.10 ps in the first, so a start
VCTRL alone does not give the top a locked state.

Both benches therefore keep their two runs and their figures. Each also prints what its first
run alone would give (``one_run_agree_pct``, ``one_run_error_pct`` and
``one_run_drift_uv_per_cycle`` in the compare bench, ``one_run_jitter_pk_ps``,
``one_run_error_ps`` and ``one_run_drift_ps_per_cycle`` in the ripple bench), so that every run
shows how far the single run is from the two-run figure at its corner. The second run can be
dropped once the top starts in lock, which needs more than a start VCTRL found on the top itself
(for example by a secant over short top runs, as the model's start is found); that is not built.
Nothing is saved yet. The saving it would bring is the second top run. At tt the compare bench took
26.7 minutes of CPU (user and system time, ``base2-compare-tt``), of which each top run took 9.3
minutes beside the other. At ss the ripple bench took 17.9 minutes (``base-ripple-ss``), of which
the two top runs took 8.2 minutes side by side.


The ripple bench in one run
---------------------------

The ripple bench now runs the top once (see the note on the ripple bench in one transistor top
run). It gives the loop ten lead-in cycles instead of three and repeats the periods of the last
one, not its edges. It no longer prints the ``one_run_*`` figures, since there is no second run
to compare with. In their place it prints a bound on how far the still periods can still move
over the ripple, read from the settling over the last three lead-in cycles, and it fails when
that bound is more than a tenth of the distance between the figure and the 5 ps limit. At ss
(``cost-ripple-ss-1``, schematic) it read 95.257 ps with a bound of 4.93 ps, against 91.08 ps
from the two runs of ``base-ripple-ss``, and took 6.78 CPU-minutes against 17.9. Its top deck,
run again without the ripple (``cost-ripple-ss-still-1``), gave 91.986 ps by the two-run
measurement, so the one run read 3.27 ps high, within its bound. The ripple figure allows this,
unlike the compare figure, because it misses its limit by some 18 times, and a few picoseconds
of settling cannot change the verdict. The compare bench is left with its two runs.

One run with the drift fitted from the lead-in
----------------------------------------------

The architecture (section 5) allows the drift to be fitted from the lead-in and taken out. We ran
the compare bench with a 10-cycle lead-in and both top runs kept
(``benches/dev/compare_lead.py``, schematic against the model on the committed set), and read
the stepped run alone with ``benches/dev/compare_drift.py``: VCTRL in the lead-in cycles read at
the time the run without the step is read, a decay a + b r^k fitted over some of them by least
squares and carried on over the 32 cycles, and the stepped run's deviation from it set against the
two-run deviation.

=====================================  ================  ================  ===================
figure                                 tt                ff                ss, started in lock
=====================================  ================  ================  ===================
run folder                             cc-lead10-tt-1    cc-lead10-ff-1    cc-lockstart-ss-1
start VCTRL (mV)                       383.22            370.92            380.66
drift without the step, 32 cycles      1.384 mV          0.486 mV          0.042 mV
step_agree_pct, two runs               3.31              36.07             5.46
top's and model's peak (mV)            0.741, 0.719      1.117, 1.520      0.561, 0.531
one run, error (% of the top's peak)   1.40 to 5.67      0.19 to 6.73      1.26 to 8.96
one run, step_agree_pct                3.87 to 7.09      34.58 to 36.16    5.30 to 7.43
bench CPU, two runs (minutes)          19.9              35.3              16.4
=====================================  ================  ================  ===================

The ranges are over the first fitted cycle (0 to 6 of the 10). At tt and ff the top started
from the line run's VCTRL, as in the bench. At ss it started from 380.66 mV, where the run
without the step in cc-compare-ss-1 was settling to (its decay's end), 5.4 mV above the line
run's start.

None of the three meets the 1 % of the peak that the architecture asks for. At tt each cycle's
rise of VCTRL without the step is about 0.89 of the one before, but one decay does not hold it to
1 %: over all 42 cycles it
leaves 0.83 % of the peak, and fitted over the lead-in alone it misses by 1.4 to 5.7 % with the
drift after the lead-in still 1.9 times the peak. At ff the decay holds once the first four
cycles are left out (0.19 to 1.0 %), but there the figure itself moves. At ss, started in lock,
the drift is small but is a slow swing of about 1.9 uV a cycle that no decay fits. A line over
the last four lead-in cycles does better there (2.6 % in the same reading of the run without the step) and the
bench's own baseline over the ten lead-in cycles gives 6.71 % (``one_run_error_pct``).

The ff run shows a second limit. With ten lead-in cycles in place of two, the two-run
step_agree_pct at ff went from 3.85 % (cc-compare-ff-1) to 36.07 %, past the row's 20 %, with
the model's answer 36 % larger than the top's. The model starts from the top's first two window
errors and then settles on its own for the lead-in, so the longer the lead-in, the further its
state at the step can be from the top's. At tt the longer lead-in moved the figure the other way,
from 7.21 to 3.31 %, and at ss the start in lock gave 5.46 % against 14.38 %. The figure
therefore depends on the lead-in, and at ff the model's step answer from a settled loop does not
meet the row. This needs a look at the model's settled state at ff (its static offset against the
top's) before any lead-in change is made.

So the compare bench keeps its two runs and its 2-cycle lead-in. A single run needs the top
started in lock, in all of its state, with a lead-in long enough to read the remaining drift
(the settling run of the lock bench, or a boosted lead-in, as the architecture proposes), and the
ff figure from a settled loop brought under 20 % first. At the bench's cost a cycle, one run of
10 lead-in and 32 cycles would be about 43 cycles against 69 now, 62 % of the top's CPU.
