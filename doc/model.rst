The real-number model
=====================

The model stands in for the analog blocks of brimdll wherever a transistor run would be too long:
lock from reset over the whole frequency plan, the logic's self-checking bench, and the firmware's
runs. It is a set of SystemVerilog modules with real-valued time and voltage, and every number in
it comes from short block runs at one corner (``model/fit.py``). It runs in Verilator 5
(``--timing``) and in Icarus 13 (``-g2012``), and both give the same waveforms.

The top module ``brimdll_model`` has the ports of the analog macro as the logic sees it:

=============  =========  ================================================================
port           direction  meaning
=============  =========  ================================================================
refin          in         the reference as a logic clock, before the reference buffer
nsel[1:0]      in         N - 16
band[3:0]      in         band DAC code
trim[1:0]      in         pump trim
injen          in         injection enable
cpen           in         pump enable
preset         in         VCTRL preset
clkout         out        the ring's FB, the forwarded clock
refclk         out        REFCLK to the logic
divclk         out        DIVCLK to the logic
err            out        ERR from the detector
vctrl          out (real) control voltage in volts
=============  =========  ================================================================


How it works
------------

The model has four parts, one module a file, wired as in the transistor top.

**Line** (``brimdll_line``). The ring is a delay loop. Every edge at the mux's selected input
(FB while SEL is low, REF while SEL is high) reaches FB, inverted, half a ring period later at
the present frequency, so the ring runs at that frequency on its own and an injected REF edge
replaces its phase. An edge that REF made comes MUX_SKEW_PS later than one that FB made. With
SEL high and REF low the selected input stands still, so the ring is held until REF rises, as on
transistors. A change at the mux that moves back within PULSE_MIN_PERIODS of a period is
swallowed by the first stages. The frequency comes from the band's table at the present VCTRL,
with straight lines between the table's points, and follows that target through a first-order
lag of BIAS_TAU_NS (a band change goes through the same lag).

**Divider** (``brimdll_divider``). The counter takes one ring edge per period and wraps at
N = 16 + NSEL. DIVCLK rises DIV_DELAY_PS after the counter wraps and falls half a cycle later.
In the counter's last period the select window opens SEL_LEAD_PERIODS of a period before the
ring's own edge is due (timed from the falling edge before it) and closes SEL_LAG_PERIODS after
the injected edge, whichever input made it. The window runs whether injection is on or not and
INJEN gates it, so INJEN rising inside a window gives a short window, as the retiming gate does.

**Detector** (``brimdll_detector``). Within a window UP starts at REF's rising edge and DN at
FB's, or at SEL's rise for an input that is already high. UP must outlast DN by DET_WIDTH_PS
for an error e (FB's start after REF's), read from the table at DET_ERROR_PS with straight lines
between points; beyond the table's ends the width grows one for one with the error. The earlier
pulse runs e plus DET_RESET_PS (DN no longer than its bound), and the later one is shortened to
give the table's width, as on transistors, where the later pulse shrinks to nothing once FB
leads by about 30 ps. The table holds everything that makes the transistor pair's charge differ
from a plain width of e: the wider earlier pulse near lock, the mismatch of UP and DN, the charge
that the switches inject, and a DN current that sags in long pulses. The loop therefore settles
where the table crosses zero, at DET_OFFSET_PS. SEL's fall clears both pulses. DN is also cleared
DET_BOUND_PERIODS after it starts, and UP is cut once that bound has passed. ERR is 1 when the
two starts lie more than DET_WINDOW_PS apart, sampled when the later one starts and held to the
next window; a window that closes with only one start sets ERR. Random error of DET_JITTER_PS
rms is added to FB's edge as the detector sees it, one draw a window from a seeded generator
that gives the same sequence in both simulators.

**Pump** (``brimdll_pump``). VCTRL integrates the pump current on C1_PF. The current is
PUMP_UA_PER_GHZ[TRIM] times the present ring frequency, the same for UP and DN, since their
mismatch is in the detector's table. PUMP_LEAK_NA charges VCTRL at all times except under
PRESET. CPEN = 0 holds VCTRL, PRESET pulls it to PRESET_V with PRESET_TAU_NS, and the pump
cannot drive it past VCTRL_MIN_V or VCTRL_MAX_V.

Unknown control inputs (the logic's outputs before its reset) count as off.


Assertions
----------

Each assertion calls ``$error`` and adds to ``brimdll_model.assertion_failures``, which the
testbenches print. Verilator stops at the first ``$error`` unless it is run with
``+verilator+error+limit+N``, which our benches pass.

=====================================  =======================================================
assertion                              fires when
=====================================  =======================================================
VCTRL inside the pump's compliance     VCTRL reaches VCTRL_MIN_V or VCTRL_MAX_V while CPEN is 1
period inside the fitted range         with INJEN and CPEN high, the ring frequency leaves the
                                       band's table by more than 2 %
one select window per N periods        two full windows are not N FB periods apart
N legal                                NSEL is unknown while the ring runs
controls steady                        NSEL, BAND or TRIM change while INJEN or CPEN is high
=====================================  =======================================================


Parameters
----------

A parameter set is one file, ``model/params/CORNER.svh``, included inside every module through
the macro ``BRIM_PARAMS`` (``+define+BRIM_PARAMS=\"model/params/tt.svh\"`` for Verilator,
``-DBRIM_PARAMS=\"model/params/tt.svh\"`` for Icarus). The committed sets are written by
``make fit`` and name their generator on their first line. Icarus has no unpacked array
parameters, so the files declare the tables as initialised variables under Icarus
(``__ICARUS__``) and as localparams elsewhere, through the macro ``BRIM_TABLE``.

=====================  =========================================================  ============
parameter              meaning                                                    fitted from
=====================  =========================================================  ============
LINE_VCTRL_V           VCTRL points of the band tables, 0.20 to 0.50 V            fixed
LINE_FREQ_GHZ          ring frequency by band and VCTRL point                     line
BIAS_TAU_NS            lag from VCTRL to ring frequency                           line step
REF_DELAY_PS           REFIN to REF at the mux, with REF and FB together          detector
REFCLK_DELAY_PS        REFIN to REFCLK                                            window
MUX_SKEW_PS            extra delay of an edge that REF made at the mux            window
PUMP_UA_PER_GHZ        pump current per GHz of ring frequency, by TRIM            pump
PUMP_LEAK_NA           current onto VCTRL with the pump idle, positive charges    pump
C1_PF                  loop capacitor with its wire                               top netlist
VCTRL_MIN_V, _MAX_V    where the pump's current falls to half its lock value      pump ramp
PRESET_V               VCTRL held by PRESET with the pump off                     pump
PRESET_TAU_NS          PRESET's pull near PRESET_V with C1                        pump
DET_ERROR_PS           errors of the width table, -32 to 32 ps                    fixed
DET_WIDTH_PS           width by which UP outlasts DN at each error                 detector
DET_OFFSET_PS          error where the width table crosses zero, FB after REF     detector
DET_WINDOW_PS          lock window W of ERR, mean of both sides                   detector
DET_RESET_PS           width of UP and DN at zero error                           detector
DET_BOUND_PERIODS      DN width with REF a nanosecond late, in ring periods       detector
DET_GAIN               slope of the width table over 8 ps either side of the      detector
                       offset, for the loop gain
DET_JITTER_PS          rms random error at the detector                           noise budget
DIV_DELAY_PS           injected edge to DIVCLK's next rise                        window
SEL_LEAD_PERIODS       window opening before the ring's own edge                  window
SEL_LAG_PERIODS        window closing after the injected edge                     window
PULSE_MIN_PERIODS      narrowest pulse the ring passes                            fixed, 0.2
=====================  =========================================================  ============


The fit
-------

``model/fit.py`` runs plain decks from ``model/decks/`` through the project's runner, with the
corner's header and cell netlists, as many ngspice processes at a time as the sign-off gives the
bench cores (one in a sign-off run). Cells whose ports may
still change (reference buffer, detector, pump) are wired by their port names from the netlist.
Every deck takes a largest step of 2 ps, except the detector's at ff, which stops with a time
step too small on the detector's SELB at 2 ps and takes 1 ps.

**line.sp** runs the ring with its band DAC, the retiming gate that drives SEL and SELB, the
injection counter's first cell on N3, the output buffer into its 100 fF on FB and the reference
buffer, free-running, once per band with VCTRL at each table point in turn. The ring's speed
depends on all of these by tenths of a percent (``doc/notes/model-line-loads.rst``). The ring and its bias settle for several nanoseconds after the start, so we
fit P + A exp(-t/tau) to the periods after 1 ns of a 5 ns run and take P; the run then raises REF
for the last 1.2 ns, because a deselected REF still moves the ring a little, and the table holds
the mean of the two. The same deck with a 40 mV VCTRL step at 4 ns gives BIAS_TAU_NS.

**window.sp** runs the ring, the injection counter and the reference buffer with injection on,
N = 16, VCTRL held at the table's value for 4.0 GHz and the reference at 250 MHz, and measures
the select window, the mux skew, DIVCLK and REFCLK's delay over the last two windows. Its REF
delay is printed as ``window_ref_delay_ps``; the model takes REF's from the detector run.

**pump.sp** runs the pump into a held VCTRL, with the ring's bias at the 3.2, 4.0 and 4.8 GHz
lock points, giving UP alone and DN alone at each trim; their ratio over trims and their spread
over frequency (``pump_spread_pct``) come from here. Its slow VCTRL ramp gives the compliance,
and an operating point with every switch off gives the leakage.

**preset.sp** raises PRESET with the pump off and C1 (the top's value with its wire) on VCTRL,
once from an empty C1 and once from C1 at the supply, with the ring's bias at the 4.0 GHz lock
point. An operating point with PRESET high gives PRESET_V. PRESET_TAU_NS is the slowest
exponential from the start error that the run never trails once it is within a tenth of that
error, the worse of the two starts, because the first part of a large step is slew-limited by
the pass. ``preset_settle_empty_ns`` and ``preset_settle_full_ns`` print the time until VCTRL
stays within 1 mV of PRESET_V.

**detector.sp** runs the detector into the pump with the mux and the next ring stage on REF and
FB, REF through the reference buffer from 50 ohm with 25 ps edges and FB from a ring stage, so
both edges are the top's. A window comes every 4 ns, as in the loop, and REF moves 3 ps a window
from about 35 ps late to 40 ps early. REF's buffer is slowed by up to 4 ps when REF and FB lie
apart (the loads of the mux and the detector on REF change with the state they are in), while
the mux's injected edge keeps its place against REFIN. Errors are therefore counted from REFIN
plus the buffer's delay with REF and FB together, which is REF_DELAY_PS, and the model's REF
moves by that fixed delay. The net charge of each window over the pump's own current at 4.0 GHz
and the default trim (``pump_alone_ua``) is the width by which UP outlasts DN. A straight-line
spline with points every 8 ps from -32 to 32 ps is fitted to these widths by least squares, and
beyond its ends the width continues with a slope of one. Its rising zero nearest lock is
DET_OFFSET_PS, and its slope over 8 ps either side of the offset is DET_GAIN.
``detector_misfit_ps`` prints the rms distance of the windows from the table and
``ref_delay_swing_ps`` the swing of REF's delay. ERR gives W on each side, and a second run
holds SEL with REF a nanosecond late for the DN bound.

With windows every 0.5 ns the charge scattered by about 0.05 fC from window to window, because
the pump had not recovered from the window before; with windows every 4 ns it falls on a smooth
curve. A fit whose set of windows depended on the lock window moved its mismatch from +4 % to
-16 % when one more window came in; the spline over a fixed range moves a little for a small
change in the windows (``doc/notes/model-detector-table.rst``).


Benches
-------

**Model bench** (``benches/model.py``, ``make model``). It fits at its corner, writes the set to
``$SIGNOFF_DIR/params.svh``, runs the noise budget (``model/noise.py``) at the fitted 4.0 GHz
lock point and loop gain and takes DET_JITTER_PS from it, builds ``model/plan_tb.sv`` with the
logic in Verilator, and runs lock from reset over the frequency plan: N from 16 to 19 and the
reference from 200 to 300 MHz in 10 MHz steps with both ends of each N's range, wherever
N times the reference lies within 3.2 to 4.8 GHz, at four reference phases. A second sweep steps
the reference by 5 MHz from 200 to 300 MHz at N = 16, which crosses two bands at 3.2, 4.0 and
4.8 GHz (finding DR4). A run counts as locked only with LOCK set, FAIL clear and no assertion.
Every plan run carries the detector's random jitter, and no plan is run without it.

Every point runs from two starts of C1 and at every TRIM code that the registers accept
(``ACCEPTED_TRIMS`` in ``model/fit.py``, which a test ties to TRIM_ACCEPTED in the register
block). At power-up C1 is empty (VCTRL = 0), and a relock can find it anywhere up to the supply,
so the second start puts VCTRL at the supply. The lock time counts from time 0, where C1 holds
its start and reset is asserted, so the settling of PRESET is part of it. The bench writes the
code and point (N, reference, phase and start) of the worst lock time and of the worst bandwidth
to stderr as ``#`` lines.

=================  ==============================================================================
figure             meaning
=================  ==============================================================================
lock_time_us       worst time from reset to LOCK over both sweeps, both starts of C1 and the
                   accepted TRIM codes; inf when a run did not lock
int_bw_mhz         largest integral bandwidth over bands, N, reference and the accepted TRIM codes
g_min, g_max       range of the loop gain G = N Kvco Icp / (C1 fout^2) over the same points
jitter_ps          integrated random jitter, 100 kHz to 125 MHz, from the noise budget
fit_drift_pct      largest relative difference of every parameter that the model reads against
                   the committed set of the corner (values near zero against a floor)
=================  ==============================================================================

Kvco is the slope of the band's table at the segment holding the output frequency, and Icp the
pump current at that frequency times DET_GAIN, the gain that a small error sees in lock. The bandwidth is fref / 2pi arccos(1 - G^2 / (2 (1 - G))).

Nearly all of the bench's CPU time goes into the fit. With one ngspice process at a time it took
15.8 CPU-minutes at tt, 15.2 at ss and 20.8 at ff on a shared machine (runs ``cost-model-tt``,
``cost-model-ss`` and ``cost-model-ff``): the sixteen line runs 8 to 11 minutes, the detector sweep 4 minutes at tt
and 8.5 at ff (where it takes a 1 ps step), the other block runs 2 to 3, the noise budget 3 and
the Verilator plan well under one (see the note on the cost of the model bench and of the
pump-mirror fault).

**Compare bench** (``benches/model.py --compare``, ``make compare``). It judges the model against
the whole transistor top on a 20 ps reference phase step at 4.0 GHz. The band and VCTRL come from
the bench's own line run at the committed lock band. A first top run finds the first select window
after INJEN; REF is then placed on the ring's own edge in that window, and after two reference
cycles of lead-in every REF edge moves 20 ps later. The top runs twice from the same start, once
with the step and once without it, as many at once as the cores the sign-off gives the bench (one
after the other in a sign-off run). VCTRL is sampled half a reference cycle after each REF edge,
and the step's deviation is the difference of the two runs over the 32 cycles after the step. The
top does not start fully settled: at tt its VCTRL without the step still rose by 3.43 mV over those
32 cycles, against a step whose largest deviation is 0.74 mV (run cc-compare-tt-1, schematic). The
run without the step carries the same drift, so the difference leaves the step's own answer
(``top_drift_mv`` prints the drift of the run without the step). The bench also prints what the
stepped run alone would give, with VCTRL in its two lead-in cycles as the baseline, read at the
time of the cycle where the run without the step is read (``one_run_agree_pct``,
``one_run_error_pct`` as a share of the top's peak deviation, and ``one_run_drift_uv_per_cycle``).
It stays far off until the top starts in lock (see the note on one transistor top run for the
compare and ripple benches). The model takes the committed parameter set of the bench's corner as
it stands and fits nothing of its own, because the model bench's fit_drift row holds that set to
its own fresh fit at the same corner (see the note on the compare bench on the committed parameter
set for its figures and CPU time). The model (``model/step_tb.sv``, Icarus) starts with REF placed
to give the top's first-window error and from the VCTRL whose second window shows the top's
second-window error, so both start with the same phase and frequency error, and it too runs with
and without the step. The model runs with the detector's random jitter off (``+det_jitter=0``),
since the top's transient is noiseless (finding L10). INJEN that rises inside a select window opens
a short one, which holds the ring with REF low, so the bench moves INJEN by two and a half ring
periods until the first window is a full one.

step_agree_pct is the largest difference between the two deviations over the 32 cycles, as a
share of the top's peak deviation. Besides its two top runs the bench runs one short line run of
the lock band and the short first-window runs, all on transistors.


Results
-------

Each column is one model bench run and one compare bench run under ``signoff sim`` on the
schematic of the repaired mux, reference buffer and band DAC (cells as of commit c4a1b86). The
committed parameter sets are the model bench runs' own fits. Jitter is an estimate from
simulated sensitivities and device noise (``doc/noise.rst``).

=====================================  ==============  ==============  ==============
figure                                 tt              ss              ff
=====================================  ==============  ==============  ==============
model bench run folder                 model-tt-e      model-ss-e      model-ff-f
band for 4.0 GHz                       4               6               3
jitter_ps (at most 4)                  1.87            1.67            1.94
detector jitter (ps rms)               3.89            3.47            4.06
lock window DET_WINDOW_PS              17.8            20.9            14.7
static offset DET_OFFSET_PS            -1.35           0.59            -1.18
lock_time_us (at most 3)               2.315           2.355           2.265
int_bw_mhz (at most 10)                5.10            3.43            10.51
G over the plan, default trim          0.080 to 0.148  0.045 to 0.102  0.158 to 0.279
model bench run time (min)             11.6            17.0            19.6
compare bench run folder               model-compare   model-compare   model-compare
                                       -tt-d           -ss-d           -ff-e
step_agree_pct (at most 20)            10.71           9.48            23.53
top's peak deviation (mV)              0.826           0.633           1.448
model's peak deviation (mV)            0.738           0.640           1.789
compare bench run time (min)           12.0            8.6             17.5
=====================================  ==============  ==============  ==============

The run folders are under ``build/signoff/``. The tt model bench ran two ngspice processes at a
time and ss and ff one each, side by side; the compare benches ran three. The fit_drift row of
these runs read 100 to 199 %, against the sets committed before them, which were hand-entered
or fitted on the first-cut cells. The integral bandwidth at ff is over its limit
(``doc/notes/model-ff-bandwidth.rst``). At ff the model's answer to the step is 24 % larger than
the top's, and the top's runs take a 1 ps step (2 and 1.5 ps stop with a time step too small on
NSEL0), so the compare bench takes 17.5 minutes there against its 10.


Circuit fault
-------------

The project's configuration plants one slip in a block that the fit simulates:
``tests/faults/cpump-mirror-fins.patch`` draws the fixed part of the pump's up source (N19 and
N20) with 16 fins in place of 12, as when a size is copied from a wider device. The pump deck
carries it into PUMP_UA_PER_GHZ and the loop gain rises. The bandwidth then passes 10 MHz at
ff alone, where the loop gain is highest, so the fault fails on the project's row
``integral_bandwidth_ff`` (the same figure and limit at ff only) and reruns the model bench at
that one corner. On a patched copy at ff the model bench gave 10.989 MHz against at most 10,
at TRIM 1, N = 16 and 200 MHz, with G from 0.168 to 0.290 and PUMP_UA_PER_GHZ at code 1 of
6.62 against the committed 5.41, in 20.5 CPU-minutes (run folder
``build/signoff/cost-fault-model-ff`` in a scratch copy, schematic). The clean circuits give
9.297 MHz there (run ``cost-model-ff``). The jitter and lock-time rows of the patched run were
met, and fit_drift read 27.9 % in PUMP_UA_PER_GHZ.


Testbenches
-----------

``model/plan_tb.sv`` closes the logic around the model and drives the register port: reset, N,
TRIM, start, then polls STATUS. Plusargs are ``+n``, ``+fref_mhz``, ``+phase_ps`` (reference
start), ``+trim``, ``+vctrl_start`` (C1's voltage at time 0, read by the model, PRESET_V without
it), ``+seed`` and ``+det_jitter``. It prints ``band``, ``lock_time_us`` (from time 0, with
reset held for the first 40 ns), ``fail``, ``vctrl_start_v``, ``residual_ps`` (largest detector
error over the 32 windows after LOCK), ``vctrl_v``,
``assertions`` and ``RUN_DONE``. The register block leaves reset two register clocks after
``reg_rst_n`` rises, so the bench writes only after that.

``model/step_tb.sv`` runs the model alone with injection and pump on. Plusargs are ``+band``,
``+vctrl_start`` (also read by the model), ``+n``, ``+fref_mhz``, ``+trim``, ``+lead``,
``+step_ps``, ``+cycles``, ``+phase_ps``, ``+det_jitter`` and ``+seed``. The first REF edge
reaches the mux when the ring's own edge is due in the first window. It prints one
``vctrl_sample`` per reference cycle at REFIN's fall and one ``window_error`` per window.
