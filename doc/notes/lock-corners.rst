Lock at tt, ss and ff
=====================

The lock bench tunes its own band and VCTRL for 4.0 GHz, starts the ring slow with VCTRL 5 % of
the fine range (15 mV) below the tuned value, and places the first reference edge 100 ps before
the first select window opens. It uses both offsets of the plan together. The saturated window
then pulls the ring in, the detector captures it, and the pump settles VCTRL. The figures are
taken over the last 32 reference cycles.

The plan's loop gain G is read two ways. ``loop_gain`` fits e[k+1] = (1 - G) e[k] to the final
approach of the detector error. ``integral_gain`` is N Kvco Icp / (C1 fout^2) with the pump's
VCTRL step per picosecond of error measured over the same cycles and Kvco from the bench's own
tuning. The two agree only where the approach is a single exponential, which is not always the
case (see below).

First runs, first mux and reference buffer
------------------------------------------

Schematic of the first loop with the mirrored pump, 2 ps step at tt and ss and 1.5 ps at ff
(run folders ``build/signoff/loop-lock-<corner>``, one tuning run at a time, machine loaded).

====================  ========  ========  ========
figure                tt        ss        ff
====================  ========  ========  ========
residual (ps)         0.16      2.00      0.72
spur (dBc)            -27.1     -23.7     -28.9
power (mW)            0.654     0.585     0.783
settle (ns)           72        108       44
loop_gain             0.148     0.314     0.310
integral_gain         0.110     0.078     0.202
largest period dev.   -8.95     -9.68     -8.59
run time (min)        18.8      20.9      22.6
s a cycle             14.9      13.6      18.5
====================  ========  ========  ========

The loop locked at every corner, and the spur row failed at every corner on the pattern that the
spur note describes, the first period after the injected edge 8.5 to 9.6 ps long and the ninth,
where REF falls, 8.6 to 9.7 ps short. At ss the error settled to a static +1.85 ps.

At ss the first-order fit read 0.31 because the capture itself (30.7, 14.8 and 7.9 ps) falls
much faster than the final approach. Cycle by cycle from 6 ps down, the error at ss fell by 11 to
13 %, close to ``integral_gain``. At tt the share rose from 11 % at 18 ps to 25 to 30 % below
2 ps, and at ff the error overshot to -1.78 ps from +17.9 ps before settling at -0.72 ps. The
pump's step per picosecond stayed within 0.042 to 0.057 mV over the whole approach at tt and ss,
so the pump is linear and the change lies in how the ring answers VCTRL. At ff the error kept
falling for two cycles after VCTRL had stopped rising, so part of the ring's answer comes a cycle
late.

Second runs, repaired mux, reference buffer and band DAC
--------------------------------------------------------

Schematic with the mux whose select devices sit next to OUT, REF from starved ring-stage
replicas, and the band DAC with hold capacitors on VBN and VBP. The step was 1.5 ps at tt and ss
(run folders ``build/signoff/loop-lock2-<corner>``). The ff run at 1.5 ps stopped at 132 ns with
"Timestep too small" on NSEL0, the failure the step note describes, and was run again at 1 ps
(``build/signoff/loop-lock3-ff``). Tuning ran one point at a time and the machine was loaded.

====================  ========  ========  ========
figure                tt        ss        ff
====================  ========  ========  ========
step (ps)             1.5       1.5       1.0
cycles                60        75        48
residual (ps)         1.10      1.90      1.45
spur (dBc)            -45.0     -44.8     -39.8
power (mW)            0.705     0.626     0.848
settle (ns)           92        144       52
loop_gain             0.097     0.064     0.188
integral_gain         0.109     0.075     0.208
largest period dev.   -0.57     -2.44     +0.98
run time (min)        24.6      27.8      27.3
tuning (min)          6.7       5.8       7.2
s a cycle             17.6      17.3      24.6
====================  ========  ========  ========

The spur row is met at every corner. At tt and ff every one of the 16 periods lies within 1 ps
of their mean. At ss the period after the injected edge is 2.4 ps short and the last one 0.7 ps
long, so the 1 ps budget of the period pattern is missed there even though the spur is met.

After capture the approach is now a single exponential at tt and ss. From one cycle to the next
the change of the error shrinks by a steady 10 % at tt, 6 % at ss and 18 to 24 % at ff, which is
G read without knowing the final value. The held cycles at tt and ss still lie on that approach.
Extrapolated, the error ends near -1.2 ps at tt and near 0 at ss, so the residual of 1.10 ps at
tt is mostly a static offset and the 1.90 ps at ss is the tail of the approach. At ff it has
settled at -1.45 ps.

G from the settling lies within 0.058 to 0.195 at every corner, 0.097 at tt against the target
of 0.10, with 10 % to spare at ss and 3.5 % at ff. G from the pump's step and the tuned Kvco is
0.208 at ff, above the range. The ratio of ff to ss is 2.9 by either reading, against 3.4 for the
range, so no single C1 gives both ends much margin. C1 stays 0.6 pF, which keeps tt on target and
both ends within the range by the settling reading.

Final runs
----------

The same cells and bench settings, after the held-window change described under the late side
(run folders ``build/signoff/loop-final-<corner>``, three corners side by side, each tuning one
point at a time, machine loaded). The figures repeat the second runs, since the runs are
deterministic, except for the period pattern, which now averages 30 held windows, and the run
times. ``doc/lock_tt.png`` is drawn from the tt run.

========================  ========  ========  ========
figure                    tt        ss        ff
========================  ========  ========  ========
band                      4         6         3
VCTRL at lock (V)         0.369     0.398     0.351
Kvco (GHz/V)              2.69      2.08      3.22
residual (ps)             1.10      1.90      1.45
spur (dBc)                -45.0     -44.8     -39.8
power (mW)                0.705     0.626     0.848
settle (ns)               92        144       52
loop_gain                 0.097     0.064     0.188
integral_gain             0.109     0.075     0.208
largest period dev. (ps)  -0.57     -2.46     +0.97
stretch (ps)              -1.65     -3.61     +1.20
SEL rise after FB fall    85.3      97.0      79.1
SEL rise before edges     41.5      30.5      47.8
SEL fall after edges      85.0      89.9      81.1
SEL fall before FB fall   36.4      28.4      41.5
ERR set in held cycles    0         0         0
run time (min)            25.1      27.9      30.2
tuning and start (min)    7.2       4.4       6.5
s a cycle                 17.6      18.5      29.1
========================  ========  ========  ========

The window margins are in ps and each is the smallest over the held windows. The 16 period
deviations (ps, period 0 starts at the edge the detector compares):

======  =====  =====  =====  =====  =====  =====  =====  =====
corner  0      1      2      3      4      5      6      7
======  =====  =====  =====  =====  =====  =====  =====  =====
tt      -0.16  0.20   0.05   0.13   0.00   0.09   -0.05  -0.57
ss      -2.46  0.25   0.15   0.23   0.13   0.20   0.11   -0.23
ff      0.97   0.30   0.07   0.15   -0.06  0.04   -0.14  -0.81
======  =====  =====  =====  =====  =====  =====  =====  =====

======  =====  =====  =====  =====  =====  =====  =====  =====
corner  8      9      10     11     12     13     14     15
======  =====  =====  =====  =====  =====  =====  =====  =====
tt      -0.49  0.20   0.05   0.13   -0.01  0.09   -0.03  0.39
ss      -0.12  0.25   0.15   0.22   0.13   0.21   0.12   0.68
ff      -0.77  0.30   0.06   0.13   -0.07  0.03   -0.18  -0.04
======  =====  =====  =====  =====  =====  =====  =====  =====

At ss the first period is 2.46 ps short of the mean, over the 1 ps budget. That period starts
at the FB edge the detector compares and ends at the first FB edge that the REF edge makes
through the mux. Over the held windows the detector error averaged +0.81 ps at ss (FB after
REF), which shortens it by as much, and the rest, about 1.65 ps, is REF passing the mux faster
than FB would. Read the same way, REF is faster by about 0.75 ps at tt (error -0.59 ps) and
0.27 ps at ff (error -1.24 ps). The detector's own offset at ss (+0.39 ps in its development
deck) is part of that error.

The ff run took 30.2 minutes, just over the 30-minute bound, with its closed loop at
29.1 s a cycle against 24.6 s in the second run on the same deck, so the machine's load set the
difference.

From the late side
------------------

With ``LOCK_SIDE=late`` (``make lock-late``) the ring starts fast, VCTRL 15 mV above the tuned
value, and the first reference edge comes 100 ps after the first window closes. At tt on the
repaired cells the error of the second window was -35 ps, and the loop settled from below, on
its way to the same -1.2 ps as from the early side.

The first such run (``build/signoff/lock-late-tt-first``) printed no period pattern. The bench
took the held windows up to half a reference cycle before the end of the run, and from the late
side the last of them was not followed by its 16 periods. The held windows now end a cycle and
a quarter before the end, and the run was repeated (``build/signoff/lock-late-tt``, 1.5 ps step,
20.7 minutes). Its rows are all met:

=======================  ===========
figure                   late, tt
=======================  ===========
residual (ps)            2.75
spur (dBc)               -40.2
power (mW)               0.705
settle (ns)              108
loop_gain                0.103
integral_gain            0.106
largest period dev.      +0.97
stretch (ps)             +2.10
=======================  ===========

The residual is within 0.25 ps of its limit because the held cycles still lie on the approach
(-2.75 ps at their start, -1.22 ps at their end). The first period after the injected edge is
1 ps longer than from the early side, which takes 5 dB off the spur.
