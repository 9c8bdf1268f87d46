CPU time of the divider, tuning and duty benches
================================================

The divider bench took 6 to 7 CPU-minutes a corner, and the tuning and duty benches together
took about 7.7 at tt. The architecture (section 5) gives the divider 12 CPU-minutes over the
three corners, and tuning, duty and lockwindow 14 together. We tried the levers below, one at a
time, and kept those that leave the judged figures as they were. Every figure here comes from
the schematic. The CPU time is the bench's own ``cpu_minutes`` figure, from runs made one or two
at a time beside other work on the machine (load average 8 to 10 on 8 cores), so two runs of the
same deck can differ by about 10 %.

Divider
-------

The bench counts at 6 GHz at N = 16 to 19 from two start states, eight runs of 100 to 116 input
periods at a 1 ps step (17,809 to 18,517 time points, about 30 s each). It also searched for the
highest input at which N = 16 and 19 still count, by bisection over 6 to 12 GHz, which took
about six more runs. No row judges that figure, so the search now runs only under
``make divider-fmax`` (``DIVIDER_SEARCH=1``), which also prints the count. The counting runs are
the same as before (same inputs, ratios, start states, step and length).

=================  ======  ============  ===========
run                corner  count_errors  cpu_minutes
=================  ======  ============  ===========
cost-divider-tt-1  tt      0             4.34
cost-divider-ss-1  ss      0             4.21
cost-divider-ff-1  ff      0             4.11
=================  ======  ============  ===========

That is 12.7 CPU-minutes over the three corners, against 19.0 for the runs with the search in
the note on the divider with doubled wires (div-tt-1x, div-ss-1x and div-ff-1x). The make
target at ss (run divider-fmax-ss) counted every ratio and found 9 GHz, as before, in 6.03
CPU-minutes.

A 2 ps largest step (run cost-divider-step2-tt-1) counted every ratio and start state right
at tt in 2.58 CPU-minutes, 40 % less, with the same counts. It was not kept, because the count
must stay the measurement that it is now.

The modulus-stage fault
-----------------------

The planted fault in the tspc23 cell was applied to a copy of the project and run at every
corner. The chain gave no SEL or DIVCLK edge at N = 17, 18 and 19 from both start states, so
count_errors is 3 at each corner:

=======================  ======  ============  ===========
run                      corner  count_errors  cpu_minutes
=======================  ======  ============  ===========
cost-divider-fault-tt-1  tt      3             4.16
cost-divider-fault-ss-1  ss      3             3.93
cost-divider-fault-ff-1  ff      3             3.81
=======================  ======  ============  ===========

The fault now reruns the row divider_ff (the count at ff alone), since ff was the cheapest
corner both with and without the fault. The locked divider row still judges every corner. The
fault's rerun costs about 3.8 CPU-minutes in place of three corners with the search.

Tuning
------

The bench runs both ends of the 16 bands, 32 runs of 6.3 ns, and then seven runs for the
4.0 GHz point and the gains near 3.2, 4.0 and 4.8 GHz, which print no row. Those seven runs are
made only with ``TUNING_GAIN=1``, which the datasheet's tuning runs set, since the tuning curves
use their points.

=======================  ================================  ======  ======  =======  ===========
run                      change                            f_low   f_high  overlap  cpu_minutes
=======================  ================================  ======  ======  =======  ===========
cost-tuning-tt-1         none                              2.1095  7.5606  58.81    2.84
cost-tuning-tt-2         no gain runs                      2.1095  7.5606  58.81    2.32
cost-tuning-tt-3         as tt-2, no plain iterations      2.1095  7.5606  58.81    2.33
cost-tuning-count-tt-1   as tt-2, five periods of the      2.1095  7.5616  58.66    2.04
                         band below after the settle
cost-tuning-step4-tt-1   as tt-2, 4 ps largest step        2.1091  7.5113  58.99    1.61
=======================  ================================  ======  ======  =======  ===========

All 32 band-end periods of cost-tuning-tt-2 equal those of cost-tuning-tt-1 to the printed
digit, so leaving out the gain runs (18 % of the bench) is the only change that was kept. With
``TUNING_GAIN=1`` (run cost-tuning-gain-tt-1) the bench printed every figure of cost-tuning-tt-1,
the gains included, in 2.81 CPU-minutes. Without the gain runs the bench read f_low 1.8972 and
2.2928 GHz, f_high 6.2865 and 8.6040 GHz and overlap 63.07 and 58.27 % at ss and ff (runs
cost-tuning-ss-1 and cost-tuning-ff-1), in 2.10 and 2.52 CPU-minutes.

- Every run's three operating points fail their plain iterations and converge by dynamic gmin
  stepping. Skipping the plain iterations (``option noopiter``) gained nothing measurable and
  moved two periods by 0.003 %.
- At tt the slowest point (band 0 at 0.20 V) sees five periods between the 3.5 ns settle and
  the end of the run, and the fastest 18. Stopping each run five periods of the band below
  after the settle, so that it still holds at least four, saved 12 %. It moved periods by up to
  0.013 %, f_high by 1 MHz and the overlap by 0.15 points, so it was not kept.
- Each run's time points all sit at the 2 ps largest step. A 4 ps step saved 31 %, but it moved
  f_high by 0.65 %, more than the bench's own settling check allows (0.1 %).

Duty
----

The bench places every one of its 30 seeds at 4.8 GHz by its own band search and VCTRL secant,
about 2.1 probe runs of 3.2 ns and one measuring run of 6.5 ns a seed, every time point at the
2 ps largest step. The operating point of every run at tt failed 500 plain iterations and
50 gmin steps, and converged by source stepping. In a probe run (seed01_b07 of cost-duty-tt-1,
with ``rusage all``) that took 1,171 of the run's 7,115 iterations.

=======================  ======  ==============================  ========  ========  ===========
run                      corner  change                          duty_min  duty_max  cpu_minutes
=======================  ======  ==============================  ========  ========  ===========
cost-duty-tt-1           tt      none                            48.675    51.258    4.83
cost-duty-tt-2           tt      source stepping at once         48.675    51.258    4.18
cost-duty-ss-1           ss      none                            48.144    50.376    4.67
cost-duty-ss-2           ss      source stepping at once         48.144    50.376    4.01
cost-duty-ff-1           ff      none                            48.878    51.689    5.07
cost-duty-ff-2           ff      source stepping at once         48.878    51.689    4.55
cost-duty-count-tt-1     tt      as tt-2, ten periods measured   48.676    51.259    3.64
cost-duty-step4-tt-1     tt      4 ps largest step               48.650    51.213    2.97
=======================  ======  ==============================  ========  ========  ===========

Each run of the bench now goes straight to source stepping (``option noopiter gminsteps=0``
under the deck's ``quickop``), and a run that fails that way is made again with the whole
sequence. In the probe run above its operating point then took 68 iterations in place of 1,171,
and FB and CLKOUT moved by less than 1 uV. At each corner every figure the bench prints and
every seed's line in its log are as before, no run needed the second try, and the bench took
14 % (tt and ss) and 10 % (ff) less CPU. Seed 24 in band 5 at ff, which the deck's comment names
as needing the longer gmin stepping, also converged by source stepping after its gmin steps had
failed (cost-duty-ff-1). The deck keeps those options for the second try.

A measuring run that stops 10.5 periods of 4.8 GHz after the settle, in place of 19 periods,
saved 13 % more. It moved duty_min and duty_max by 0.001 points, each seed's CLKOUT duty by up to
0.004 points and its frequency by up to 0.04 %. That is within the 0.01 points to which the bench
takes the duty to be settled, but the figures are not the same and the drift check would judge
a shorter window, so it was not kept.

The 4 ps step saved 38 % but moved duty_max by 0.045 points, more than the 0.01 points to which
the measuring run is settled, so it was not kept. Fewer ngspice invocations would save little:
ngspice starts and reads the corner's models in 0.01 s, against 2 to 7 s a run.

Where the budget stands
-----------------------

=========  ==================  ===================================
bench      CPU-minutes         runs
=========  ==================  ===================================
divider    4.3, 4.2, 4.1       cost-divider-tt-1, -ss-1, -ff-1
tuning     2.3, 2.1, 2.5       cost-tuning-tt-2, -ss-1, -ff-1
duty       4.2, 4.0, 4.6       cost-duty-tt-2, -ss-2, -ff-2
=========  ==================  ===================================

The divider takes 12.7 CPU-minutes over the three corners against its 12, measured beside other
work. With lockwindow at 2.2 a corner, tuning, duty and lockwindow take about 26 over three
corners against their 14. Before these changes they took about 30 (the duty runs without source
stepping at once, and the tuning gain runs taken as 18 % of the bench at ss and ff as at tt).
The levers that were not kept (a larger step, fewer periods a run) would close part of that gap,
but each moves a judged figure.
