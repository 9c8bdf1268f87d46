Uncovered reference locked at tt in the firmware bench
======================================================

In the firmware bench's development runs (``build/signoff/firmware-dev``, model) the tt set's
uncovered_high case failed. The reference was 383.84 MHz with N = 19, two band steps above band 15
at the preset voltage, as the logic bench places it. ``brimdll_lock`` returned ``OK`` instead of
``NO_BAND``, STATUS read 01, and the model reported the line beyond its band 15 table (7.258 GHz)
and VCTRL at the pump's compliance limit (0.615 V).

A copy of the harness that printed the sequencer's counts (development build, not committed) gave
61 on band 15 and 58 on band 14 over 64 reference cycles. One band step was then taken as 3
counts, and band 15 lay 3 counts from 64, which the fail test ("further than one band step")
passes. The loop was released, and the ring's error per reference cycle at the compliance limit
stayed inside the lock window, so LOCK rose. The expected counts are 60.2 and 58.4, so two
rounding errors of one count in the same direction hide the two-step margin. The same case passes
when it runs alone or after the search cases, with counts of 60 and 58, and it passed in the logic
bench. The relock cases that run before it here leave the reference at another phase against
the count window.

The fail test belongs to the logic, so nothing was changed in the firmware or the bench. The
sequencer now counts an end band once more over 128 cycles before it judges it
(``logic-end-band-confirm.rst``), and the case passes at every set (run firmware-confirm).
