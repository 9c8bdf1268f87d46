Time step of the closed-loop runs
=================================

The lock bench runs the whole top with a largest time step of 1.5 ps at tt and ss and 1 ps at
ff. The rule for a step is that no FB edge over ten reference cycles moves by more than 0.2 ps
against a run with a 1 ps step from the same start. On the repaired cells no longer step meets
that rule at any corner, and a 1 ps step costs about 26 s of CPU a cycle, which would put the tt
and ss runs over 30 minutes. So tt and ss take 1.5 ps and break the rule in the first cycles, as
explained below, and ff takes 1 ps because longer steps stop there.

Each comparison starts near lock, with VCTRL at the corner's tuned value and REF 62 ps after the
first window opens, and runs ten reference cycles after injection is enabled (development script
``benches/dev/lock_step.py`` on the lock deck, schematic). The first loop's cells are in run
folders ``build/loop/step-<corner>``, the repaired mux, reference buffer and band DAC in
``build/loop/step2-<corner>``. CPU times were taken with the machine fully loaded by other runs
and vary by about 15 % from run to run.

=========  =======  ==========  ===============================  ===============
cells      corner   step (ps)   largest edge move (ps)           CPU s a cycle
=========  =======  ==========  ===============================  ===============
first      tt       1.0         reference                        24.7
first      tt       1.5         0.10                             20.0
first      tt       2.0         0.62 (0.17 in cycle 10)          13.4 to 16.7
first      tt       2.5         stopped at 20 ns
first      tt       3.0         stopped at 4 ns
first      ss       1.0         reference                        28.5
first      ss       1.5         0.55 (0.26 in cycle 10)          21.3
first      ss       2.0         1.00 (0.45 in cycle 10)          17.6
first      ff       1.0         reference                        24.7
first      ff       1.5         1.36 (0.04 in cycle 10)          20.4
first      ff       2.0         stopped at 16 ns
repaired   tt       1.0         reference                        25.9
repaired   tt       1.5         0.54 (0.14 in cycle 10)          18.1
repaired   ff       1.0         reference                        23.3
repaired   ff       1.5 [1]_    0.34 (0.03 in cycle 10)          17.5
=========  =======  ==========  ===============================  ===============

.. [1] With ``itl4=40``, which changes nothing while Newton converges within ten iterations.

A longer step makes the free-running ring slightly fast, by 0.02 to 0.06 ps a period. Injection
throws the accumulated phase away every cycle, so the edges move most just before the injected
edge, and the loop then trims VCTRL until the bias is gone. At ff this took about seven cycles,
and at tt and ss it was still going on in the tenth. Each figure of the lock bench is taken
after settling, when the bias of the step is held in VCTRL (a few tenths of a millivolt), not in
the edges, but the rule as written is not met at 1.5 ps.

Stops on a divider control input
--------------------------------

Every stopped run ends with "Timestep too small" on NSEL0, the static input of the first divider
cell. Its gate drives two devices of that cell, one of them a pmos in parallel with another
between two stack nodes, so its source and drain sit within a few millivolts of each other and
swap as the cell switches. At tt the stop appears from a 2.5 ps step and at ff from 2 ps. On the
repaired cells the ff lock run also stopped at 1.5 ps, at 132 ns (``build/signoff/loop-lock2-ff``).

None of the cures that held in earlier development runs holds in the closed loop at ff and 2 ps.
Each of these still stopped on NSEL0 within 36 ns (run folders ``build/loop/step-ff``,
``build/loop/step2-ff`` and ``build/loop/gear-ff``):

- a 100 ohm or a 10 kohm drive on the control inputs in place of 1 kohm;
- ``xmu=0.45``;
- ``itl4=40``, more Newton iterations before the step is cut;
- 5 fF on NSEL0 and NSEL1 (a deck variant);
- Gear integration of second order in place of the trapezoidal rule (at 2 ps and 1.5 ps).

The cure kept is therefore the 1 ps step at ff, the one cure of the first development runs that
changes no tt figure, since the tt run does not use it. At tt and 2 ps the 100 ohm drive moved
the edges by at most 0.13 ps against the 1 kohm drive, and the 10 kohm drive by 1.8 ps in the
first cycle, mostly because INJEN rose more slowly through it. ``xmu=0.45`` had moved the
free-running frequency at tt by 0.24 % in an earlier development run.
