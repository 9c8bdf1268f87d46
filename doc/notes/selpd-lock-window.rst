Lock window W spread over corners
=================================

The first lock window was a chain of four inverters after each flip-flop output. It gave W between
20 and 24 ps at tt, 12 to 16 ps at ff and over 28 ps at ss, because gate delay moves by a factor of
two between ss and ff, which is about the width of the allowed 12 to 25 ps range. We now make W
with a resistor (scaled by rspread) into a gate load and compare it against a matched chain that
has a pass gate in place of the resistor, so the gate delays cancel and only the RC part is left.
With 55 kOhm the schematic gave W of 20 to 22 ps at tt and ss and 18 to 20 ps at ff (dev bench
with REF and FB through inverter drivers); 47 kOhm is used to centre W near 18 ps.

An odd number of inverters in the delayed path also inverted the delayed pulse, so the arbiter
saw it high before the window and ERR stayed wrong. The delayed and matched paths now have two
inversions each.

With 47 kOhm the window was swept in 2 ps steps (schematic, selpd driving cpump, development
sweep run w1). ERR is 0 up to the first error and 1 from the second:

======  ===================  ===================  ==========
corner  REF early (ps)       REF late (ps)        W (ps)
======  ===================  ===================  ==========
tt      16 / 18              16 / 18              about 17
ss      18 / 20              18 / 20              about 19
ff      16 / 18              16 / 18              about 17
======  ===================  ===================  ==========

W lies within 12 to 25 ps at every corner. In the wider sweep (run s2) ERR is 0 at e = 0, -5,
+5 and plus or minus 10 ps (about W/2), and 1 at plus or minus 20 and 40 ps (about 2W) and with
REF 1 ns late, at all three corners.
