Counter slip at an early reference
==================================

Failing case
------------

The lock bench at ss with doubled wires (development run integ-lock-ss-2x, schematic) locked, with
a residual of 0.814 ps, but gave no settling time: its first two errors shared one REF rise, so the
settling reader refused the times. The CI run of commit 424f109 failed the same way at ff, with
the wires at 1x, on another machine. The whole CI run of commit 93846a5 here gave a settling time
at ff.

Cause
-----

The lock bench starts with REF 100 ps outside the window, so that the detector must pull in from a
saturated start. On the early side REF is already high when the window opens. The mux then passes
REF's level at SEL's rise, through its pass gate alone, about 35 ps before FB's own edge. That edge
runs round the ring and ends FB's high phase early: in integ-lock-ss-2x FB was high for 57 ps
instead of about 125 ps. The counter took that short phase as a count and opened a second window
one ring period after the first, at 5.550 ns after 5.365 ns. REF was still high, so the second
window injected again. From then on the counter counted whole ratios, one ring period earlier.
This happens only while REF is early by more than the window's lead. Once the loop has pulled in,
REF rises inside the window and the phases are whole. The run locked with the usual settling.

Fix
---

The lock bench now keeps one window for each REF rise. A window that opens less than half a
reference period after the window before it is a slip of the counter, so it is left out of the
error list. The bench prints counter_slips. A slip in the held cycles fails the bench, since a
locked loop must count whole ratios (lockmeas.counter_slips, tests/test_lockmeas.py).

The design is not changed. A slip moves the counter's phase against the ring by one period while
the loop is still pulling in. The next window then compares a different ring edge with REF, which
the loop takes as one more step of its acquisition. A counter that ignored such a short phase
would need a faster first cell or a shorter window lead. The first costs power in every cycle. The
second eats into the select-window margins.

The lock bench, run again at ss with doubled wires (run slip-lock-ss-2x, schematic, 21.3
minutes), printed counter_slips = 1 and settled in 120 ns. The residual was 0.814 ps, the spur
-40.42 dBc and the power 0.668 mW, as in integ-lock-ss-2x.
