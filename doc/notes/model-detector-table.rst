Detector charge as a width table
================================

The fit took the detector and pump as Q0 + I (1 +- m/2) (e + (g - 1) clip(e, -s, s)), fitted to
the windows of the detector sweep from the lock window's early side on. On the pump mirrored
from the ring's bias and the level detector, the charge per window scattered by about 0.05 fC
from window to window at tt (2 ps of width at the pump's 21.3 uA). Which windows the fit kept
depended on W, which itself moves in steps of one window. With the windows from -13.5 ps on,
the fit gave m = +3.7 %, g = 1.57 and I = 25.1 uA; with one more window, from -15 ps, it gave
m = -15.9 %, g = 1.36 and I = 29.1 uA (model bench, tt, schematic, run folder
``build/signoff/model-tt-a``). A small change in any block could therefore move the loop gain by
15 % and the fit_drift row far beyond its 5 %.

The same sweep at a 0.5 ps largest step gave the same charges within 0.003 fC, so the scatter
was not the solver's. It came from the deck's windows, 0.5 ns apart, where the pump had not
recovered from the window before: with a window every 4 ns, as in the loop, the charge falls on
a smooth curve (development runs of the detector deck at tt, ``build/model/dev_det2``).

The compare bench's first run on the new pump (tt, ``build/signoff/model-compare-tt-a``) showed
three more things that the fit had to follow. A 20 ps step lands at about -25 ps, where the
transistor pair's later pulse (UP) shrinks to nothing and the charge grows much faster than the
error: the old fit, which left out the windows beyond -W, gave the model 0.88 mV of VCTRL for the
step against the top's 1.93 mV. REF's buffer is slowed by up to 4 ps when REF and FB lie apart,
so REF's edge at the detector moved by 4 ps more than the step, while the mux's injected edge
kept its place against REFIN. And the earlier pulse (DN) is held to its bound of about 56 ps, so
a model that made the width only by lengthening the earlier pulse could not reach it.

The detector model now takes a table of the width by which UP outlasts DN against the error,
fitted as a straight-line spline with points every 8 ps from -32 to 32 ps by least squares over
every window of a sweep from about -35 to 40 ps, in the pump's own current at 4.0 GHz. REF comes
through the reference buffer, and errors count from REFIN plus the buffer's delay with REF and
FB together. The mismatch, the injected charge and the sag in long pulses are all in the table,
so the pump model has no mismatch of its own, and the loop settles at the table's zero. The
model makes the width as the transistors do, by shortening the later pulse. With these changes
the model's VCTRL moved by 1.63 mV for the step against the top's 1.93 mV (model side replayed
on the same top run with a development sweep, tt).

On the repaired mux, reference buffer and band DAC REF's buffer moves by only 1.5 ps over the
sweep at tt, and the table crosses zero at -1.3 ps. The compare bench's first run on those cells
(tt, ``build/signoff/model-compare-tt-c``) read 45 %: the top, which does not start fully
settled, kept drifting after the step, and its VCTRL without a step would have moved by
-0.56 mV over the 32 cycles against a step of 0.83 mV. The bench now runs the top with and
without the step from the same start and compares the difference, and the model does the same.
It then read 10.7 %, the largest difference in the first cycle after the step (0.74 mV in the
model against 0.83 mV), with the two deviations within 0.03 mV of each other from the third
cycle on (compare bench, tt, schematic, ``build/signoff/model-compare-tt-d``).

Two fits on unchanged cells gave the same parameter set to the last printed digit (model bench,
tt, run folders ``build/signoff/model-tt-a`` and ``model-tt-b``), so the fit repeats itself. The
drift row measures the distance to the committed set, and it is large whenever that set was made
on other cells: 61 % (in DET_OFFSET_PS) against a set fitted before the pump was mirrored from the
ring's bias, and 98 % (in REF_DELAY_PS) against the hand-entered set. A reading of 131 % was
not reproduced. The committed sets must therefore be fitted again whenever a cell changes.
