Detector and pump give more charge per picosecond near lock
===========================================================

The first fit took the pump current from the pump alone (UP and DN pulses of 300 ps into a held
VCTRL): 20 uA at 4.0 GHz, trim 1, at tt. The detector sweep (detector and pump, REF and FB from
ring stages, the error stepped 2 ps a window) gave 33 to 35 uA of charge per picosecond of error
near zero, and about 20 uA beyond 12 ps. Near lock the earlier pulse widens by more than the
error (at +5.6 ps UP is 7 ps longer than DN, at -6.8 ps DN is 9.4 ps longer than UP), so a model
with pulses exactly the error apart and the pump's current had 40 % too little gain in lock, and
one scaled to the gain near lock had 40 % too much current when pulling in.

The detector model now widens the earlier pulse by a further (DET_GAIN - 1) times the error, up
to DET_GAIN_SPAN_PS, and the fit takes the current, the mismatch of UP against DN, DET_GAIN and
the span from one least-squares fit of the charge per window against the error, short of the
errors where the DN bound takes over. At tt this gave 20.2 uA, a mismatch of -6.5 %, DET_GAIN
1.68 and a span of 12.3 ps, with a largest misfit of 0.03 fC on charges up to 0.6 fC (schematic,
detector sweep of the compare bench's development run at tt). The loop gain and the integral
bandwidth of the model bench use the current times DET_GAIN.

The pump's own mismatch from 300 ps pulses with both switches on was +6.6 % at tt and -32 % at
ff with the first-cut pump, because its matching amplifier slews during a long pulse; the fit no
longer uses that figure.
