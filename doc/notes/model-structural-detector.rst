Structural detector model fitted with the ring running
======================================================

Failing case
------------

The compare bench missed its 20 % at ff: the model's VCTRL deviation after the 20 ps reference
step was 24 % larger than the transistors' (1.789 against 1.448 mV, 23.53 %, compare bench, ff,
schematic, run ``build/signoff/model-compare-ff-e``). The model's detector was a table of the
net width of UP over DN in straight pieces between knots 8 ps apart, fitted with the ring stopped
and SEL from ideal inverters. At ff the point where the later pulse vanishes fell between two
knots, where the straight piece overstates the convex curve, and the step lands near that point.
The same model's ERR was 1 only when the two starts lay more than W apart, sampled when the later
one started, so a REF later than the DN bound plus W read ERR = 0 (design review, finding V1),
and a window in which neither edge started kept the ERR of the window before (pending item
detector-model-no-start).

Cause
-----

Two things were wrong. The table had to carry the whole shape, including the kink where the later
pulse is clipped, so its accuracy depended on where the kink fell against the knots. And the fit
did not see the detector as the loop does. With the ring running, injection pulls the ring, so
a window's error is not the REF step that made it. In development runs of the new fit on the
present circuits (tt, 4.0 GHz, schematic, ``build/dev/tt40``) the error moved by -1.18 ps a
picosecond of step, the window after the aligning one landed 15 ps away from the others, and a
DN that ran alone to its 52 ps bound gave the charge of 59 ps of the model's current, which a
bound taken from the DN width left as a misfit of 8 ps. On the merged circuits (development run
of make fit at ss, stopped after its 3.2 GHz passes, extracted to ``build/dev/ss_3.2.pkl``,
schematic) the error followed a late REF less and less: steps of 30 to 41 ps all gave errors
between -22.5 and -23.2 ps, so a placement from one straight line left the interval from -28 to
-24 ps empty after four passes. In the same run the window after the aligning one was 89 ps off,
and a REF already high when SEL rose gave UP alone with ERR = 1, because the new detector holds
such a REF.
The first make fit on the merged circuits with steps interpolated on the measured errors still
failed at tt (``build/signoff/fit-tt``, schematic): at 4.8 GHz its filling passes repeated a step
of 22.3 ps that landed at -14.0 ps after an unstepped window, where the same step had been
expected near -18 ps from windows that followed a large swing, so the interval from -20 to -16 ps
stayed empty ("4.8 GHz: no detector window between -20 and -16 ps"). At ff the same happened at
3.2 GHz for -24 to -20 ps. At ss the same fit stopped with the intervals from -24 to -20 and -8
to -4 ps empty at 4.0 GHz.

Once every interval was filled, the fit at ss still could not finish (``build/signoff/fit-ss-held``,
schematic, stopped by hand in its last filling pass at 4.0 GHz). No window with REF early set
ERR. The early windows cleared it up to 31.6 ps, and every window aimed further out had its REF
before SEL's rise, with its error at the select lead of 37.8 ps. The fit looked for a window past
W on the early side and, finding none, aimed its filling windows ever further out on both sides
(late errors of -80 to -96 ps), which could never end.

Fix
---

The model is now structural: the earlier pulse lasts |e| plus the reset delay, the later one the
reset delay less a residual, clipped at zero, DN ends at its bound and the bound cuts UP. The
residual sits on knots 4 ps apart from -32 to 32 ps, and the kink comes from the clipping, so it
falls where the pulses put it. Reset delay, residual and gain are fitted at 3.2, 4.0 and 4.8 GHz
and interpolated on the ring's frequency, and the loop gain takes the detector's gain at the
loop's frequency. The DN bound is fitted on the charge of the windows where DN runs alone.

The fit runs on window.sp, the ring with its divider, reference buffer, detector and pump, VCTRL
held at each frequency's lock point and REF stepped a period at a time. It places its windows
from measured errors: a first pass of seven windows, then a pass whose steps are interpolated on
every window measured so far, then up to four filling passes. Two unstepped windows begin every
pass. A filling window follows an unstepped one, and its step is interpolated between the filling
windows before it, or taken along the secant of the nearest two, since only those share its
history. Each empty interval gets three filling windows a pass, aimed at its middle and 2.5 ps
either side, so that a miss of up to 4 ps still lands one inside. A window whose REF came before
SEL's rise neither places nor counts for W.

The fit needs a window within 4 ps of every knot within 24 ps, which is what the residual's least
squares needs to see each knot, and an interval left empty between two such knots is bridged by
the second-difference penalty. It stops with a message that names the knots without a window.
Where no early window sets ERR and the early windows clear it to within 8 ps of the select lead,
W on the early side is the lead, because any earlier REF is held and sets ERR. Otherwise a
missing W stops the fit as before.

With these changes make fit finished at all three corners (schematic). The sets at tt and ff
come from the runs ``build/signoff/fit-tt`` and ``build/signoff/fit-ff`` of the commit that
landed the model, where the filling windows filled -24 to -20 ps at ff and 3.2 GHz in the second
filling pass (-21.3 and -23.5 ps). The set at ss comes from the model bench's run
``build/signoff/fit-ss`` of the same fit code, where the filling windows did the same at 4.0 GHz
(-21.2 and -23.7 ps). That run took W on the early side as the select lead (38.6 ps, no early
window set ERR) and measured 42.1 ps on the late side.

ERR is set when SEL rises and cleared only when both edges start within W of each other, and a
window that opens on an input already high keeps it set, as the transistor detector does. A
saturated detector, a window with one start and a window with none therefore all read ERR = 1,
which closes detector-model-no-start. The logic bench's per-window ERR check follows the same
rule. The model's pulses agree with the fit's own equations to 1 fs at five frequencies in the
model's test (``tests/test_detector_model.py``).

With the structural sets the compare bench meets its 20 % at every corner: 10.6 % at tt, 4.82 %
at ss and 2.76 % at ff (runs ``build/signoff/sdet-compare-tt``, ``-ss`` and ``-ff``, the
transistor top against the model). At ff the top's peak deviation after the step is 1.100 mV
and the model's 1.077 mV, against 1.448 and 1.789 mV with the width table. The width table had
put the detector's gain near lock at ff at 1.49, and the structural fit gives 1.248 at 4.0 GHz
(1.249 at tt). The fit costs more than the old one: the model bench took 45.6, 55.8 and 53.3
CPU-minutes at tt, ss and ff (runs ``build/signoff/sdet-model-tt``, ``build/signoff/fit-ss`` and
``build/signoff/sdet-model-ff``), against 15 to 20 for the fit with the ring stopped, and 73 % of
the fit's ngspice time at ss went to the detector's ring runs. The model benches refitted the
committed sets with a fit_drift of 0 % at every corner (runs ``build/signoff/sdet-model-tt``,
``-ss`` and ``-ff``).
