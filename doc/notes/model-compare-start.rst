Starting the compare bench's top in lock
========================================

The first compare run at tt enabled injection at 4.0 ns, which is sixteen ring periods after the
start, and the retiming flop happened to be picking its cycle just then: INJEN rose while the
window node was high, SEL rose with it, and with REF low the mux held the ring for 4.5 ns until
the bench's late reference edge. The bench had taken that short window for the first one, placed
REF from it and stopped with no REF edge in a later window. The bench now takes a window only if
it opens at least half a period after INJEN and holds the ring's own edge within half a period,
and otherwise moves INJEN by two and a half periods and looks again. The model now opens such a
short window too, since its window runs whether injection is on or not and INJEN gates it.

The second run placed REF well, but the top's ring at the table's VCTRL for 4.0 GHz was 0.35 %
slow (see ``model-line-loads.rst``), and VCTRL rose by 5.6 mV over the 32 cycles after the step,
against about 0.6 mV that the step itself gives. A model started at its own 4.0 GHz would have
missed all of that settling. The model now starts with REF placed to give the top's first-window
error and from the VCTRL that gives the top's second-window error, found by a secant over short
Icarus runs, so it settles from the same phase and frequency error. With the line deck corrected
the top's second window showed -5.2 ps at tt, and the top's peak deviation was 2.2 mV (compare
bench, tt, schematic, the run of 02:02).
