MODO coupling into a floating S1A
=================================

With the MODO pull-down device on top of the P device, MODO rising in the clock-high phase coupled
through its gate-drain capacitance into S1A, which floats low once A has fallen. S1A rose to
about 0.3 V and, with a long clock-high phase, slowly discharged the second stage. A single cell
then miscounted below about 3 GHz at ss, which is the range of the later cells in the chain. The
P device is now on top (its drain on S1A) and the MODO device at the bottom, so MODO only moves
the node inside the stack. The cell now divides correctly from 0.3 GHz upward at ss.
