Lock from an empty C1
=====================

At power-up C1 is empty, and the plan had only ever started from a C1 precharged to PRESET_V.
Started from VCTRL = 0, the committed ss model failed 5 of 372 plan runs, and the mended preset
brings that to none.

Failing case
------------

We ran the model bench's plan (both sweeps, four and two reference phases, jitter on) from an
empty C1 and from C1 at the supply, on the committed ss parameter set, which was fitted on the
300 kOhm preset pair (PRESET_TAU_NS = 219 ns). Five runs from the empty C1 ended in FAIL: N = 16
at 260 MHz (phase 3), N = 17 at 240 MHz (phases 0 and 1), and N = 16 at 255 MHz in the 5 MHz
sweep (phases 0 and 1). Every run from the supply locked. This was a development run of
``model/plan_tb.sv`` in Verilator outside the sign-off, from the model, with the bench's own
plan functions (run ``plan-old-ss``, its folder not kept).

Cause
-----

PRESET holds VCTRL through the whole band search and is released only when the pump starts. With
a time constant of 219 ns, C1 is still tens of millivolts low when the first counts are taken,
so the search counts a slower ring than the one the kept band will give at PRESET_V. Near a band
edge the search then keeps a band that cannot reach the target once VCTRL has settled, and the
acquisition ends in FAIL.

Fix
---

PRESET now passes an 8-fin NMOS (nmos_lvt) from a 16 kOhm / 16 kOhm divider whose ends are
switched by PRESET, so the divider draws its 21 uA only while PRESET is high. The pass is an NMOS
alone, because a PMOS beside it leaked 0.5 nA onto VCTRL from its well with PRESET off, and slvt
pass devices raised the pump's idle leakage above that of the old pair. The new preset deck
(``model/decks/preset.sp``) settles C1 within 1 mV of PRESET_V in 58.8 ns from empty and 71.8 ns
from the supply at ss, against 80 ns, and the fit gives PRESET_TAU_NS = 15.3 ns and PRESET_V =
0.325 V.

With the fit of that run, the plan from both starts failed none of 372 runs, with a worst lock
time of 2.525 us (N = 16, 200 MHz, phase 0, C1 at the supply). The pump's idle leakage at the
4.0 GHz point is 0.0256 nA against 0.0278 nA of the old pair, and its currents by trim code are
unchanged. These are the model bench at ss on the schematic, run ``preset-model-ss2``, with
the fit on one ngspice process (13.7 minutes of CPU).

The preset deck at ff
---------------------

The first model bench run at ff with the preset deck stopped in the deck's first operating point
("Timestep too small" on the pump's CPENB), with reltol 1e-4, abstol 1e-12 and vntol 1e-6 (run
``fault-mirror-ff`` on the patched copy, schematic). With the pump deck's tolerances (1e-3,
1e-10 and 1e-5, which still resolve the 1 mV band) it converges at ff and gives PRESET_V =
0.364 V, PRESET_TAU_NS = 7.0 ns and settling in 24.2 and 31.4 ns, and at ss the same figures as
run ``preset-model-ss2`` within 0.1 ns (development runs of the preset fit on those runs' own
netlists, schematic; the ff netlist is the patched copy's, whose slip is in the up source, which
is off in this deck). The ss model bench run was made before this change.
