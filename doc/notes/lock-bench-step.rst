Time step of the closed-loop runs
=================================

The lock bench runs the whole top with a largest time step of 1.5 ps at every corner. The rule
for a step is that no FB edge over ten reference cycles moves by more than 0.2 ps against a run
with a 1 ps step from the same start. At tt, 1.5 ps meets it. At ss and ff no step longer than
1 ps meets it, and 1 ps costs 25 to 29 s of CPU a cycle, which would put the ss run near 35
minutes. So ss and ff also take 1.5 ps, and the edges there move by more than the rule allows in
the first cycles, as explained below.

Each comparison starts near lock, with VCTRL at the corner's tuned value and REF 62 ps after the
first window opens, and runs ten reference cycles after injection is enabled (development script
``benches/dev/lock_step.py`` on the lock deck, schematic of the first loop, run folders
``build/loop/step-<corner>``). CPU times were taken with the machine fully loaded by other runs
and vary by about 15 % from run to run.

=======  ==========  ===============================  ===================
corner   step (ps)   largest edge move (ps)           CPU s per cycle
=======  ==========  ===============================  ===================
tt       1.0         reference                        24.7
tt       1.5         0.10                             20.0
tt       2.0         0.62 (0.17 in cycle 10)          13.4 to 16.7
tt       2.5         stopped at 20 ns
tt       3.0         stopped at 4 ns
ss       1.0         reference                        28.5
ss       1.5         0.55 (0.26 in cycle 10)          21.3
ss       2.0         1.00 (0.45 in cycle 10)          17.6
ff       1.0         reference                        24.7
ff       1.5         1.36 (0.04 in cycle 10)          20.4
ff       2.0         stopped at 16 ns
=======  ==========  ===============================  ===================

A longer step makes the free-running ring slightly fast, by 0.03 ps a period at tt and 2 ps and
by 0.06 ps a period at ff and 1.5 ps. Injection throws the accumulated phase away every cycle, so
the edges move most just before the injected edge, and the loop then trims VCTRL until the bias
is gone. At ff this took about seven cycles, and at ss it was still going on in the tenth. Each
figure of the lock bench is taken after settling, when the bias of the step is held in VCTRL
(a few tenths of a millivolt), not in the edges.

Stops on a divider control input
--------------------------------

Every stopped run above ends with "Timestep too small" on NSEL0, the static input of the first
divider cell, whose gate sits between two stacked devices of that cell. At tt it appears from a
2.5 ps step and at ff from 2 ps. The cures found in earlier development runs did not hold in the
closed loop at ff and 2 ps: a 100 ohm drive on the control inputs, a 10 kohm drive and
``xmu=0.45`` each still stopped on NSEL0 (runs ``step_2p00ps_100ohm``, ``step_2p00ps_10000ohm``
and ``step_2p00ps_1000ohm_xmu0p45`` in ``build/loop/step-ff``). The cure kept is the shorter step
of 1.5 ps, which the tt runs take as well, so no tt figure depends on a cure for ff alone.

At tt and 2 ps the 100 ohm drive moved the edges by at most 0.13 ps against the 1 kohm drive,
within the rule. The 10 kohm drive moved them by 1.8 ps in the first cycle, mostly because INJEN
rose more slowly through it. ``xmu=0.45`` had moved the free-running frequency at tt by 0.24 % in
an earlier development run.
