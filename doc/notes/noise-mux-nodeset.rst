Noise budget: operating points of the always-driven mux
=======================================================

With the always-driven injection mux, the model bench's noise budget at ss and ff gave a random
jitter of 198 ps and 13,632 ps (runs fit-ss and fit-ff, schematic, 21:11 UTC). The impulse
sensitivity of N1 came out near 6e6 and the charge per rise of the stages near 1.6e8 fC, where
tt gave 1.2 and 16 fC. The stage deck holds every ring node at points of its cycle and solves an
operating point at each. It gives each inner net of a held cell a .nodeset near the rail of the
device that drives it. The new mux's inner nets FBINV and REFINV are inverter outputs, driven by a
p and an n device, and the rule guessed them at VDD, the wrong level for half the cycle. At ss and
ff gmin stepping then failed at some points (stage.log), and those points gave wrong currents.

Fix (model/noise.py, nodesets): a net that both a p and an n device drive gets no guess. The
noise budget alone, at the model bench's lock points, then gives 1.767 ps at ss (band 6, VCTRL
0.3753 V) and 1.99 ps at ff (band 3, VCTRL 0.3709 V) (model/noise.py --corner ss and ff with
--band and --vctrl, schematic; an estimate from simulated sensitivities and device noise).

Held points started from the running ring
-----------------------------------------

``make phase-noise`` at tt found band 4 and VCTRL 0.3788 V by its own tuning and then stopped
with "the sensitivities give a gain of -228227.522 GHz/V" (``model/noise.py --corner tt`` on
commit 6cf38b3 in a clean checkout, run folder ``build/noise/tt/noise``, schematic). From the
rule's guesses, Newton settled at held points 7 and 21 on solutions with -7.4e6 A and -6.2e6 A
in N1's source and VBP gains of -8.5e7 and 9.7e6, where no other point's gain exceeds 21. The
log showed nothing wrong there, since neither point needed stepping. The same code with
``--band 4 --vctrl 0.3788`` passed (gain ratio 1.081, 1.90 ps), because the tuned VCTRL of
0.378774 V moves the sampled instants a little. At the model bench's lock points the rule's
guesses also left 4, 5 and 3 points (tt, ss, ff) to source stepping after spice3 gmin stepping
had failed, and source stepping found the right operating point there.

The stage deck now takes no level by rule. Before the held points are solved, the five stages
are driven through the last three cycles of the free-running ring: N1 to FB, VBN and VBP replay
the unkicked waveforms of the sensitivity run as piecewise-linear sources, and the sampled cycle
is the last of the three (``model/decks/noise_trace.sp``, started at 0 V with uic, so no
operating point is solved there). Every one of the 26 inner nets of the mux and the inverters
then carries the level that the running ring leaves on it, and its voltage at each of the 64
instants is that point's .nodeset. Because ngspice can't change a .nodeset between the analyses
of one run, each point is its own short run (``model/decks/noise_point.sp``, the held stages with the
levels as parameters; the earlier deck ``benches/noise_stage.sp`` is removed). A held point with a node current above
10 mA stops the budget, because a held stage carries about 0.35 mA at most. The band DAC deck
holds the stages at static logic levels and keeps the rule's guesses.

With the traced guesses no point needs gmin or source stepping at any of the settings below, and
the inner nets move by at most 5.7 mV from the second traced cycle to the third. The script
prints both checks after the kick summary. The figures at the lock points are the same as with
the rule to the digits printed. Each column is one run outside signoff (schematic, an estimate
from simulated sensitivities and device noise, run folder ``build/noise/CORNER/noise``):
``make phase-noise`` in the first column and ``model/noise.py --corner CORNER --band --vctrl`` in
the others. The rule's runs are of commit 6cf38b3 in a clean checkout, the trace's of this fix.

===================================  ===============  ===============  ===============  ===============  ===============
setting                              tt, own tuning   tt, 4, 0.3788 V  tt, 4, 0.3832 V  ss, 6, 0.3753 V  ff, 3, 0.3709 V
===================================  ===============  ===============  ===============  ===============  ===============
random jitter, rule (ps rms)         stopped          1.90             1.889            1.767            1.99
random jitter, trace (ps rms)        1.896            1.90             1.889            1.767            1.99
ISF's gain over the measured, rule   negative         1.081            1.102            1.055            1.034
ISF's gain over the measured, trace  1.084            1.081            1.102            1.055            1.034
points stepped, rule                 1                0                4                5                3
points stepped, trace                0                0                0                0                0
CPU time of the budget, trace (s)    160              140              129              130              129
===================================  ===============  ===============  ===============  ===============  ===============

The trace run takes about 1 s and the 64 point runs about 2.5 s, against 8 to 11 s for the one
run of the rule's deck with its source stepping. ``make phase-noise`` now gives 1.896 ps and
-119.4 dBc/Hz at 1 MHz.
