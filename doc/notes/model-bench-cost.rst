Cost of the model bench and of the pump-mirror fault
====================================================

The model bench fits the model at its corner, runs the noise budget and then lock from reset over
the frequency plan in Verilator. Almost all of its CPU time goes into the fit's ngspice runs, and
the fault on the pump's mirror used to rerun the whole bench at every corner.

Where the time goes
-------------------

The table gives the time of each part of one run, with one ngspice process at a time (as in a
sign-off run) and other benches sharing the machine (load average 9 to 10 on 8 cores). A run's
time is from its deck being written to its log's last write. The model bench at tt is run
``cost-base-model-tt`` on the committed code, and at ff run ``cost-fault-model-ff`` on a copy
with the pump-mirror fault planted, which changes none of the decks' lengths (schematic, both
under ``signoff sim``).

===================================================  ==========  ==========
part                                                 tt (s)      ff (s)
===================================================  ==========  ==========
line, 16 band runs of 6.8 ns at four VCTRL points    488         605
detector sweep, 41 windows 4 ns apart                243         592
window run                                           46          39
pump (three lock points and the ramp)                56          56
bias step, preset, detector probe and bound          42          57
whole fit (``fit_s``)                                874         1350
noise budget (``noise_s``)                           185         181
Verilator build and plan (``plan_s``)                37          33
whole bench (``cpu_minutes``)                        16.46 min   20.54 min
===================================================  ==========  ==========

The detector sweep at ff takes a 1 ps largest step, since 2 ps stops with a time step too small
on the detector's SELB, so it costs 2.4 times its tt figure. Of the noise budget, the reference
buffer's kicks take 55 s, the ring's kicks 47 s and the output buffer's kicks 22 s at tt. One
plan run of the Verilator model takes 0.03 s.

Levers
------

**The plan without the detector's jitter.** The bench ran every plan point a third time with
the detector's random jitter off and printed ``lock_time_no_jitter_us``, which no row, document
or datasheet reads. It is no longer run. This saves 288 Verilator runs, about 10 s of CPU a
corner, with no figure of a row moved (the plan and the sweep are run as before).

**The pump-mirror fault at ff alone.** A [[fault]] reruns its row at every corner, so the fault
on ``spec:integral_bandwidth`` ran the model bench three times, about 70 CPU-minutes in the
CI run of commit 580701b. The fault shows at ff only: on the clean circuits the bandwidth is 9.297 MHz
there against 4.655 at tt and 3.331 at ss (runs ``cost-model-ff``, ``cost-model-tt`` and
``cost-model-ss``, model fitted to the schematic), and the fault raises the pump's current by
about a quarter, which leaves tt and ss far below 10 MHz. The project's configuration now has a row
``integral_bandwidth_ff`` on the same figure and limit with ``corners = ["ff"]`` and its reason,
and the fault fails on it. The locked row still judges every corner. On a patched copy the
bench at ff read 10.989 MHz against at most 10, at TRIM 1, N = 16 and 200 MHz, with
PUMP_UA_PER_GHZ at code 1 of 6.62 against the committed 5.41 and fit_drift 27.9 % in that
table, in 20.54 CPU-minutes (run ``cost-fault-model-ff``, schematic).

**A longer largest step in the line runs (not taken).** At 3 ps in place of 2 ps a band run
took 20 to 30 % less CPU, and the ring's frequencies moved by -0.05 to -0.09 % in band 5 and by
-0.21 to -0.25 % in band 13; at 4 ps by -0.15 to -0.23 % and -0.49 to -0.55 % (development
runs of the line deck at tt, bands 5 and 13). The table and the loop gain would therefore
follow the step, so the 2 ps step stays.

**A shorter settling time in the line runs (not taken).** The periods are fitted with
P + A exp(-t/tau) from 1 to 5 ns, and at 5 ns the fit still corrects the last period by up to
0.45 % at tt (``line_settle_pct``). Fitting the same waveforms only up to 4, 3.5 or 3 ns moved
the table by up to 0.22, 0.37 and 0.38 % (run ``cost-base-model-tt``, read again), so the
5 ns run stays.

**Shorter or separate detector windows (not taken).** The pump's current on VCTRL is still 2 to
16 nA a quarter of a nanosecond after a window and falls over the whole 4 ns, so the window's
charge keeps growing until the next window: 16 nA over 3.7 ns is about 0.06 fC, the size of
the scatter that windows 0.5 ns apart gave (see the note on the detector's width table). A
sweep with shorter windows, or each window started from the operating point, would measure a
different charge, so the 4 ns spacing stays.

**The detector sweep at ff with a 2 ps step and xmu = 0.45 (failed).** The damped trapezoidal
rule that cured the top's ringing at ff does not cure the detector deck: it stopped at 1.04 ns
with a time step too small on the detector's SELB, as the plain 2 ps run does (development run
of the sweep deck of ``cost-model-ff``).

**The detector sweep at ff with a 1.5 ps step (not taken).** It runs to its end, with 111,558
time points against 166,532 at 1 ps, in 278 s of CPU on the shared machine, which saves about a third of the
sweep at ff, about 2.3 CPU-minutes. Replayed through the fit with the committed ff set's probe,
bound, table and pump current, it moved DET_RESET_PS from 27.67 to 27.25 ps, DET_OFFSET_PS from
-1.664 to -1.697 ps and DET_GAIN by 0.07 %, a fit drift of 1.5 % in DET_RESET_PS (development
run of the sweep deck of ``cost-model-ff``). The reset width is read from the sampled pulses, so
it follows the step, and no test shows the 1.5 ps figures to be the same measurement, so the
1 ps step stays and the ff set is unchanged.

After the changes
-----------------

The clean model bench after the changes, with one ngspice process at a time on the shared
machine (schematic):

======  ================  ============  ==========  ============  =============  ===========
corner  run               cpu_minutes   jitter_ps   lock_time_us  int_bw_mhz     fit_drift %
======  ================  ============  ==========  ============  =============  ===========
tt      cost-model-tt     15.81         1.9393      2.415         4.655          0
ss      cost-model-ss     15.18         1.8253      2.435         3.331          0
ff      cost-model-ff     20.77         1.961       2.385         9.297          0
======  ================  ============  ==========  ============  =============  ===========

At tt every figure that a row judges equals that of the committed code (run
``cost-base-model-tt``), and at every corner the fresh fit equals the committed set, so the sets
are not regenerated. The
three corners take 51.8 CPU-minutes and the fault one run of about 20.5 in place of three.

What is left
------------

The fit is the bench's cost, and none of the levers above that cut it keeps its parameters, so
the bench stays at about 16 CPU-minutes at tt and ss and 21 at ff when the machine is shared,
about twice the 25 that the architecture gives the three corners together. The largest runs
are the sixteen line runs at every corner and the detector sweep at ff, at a 1 ps step.
