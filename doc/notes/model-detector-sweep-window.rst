Detector sweep past the matched lock window
===========================================

The model bench's detector fit failed at tt and ss on the merged circuits with "ERR never sets
within the detector sweep" (runs fit-tt and fit-ss, schematic, started 21:00 UTC on the commit
that merged the matched lock window). The sweep placed REF from 38 ps late to 40 ps early of FB.
The matched window is 35 to 39 ps wide, so on the REF-late side no window of the sweep lay past
W: at tt ERR was clear at every point from -36.8 to +30.9 ps and set only from +33.9 ps
(REF early).

Fix: the sweep runs from 60 ps late to 60 ps early (model/fit.py, DETECTOR_FROM_PS and
DETECTOR_TO_PS), in the same 3 ps steps, so both sides of W lie inside it with 20 ps to spare at
every corner. The sweep has 41 windows in place of 27. The width table and its knots (8 ps over
+-32 ps) are unchanged; the structural detector model with 4 ps knots and its ring-running fit
are not on this design yet.
