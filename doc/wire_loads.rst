Wire loads
==========

No analog block is drawn on ASAP7, so the layout step of brimdll is a study of its wire loads.
Every leaf's internal nets carry 0.15 fF and every net between blocks 1 fF, both times wscale and
cspread. ``make wires`` runs every transistor bench (tuning, divider, lock, duty, model, compare,
offset, selwindow and ripple) at tt, ss and ff with wscale = 2, by ``signoff sim`` with
``--at wscale=2``, in ``build/wires/<bench>-<corner>``, and ``benches/wires_table.py`` writes
``doc/wire_loads.csv`` from those runs, taking met or missed from each run's own table. The
figures below come from ``make -j8 wires`` in a clean clone of commit 008fad3 after its whole CI
run (``make test``), which gave the 1x figures (run folders ``spec/<bench>/<corner>`` of that
sign-off run); the study took 57 minutes. The rows that the earlier study on commit 4231e3a also
made came out the same at both loads. Every figure comes from the schematic; the model rows come from the model bench's fresh
fit at 2x, and the jitter is an estimate from simulated sensitivities and device noise.
The divider and select-window rows at ss with doubled wires come from later runs of the mended
divider, named in the table.

Merged circuits at 2x
---------------------

The divider sized for doubled wires, the always-driven mux, the matched lock window and the
switched preset came after that study, and ``make wires`` has not been run again on them. Their
binding rows were run at ss (and ff for tuning) with wscale = 2 one bench at a time, schematic:

=====================================  ======  ===============  ==================  ======================
row                                    corner  limit            2x figure           run
=====================================  ======  ===============  ==================  ======================
f_low                                  ff      <= 3.2 GHz       2.2195 GHz          integ-tuning-ff-2x
f_high                                 ss      >= 4.8 GHz       5.9139 GHz          integ-tuning-ss-2x
band_overlap                           ss, ff  >= 20 %          63.07, 58.27 %      integ-tuning-ss-2x, -ff-2x
divider                                ss      0 errors         0, to 6 GHz         div-ss-2x
select-window margins (least)          ss      >= 15 ps         20.30 ps            selwindow-ss-2x
sel_stretch                            ss      <= 1 ps          1.646 ps, missed    selwindow-ss-2x
mux_skew                               ss      <= 0.5 ps        0.247 ps            mux-offset-ss-2x
spur_mismatch (stretch)                ss      <= -35 dBc       -28.88 dBc, missed  mux-offset-ss-2x
lock_window_min, lock_window_max       ss      25 to 50 ps      44.5 to 45.5 ps     lw-ss-w2
duty_min, duty_max                     ss      45 to 55 %       48.03 to 50.20 %    integ-duty-ss-2x
lock_residual                          ss      <= 3 ps          0.814 ps            slip-lock-ss-2x
spur                                   ss      <= -35 dBc       -40.42 dBc          slip-lock-ss-2x
power                                  ss      <= 6 mW          0.668 mW            slip-lock-ss-2x
=====================================  ======  ===============  ==================  ======================

The selwindow and divider runs were made on the divider's branch, the offset run on the mux's
and the lockwindow run on the window's, each before the other mends joined it. The first lock run at
ss with doubled wires (integ-lock-ss-2x) locked but ended without its settling figure: the
early reference's first window made the counter slip, so two windows shared one REF rise. The
lock bench now keeps one window a REF rise and counts the slip (``doc/notes/counter-slip-early-
reference.rst``). Run again as slip-lock-ss-2x, it gave the same residual, spur and power, one
counter slip and a settling time of 120 ns. The model, compare and ripple rows were not run at 2x on the merged circuits.

Margins
-------

A margin is the distance from the limit in the row's unit (dB for the spur), positive when the
row is met. The table holds every row at every corner; the figures are those of
``doc/wire_loads.csv``.

=======================  ======  ==========  ================  =================  ==============  ======================
row                      corner  limit       1x (margin)       2x (margin)        2x run          2x
=======================  ======  ==========  ================  =================  ==============  ======================
f_low                    tt      <= 3.2 GHz  2.1382 (1.0618)   2.0456 (1.1544)    tuning-tt       met
f_low                    ss      <= 3.2 GHz  1.9228 (1.2772)   1.817 (1.383)      tuning-ss       met
f_low                    ff      <= 3.2 GHz  2.3247 (0.8753)   2.2522 (0.9478)    tuning-ff       met
f_high                   tt      >= 4.8 GHz  7.0437 (2.2437)   6.7515 (1.9515)    tuning-tt       met
f_high                   ss      >= 4.8 GHz  5.7537 (0.9537)   5.4505 (0.6505)    tuning-ss       met
f_high                   ff      >= 4.8 GHz  8.1617 (3.3617)   7.9209 (3.1209)    tuning-ff       met
band_overlap             tt      >= 20 %     58.58 (38.58)     59.04 (39.04)      tuning-tt       met
band_overlap             ss      >= 20 %     63.28 (43.28)     63.27 (43.27)      tuning-ss       met
band_overlap             ff      >= 20 %     58.71 (38.71)     58.73 (38.73)      tuning-ff       met
lock_typical             tt      <= 3 ps     1.745 (1.255)     1.844 (1.156)      lock-tt         met
lock_residual            tt      <= 3 ps     1.745 (1.255)     1.844 (1.156)      lock-tt         met
lock_residual            ss      <= 3 ps     2.407 (0.593)     1.887 (1.113)      lock-ss         met, moved > 1/3
lock_residual            ff      <= 3 ps     1.443 (1.557)     1.62 (1.38)        lock-ff         met
spur                     tt      <= -35 dBc  -46.69 (11.69)    -57.26 (22.26)     lock-tt         met, moved > 1/3
spur                     ss      <= -35 dBc  -43.18 (8.18)     -38.2 (3.2)        lock-ss         met, moved > 1/3
spur                     ff      <= -35 dBc  -40.23 (5.23)     -40.04 (5.04)      lock-ff         met
power                    tt      <= 6 mW     0.705 (5.295)     0.73 (5.27)        lock-tt         met
power_stretch            tt      <= 4 mW     0.705 (3.295)     0.73 (3.27)        lock-tt         met
power_stretch            ss      <= 4 mW     0.626 (3.374)     0.654 (3.346)      lock-ss         met
power_stretch            ff      <= 4 mW     0.848 (3.152)     0.872 (3.128)      lock-ff         met
settle                   tt      none ns     100               100                lock-tt         measured
settle                   ss      none ns     160               140                lock-ss         measured
settle                   ff      none ns     56                48                 lock-ff         measured
ripple_jitter            tt      <= 5 ps     99.04 (-94.04)    85.193 (-80.193)   ripple-tt       missed
ripple_jitter            ss      <= 5 ps     66.223 (-61.223)  55.364 (-50.364)   ripple-ss       missed
ripple_jitter            ff      <= 5 ps     114.97 (-109.97)  101.595 (-96.595)  ripple-ff       missed
duty_min                 tt      >= 45 %     48.093 (3.093)    48.003 (3.003)     duty-tt         met
duty_min                 ss      >= 45 %     47.069 (2.069)    46.879 (1.879)     duty-ss         met
duty_min                 ff      >= 45 %     48.466 (3.466)    48.443 (3.443)     duty-ff         met
duty_max                 tt      <= 55 %     50.535 (4.465)    50.372 (4.628)     duty-tt         met
duty_max                 ss      <= 55 %     49.04 (5.96)      48.847 (6.153)     duty-ss         met
duty_max                 ff      <= 55 %     51.36 (3.64)      51.296 (3.704)     duty-ff         met
spur_mismatch            tt      <= -35 dBc  -32.787 (-2.213)  -32.842 (-2.158)   offset-tt       missed
spur_mismatch            ss      <= -35 dBc  -29.038 (-5.962)  -25.721 (-9.279)   offset-ss       missed, moved > 1/3
spur_mismatch            ff      <= -35 dBc  -30.882 (-4.118)  -30.529 (-4.471)   offset-ff       missed
divider                  tt      <= 0        0 (0)             0 (0)              divider-tt      met
divider                  ss      <= 0        0 (0)             0 (0)              div-ss-2x       met
divider                  ff      <= 0        0 (0)             0 (0)              divider-ff      met
jitter                   tt      <= 4 ps     1.8742 (2.1258)   1.797 (2.203)      model-tt        met
jitter                   ss      <= 4 ps     1.6747 (2.3253)   1.5611 (2.4389)    model-ss        met
jitter                   ff      <= 4 ps     1.9431 (2.0569)   1.9132 (2.0868)    model-ff        met
lock_time                tt      <= 3 us     2.315 (0.685)     2.385 (0.615)      model-tt        met
lock_time                ss      <= 3 us     2.385 (0.615)     2.205 (0.795)      model-ss        met
lock_time                ff      <= 3 us     2.275 (0.725)     2.205 (0.795)      model-ff        met
integral_bandwidth       tt      <= 10 MHz   4.679 (5.321)     4.919 (5.081)      model-tt        met
integral_bandwidth       ss      <= 10 MHz   3.149 (6.851)     3.384 (6.616)      model-ss        met
integral_bandwidth       ff      <= 10 MHz   9.555 (0.445)     9.528 (0.472)      model-ff        met
model_agreement          tt      <= 20 %     10.7 (9.3)        13.64 (6.36)       compare-tt      met
model_agreement          ss      <= 20 %     9.46 (10.54)      6.85 (13.15)       compare-ss      met
model_agreement          ff      <= 20 %     23.37 (-3.37)     35.48 (-15.48)     compare-ff      missed, moved > 1/3
fit_drift                tt      <= 5 %      0 (5)             70.554 (-65.554)   model-tt        missed, moved > 1/3
fit_drift                ss      <= 5 %      0 (5)             70.158 (-65.158)   model-ss        missed, moved > 1/3
fit_drift                ff      <= 5 %      0 (5)             74.232 (-69.232)   model-ff        missed, moved > 1/3
sel_rise_after_fb_fall   tt      >= 15 ps    75.65 (60.65)     81.25 (66.25)      selwindow-tt    met
sel_rise_after_fb_fall   ss      >= 15 ps    87.86 (72.86)     88.56 (73.56)      selwindow-ss-2  x  met
sel_rise_after_fb_fall   ff      >= 15 ps    68.95 (53.95)     72.01 (57.01)      selwindow-ff    met
sel_rise_before_edge     tt      >= 15 ps    31.31 (16.31)     25.84 (10.84)      selwindow-tt    met, moved > 1/3
sel_rise_before_edge     ss      >= 15 ps    20.62 (5.62)      20.3 (5.3)         selwindow-ss-2  x  met
sel_rise_before_edge     ff      >= 15 ps    36.71 (21.71)     33.88 (18.88)      selwindow-ff    met
sel_fall_after_edge      tt      >= 15 ps    74.17 (59.17)     79.24 (64.24)      selwindow-tt    met
sel_fall_after_edge      ss      >= 15 ps    80.68 (65.68)     78.34 (63.34)      selwindow-ss-2  x  met
sel_fall_after_edge      ff      >= 15 ps    69.28 (54.28)     72.71 (57.71)      selwindow-ff    met
sel_fall_before_fb_fall  tt      >= 15 ps    27 (12)           21.2 (6.2)         selwindow-tt    met, moved > 1/3
sel_fall_before_fb_fall  ss      >= 15 ps    18.55 (3.55)      20.36 (5.36)       selwindow-ss-2  x  met, moved > 1/3
sel_fall_before_fb_fall  ff      >= 15 ps    32.24 (17.24)     28.79 (13.79)      selwindow-ff    met
sel_stretch              tt      <= 1 ps     1.557 (-0.557)    1.689 (-0.689)     selwindow-tt    missed
sel_stretch              ss      <= 1 ps     1.365 (-0.365)    1.646 (-0.646)     selwindow-ss-2  x  missed, moved > 1/3
sel_stretch              ff      <= 1 ps     1.562 (-0.562)    1.404 (-0.404)     selwindow-ff    missed
=======================  ======  ==========  ================  =================  ==============  ======================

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

The divider failed at ss with doubled wires in the study's run divider-ss: the first cell no
longer divided by three at 6 GHz (N = 17 counted 16 and N = 19 counted 18), and the retime flop
gave no select pulse at any ratio. The first cell's MODO was too slow for the 2.4 fF it drives at
ss. The mended divider (tspc23 with 2-fin MODO devices and XM stack, a buffer on retime's D input,
a stronger retime front stage) counts every ratio at 6 GHz with 0 errors in run div-ss-2x, and
its highest counting input at ss is 6 GHz with doubled wires and 9 GHz at 1x (div-ss-1x). The
divider row at ss in the table comes from div-ss-2x; the tt and ff rows at 2x were not run again
on the mended divider. The note "Divider with doubled wires" gives the failing cases and the
sizes.

The model agreement at ff goes from 23.4 to 35.5 %, against 20 %. It already misses at 1x, where
the model's deviation after the step is larger than the transistors' (the detector's gain near
lock is fitted higher at ff), and the doubled wires widen the gap.

The fit drift row of the project's own configuration fails at every corner by construction: the
committed parameter sets are fits at 1x, and the fresh fit at 2x differs by 70 to 74 % (the
divider's delay moves from 104 to 178 ps at tt). The model rows above use the fresh 2x fit.

The select-window bench at ss stopped at 4.8 GHz with doubled wires in the study: N = 19 opened
no select window after injection was enabled (run selwindow-ss). The divider's failure was the
cause: with the divider mended and the earlier window gate every point ran (selwindow-ss-2x-d),
but SEL rose only 10.71 ps before the edge and fell 10.26 ps before FB's fall at 4.8 GHz. With
the stronger window gate and SEL drivers the bench runs every point, and the least
margins at ss are 20.30 ps (SEL rise before the edge) and 20.36 ps (SEL fall before FB's fall),
both at 4.8 GHz (run selwindow-ss-2x). The ss rows of the table come from that run, and the tt
and ff rows at 2x were not run again. At tt (earlier window gate) the SEL rise before
the edge falls from 31.3 to 25.8 ps and the SEL fall before FB's fall from 27.0 to 21.2 ps, both
still above 15 ps; the period after injection misses its 1 ps at both loads.

The spur from the static offset under mismatch at ss loses a further 3.3 dB (-25.7 dBc against
-29.0, run offset-ss). It already misses at 1x (``doc/notes/offset-mismatch.rst``), and why the
added wire widens the offset was not studied. The ripple jitter misses by far at both loads and
moves by less than a third (``doc/notes/ripple-supply.rst``).

Outside the rows, the detector's lock window W widens from 20.5 to 26.5 ps at tt and from 23.3
to 35.3 ps at ss (REF early), leaving the 12 to 25 ps that it was sized for at ss. Two select
window margins at ss shrink, the SEL rise before the edge from 30.1 to 20.8 ps and the SEL fall
before FB's fall from 28.4 to 19.2 ps, both still above 15 ps.

Rows the study does not reach
-----------------------------

The logic, firmware and flow rows do not depend on the analog wire loads.

Run times
---------

Wall-clock times of the 2x runs of ``make -j8 wires``, eight runs sharing the machine:

=========  =========  =========  =========
bench      tt         ss         ff
=========  =========  =========  =========
tuning     5.2 min    5.0 min    5.8 min
divider    7.1 min    4.2 min    5.3 min
lock       28.9 min   36.2 min   37.5 min
duty       7.9 min    7.3 min    7.8 min
model      17.8 min   18.9 min   28.7 min
compare    18.9 min   19.1 min   28.5 min
offset     8.1 min    7.0 min    8.5 min
selwindow  12.2 min   12.2 min   12.9 min
ripple     12.4 min   12.6 min   22.4 min
=========  =========  =========  =========
