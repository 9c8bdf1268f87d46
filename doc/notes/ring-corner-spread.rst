Band 0 too fast at ff
=====================

The first band DAC took its unit current from a 1-fin pfet pair with its gate at VSS. That
current follows supply and process and was about 2.3 times larger at ff than at ss, so band 0 at
VCTRL = 0.20 V ran at 4.2 GHz at ff while band 15 at ss had margin to spare. Shrinking the offset
only moved the problem. 4.0 GHz then fell in band 0 at ff with nothing spare below, and the span
(1.5 to 9.3 GHz at tt) was far wider than the loop needs.

The unit current now comes from a Vgs / R reference (Nr1, Nr2, Rref with a start-up), and the
fine current is (VCTRL - Vgs) / Rf through an slvt device, with both resistors scaled by rspread.
A starved ring at a fixed bias current runs at nearly the same frequency at every corner, so the
spread of the reference is what is left. It is set mostly by rspread, which makes it about 1.7
times larger at ff than at ss. The frequency at a given code moves by 1.2 times (band 0) to 1.45
times (band 15) between ss and ff. Because Rf and Rref spread together, the fine range stays at
2.3 to 2.7 band steps at every corner.

A beta multiplier in weak inversion was also tried. Its current is proportional to absolute
temperature over R, which nearly cancels rspread at ss (hot) and ff (cold), but the two crossings
then spread by 2.8 times (ss cold low, ff hot high), and its fine range in band steps would move
with temperature. The Vgs / R reference was kept.
