Reference spur at tt: where the period pattern comes from
=========================================================

The first closed loop at tt gave -28.0 dBc against the specification's -35 dBc. Averaged over
the 32 held reference cycles of that lock run, the 16 FB periods that follow each injected edge
are (ps)::

    257.3 250.3 250.2 250.3 250.2 250.3 250.2 251.0 241.2 250.3 250.1 250.2 250.1 250.2 250.1 248.1

Two periods carry the spur. The ninth, 8.8 ps short, ends 2 ns after the injected edge, where
REF falls: with SEL low the mux's 120-fin REF devices are off only through their 16-fin select
devices, and REF's edge still couples into the mux output and its stack nodes. The first, 7.3 ps
long, follows the injected edge itself, whose sharp REF input (12 ps) drives the mux output at a
different time than the ring's own 40 ps edge would, while the loop aligns the two edges at the
mux inputs. Both are deterministic, so they repeat every reference cycle.

The mux now has its select devices next to OUT, and REF comes from starved replicas of a ring
stage. With those cells the lock bench gives -45.0 dBc at tt, -44.8 dBc at ss and -39.8 dBc at
ff (schematic, run folders ``build/signoff/loop-final-<corner>``). At tt the 16 periods now lie
within -0.57 to +0.39 ps of their mean, and the two periods above are -0.16 and -0.49 ps. What is
left at ss, where the first period is 2.46 ps short, is described in the note on lock at the
three corners.
