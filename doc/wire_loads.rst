Wire loads
==========

No analog block is drawn on ASAP7, so the layout step of brimdll is a study of its wire loads.
Every leaf's internal nets carry 0.15 fF and every net between blocks 1 fF, both times wscale and
cspread. ``make wires`` runs every transistor bench (tuning, divider, lock, duty, model and
compare) at tt, ss and ff with wscale = 2, by ``signoff sim`` with ``--at wscale=2``, in
``build/wires/<bench>-<corner>``, and ``benches/wires_table.py`` writes ``doc/wire_loads.csv``
from those runs. The 1x figures come from the whole CI run on a clean clone of commit 4231e3a
(run folders ``spec/<bench>/<corner>`` of that sign-off run), which has the same circuit as the
2x runs. Every figure comes from the schematic; the model rows come from the model bench's fresh
fit at 2x, and the jitter is an estimate from simulated sensitivities and device noise.

Margins
-------

A margin is the distance from the limit in the row's unit (dB for the spur), positive when the
row is met. The table holds every row at every corner; the figures are those of
``doc/wire_loads.csv``.

==================  ======  ==========  ===============  ================  ==========  ====================
row                 corner  limit       1x (margin)      2x (margin)       2x run      2x
==================  ======  ==========  ===============  ================  ==========  ====================
f_low               tt      <= 3.2 GHz  2.1382 (1.0618)  2.0456 (1.1544)   tuning-tt   met
f_low               ss      <= 3.2 GHz  1.9228 (1.2772)  1.817 (1.383)     tuning-ss   met
f_low               ff      <= 3.2 GHz  2.3247 (0.8753)  2.2522 (0.9478)   tuning-ff   met
f_high              tt      >= 4.8 GHz  7.0437 (2.2437)  6.7515 (1.9515)   tuning-tt   met
f_high              ss      >= 4.8 GHz  5.7537 (0.9537)  5.4505 (0.6505)   tuning-ss   met
f_high              ff      >= 4.8 GHz  8.1617 (3.3617)  7.9209 (3.1209)   tuning-ff   met
band_overlap        tt      >= 20 %     58.58 (38.58)    59.04 (39.04)     tuning-tt   met
band_overlap        ss      >= 20 %     63.28 (43.28)    63.27 (43.27)     tuning-ss   met
band_overlap        ff      >= 20 %     58.71 (38.71)    58.73 (38.73)     tuning-ff   met
lock_typical        tt      <= 3 ps     1.745 (1.255)    1.844 (1.156)     lock-tt     met
lock_residual       tt      <= 3 ps     1.745 (1.255)    1.844 (1.156)     lock-tt     met
lock_residual       ss      <= 3 ps     2.407 (0.593)    1.887 (1.113)     lock-ss     met, moved > 1/3
lock_residual       ff      <= 3 ps     1.443 (1.557)    1.62 (1.38)       lock-ff     met
spur                tt      <= -35 dBc  -46.69 (11.69)   -57.26 (22.26)    lock-tt     met, moved > 1/3
spur                ss      <= -35 dBc  -43.18 (8.18)    -38.2 (3.2)       lock-ss     met, moved > 1/3
spur                ff      <= -35 dBc  -40.23 (5.23)    -40.04 (5.04)     lock-ff     met
power               tt      <= 6 mW     0.705 (5.295)    0.73 (5.27)       lock-tt     met
power_stretch       tt      <= 4 mW     0.705 (3.295)    0.73 (3.27)       lock-tt     met
power_stretch       ss      <= 4 mW     0.626 (3.374)    0.654 (3.346)     lock-ss     met
power_stretch       ff      <= 4 mW     0.848 (3.152)    0.872 (3.128)     lock-ff     met
settle              tt      none ns     100              100               lock-tt     measured
settle              ss      none ns     160              140               lock-ss     measured
settle              ff      none ns     56               48                lock-ff     measured
duty_min            tt      >= 45 %     48.093 (3.093)   48.003 (3.003)    duty-tt     met
duty_min            ss      >= 45 %     47.069 (2.069)   46.879 (1.879)    duty-ss     met
duty_min            ff      >= 45 %     48.466 (3.466)   48.443 (3.443)    duty-ff     met
duty_max            tt      <= 55 %     50.535 (4.465)   50.372 (4.628)    duty-tt     met
duty_max            ss      <= 55 %     49.04 (5.96)     48.847 (6.153)    duty-ss     met
duty_max            ff      <= 55 %     51.36 (3.64)     51.296 (3.704)    duty-ff     met
divider             tt      <= 0        0 (0)            0 (0)             divider-tt  met
divider             ss      <= 0        0 (0)            4 (-4)            divider-ss  missed, moved > 1/3
divider             ff      <= 0        0 (0)            0 (0)             divider-ff  met
jitter              tt      <= 4 ps     1.8742 (2.1258)  1.797 (2.203)     model-tt    met
jitter              ss      <= 4 ps     1.6747 (2.3253)  1.5611 (2.4389)   model-ss    met
jitter              ff      <= 4 ps     1.9431 (2.0569)  1.9132 (2.0868)   model-ff    met
lock_time           tt      <= 3 us     2.315 (0.685)    2.385 (0.615)     model-tt    met
lock_time           ss      <= 3 us     2.385 (0.615)    2.205 (0.795)     model-ss    met
lock_time           ff      <= 3 us     2.275 (0.725)    2.205 (0.795)     model-ff    met
integral_bandwidth  tt      <= 10 MHz   4.679 (5.321)    4.919 (5.081)     model-tt    met
integral_bandwidth  ss      <= 10 MHz   3.149 (6.851)    3.384 (6.616)     model-ss    met
integral_bandwidth  ff      <= 10 MHz   9.555 (0.445)    9.528 (0.472)     model-ff    met
model_agreement     tt      <= 20 %     10.7 (9.3)       13.64 (6.36)      compare-tt  met
model_agreement     ss      <= 20 %     9.46 (10.54)     6.85 (13.15)      compare-ss  met
model_agreement     ff      <= 20 %     23.37 (-3.37)    35.48 (-15.48)    compare-ff  missed, moved > 1/3
fit_drift           tt      <= 5 %      0 (5)            70.554 (-65.554)  model-tt    missed, moved > 1/3
fit_drift           ss      <= 5 %      0 (5)            70.158 (-65.158)  model-ss    missed, moved > 1/3
fit_drift           ff      <= 5 %      0 (5)            74.232 (-69.232)  model-ff    missed, moved > 1/3
==================  ======  ==========  ===============  ================  ==========  ====================

The power row is set at tt alone, and the stretch row ``settle`` has no limit.

Margins that move by more than a third
--------------------------------------

The spur at ss loses 5 dB of its 8.2 dB. With doubled wires the first period after the injected
edge is 3.88 ps short of the 16 periods' mean, against 2.75 ps at 1x (lock-ss), and this period
sets the fundamental of the period pattern. At 1x that period's shortfall was traced to REF
passing the mux about 1.65 ps faster than FB (``doc/notes/lock-corners.rst``); which added wire
widens it at 2x has not been run down. At tt the spur improves to -57.3 dBc, but only because the same shortfall (1.5 ps against
0.42 ps) happens to cancel the pattern's deviation where REF falls; it is no gain in design. The
injection mux and the reference buffer set this row.

The lock residual at ss improves from 2.41 to 1.89 ps (lock-ss). Why it improves was not
studied; the residual is the largest detector error over the last 32 cycles, so a slower tail of
the settling at 1x is one candidate.

The divider fails at ss with doubled wires. In the run divider-ss the first cell no longer
divides by three at 6 GHz (N = 17 counted 16 and N = 19 counted 18) and the retime flop gives no
select pulse at any ratio, so the bench's highest counting input is 0. At 1x the chain counted up
to 8 GHz at ss against the 7.2 GHz that the plan asks of the first cell. The 1 fF wires on CK1 to
CK3 and MOD0, which load the first cell's output and the retime flop's data input at the slowest
corner, are the likely cause; no run has yet shown which net it is. This binding row is not
mended, and it stands on the pending list: the 1x figure does not stand in for it, because the doubled wires are the study's estimate
of a drawn chain.

The model agreement at ff goes from 23.4 to 35.5 %, against 20 %. It already misses at 1x, where
the model's deviation after the step is larger than the transistors' (the detector's gain near
lock is fitted higher at ff), and the doubled wires widen the gap.

The fit drift row of the project's own configuration fails at every corner by construction: the
committed parameter sets are fits at 1x, and the fresh fit at 2x differs by 70 to 74 % (the
divider's delay moves from 104 to 178 ps at tt). The model rows above use the fresh 2x fit.

Outside the rows, the detector's lock window W widens from 20.5 to 26.5 ps at tt and from 23.3
to 35.3 ps at ss (REF early), leaving the 12 to 25 ps that it was sized for at ss. Two select
window margins at ss shrink, the SEL rise before the edge from 30.1 to 20.8 ps and the SEL fall
before FB's fall from 28.4 to 19.2 ps, both still above 15 ps.

Rows the study does not reach
-----------------------------

The logic, firmware and flow rows do not depend on the analog wire loads. The ripple and offset
stretch rows have no bench yet, so they have no figure at either load.

Run times
---------

Wall-clock times of the 2x runs, with four to six runs sharing the machine:

=======  =========  =========  =========
bench    tt         ss         ff
=======  =========  =========  =========
tuning   3.1 min    2.9 min    3.2 min
divider  3.5 min    2.2 min    3.3 min
lock     15.8 min   18.9 min   19.3 min
duty     5.4 min    4.7 min    5.5 min
model    9.7 min    9.4 min    12.5 min
compare  7.7 min    7.3 min    14.4 min
=======  =========  =========  =========
