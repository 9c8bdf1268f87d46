Wire loads
==========

No analog block is drawn on ASAP7, so we study wire loads in place of layout. Every transistor
bench was run at tt, ss and ff with every wire load doubled (wscale = 2), using ``make wires``.
The runs are in ``build/wires/<bench>-<corner>``, and each run's header.spice sets wscale=2.0.
The 1x figures come from the whole CI run on a clean clone of commit 4231e3a (run folders
spec/<bench>/<corner>). The table ``doc/wire_loads.csv`` (written by benches/wires_table.py)
holds every row's figure and margin at 1x and 2x at each corner, with the run names. All figures
come from the schematic.

Rows whose 2x margin moves by more than a third or fails
---------------------------------------------------------

===================  ======  =============  =============  ===========================
row                  corner  1x (margin)    2x (margin)    run at 2x
===================  ======  =============  =============  ===========================
spur                 ss      -43.18 dBc     -38.2 dBc      lock-ss
                             (8.18 dB)      (3.2 dB)
spur                 tt      -46.69 (11.7)  -57.26 (22.3)  lock-tt
lock_residual        ss      2.407 ps       1.887 ps       lock-ss
divider              ss      0 errors       4 errors       divider-ss (exit 1)
model_agreement      ff      23.37 %        35.48 %        compare-ff (exit 1)
fit_drift            all     0 %            70 to 74 %     model-tt, -ss, -ff (exit 1)
===================  ======  =============  =============  ===========================

The spur at ss loses 5 dB of its margin. The first period after the injected edge is 3.88 ps
short at 2x against 2.75 ps at 1x, and this period sets the fundamental of the period pattern at
ss. At tt the same shortfall (1.5 ps against 0.42 ps) cancels the pattern where REF falls, so the
tt spur improves by a cancellation and not by design. The injection mux and reference buffer set
this row.

The divider at ss miscounts 4 of its cases at 6 GHz with doubled wires (f_max 0). The TSPC chain
(tspc23, retime) sets this row, and its 1 fF nets between cells (CK1 to CK3, MOD0) are the likely
cause. This is a binding row that fails at 2x, and it has not been mended.

fit_drift fails by construction. The committed parameter sets are 1x fits, and DIV_DELAY_PS moves
from 104 to 178 ps at tt. The detector's lock window W also widens (early REF 20.5 to 26.5 ps at
tt, 23.3 to 35.3 ps at ss), so it leaves the 12 to 25 ps that the detector was sized for.

model_agreement already misses at ff at 1x, and at 2x it is worse.

Rows the study does not reach
-----------------------------

The logic, firmware and flow rows are not wire-dependent. The ripple and offset rows have no
bench yet.
