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
FB's, or at SEL's rise for an input that is already high. The detector is built as the
transistor one works. For an error e (FB's start after REF's) the earlier pulse lasts |e| plus
the reset delay DET_RESET_PS, and the later one lasts the reset delay less a residual r(e) in
its own direction, clipped at zero, so that UP outlasts DN by e + r(e). DN ends
DET_BOUND_PERIODS of a period after it starts, and the bound also cuts UP, so a REF that comes
later than the bound gives DN alone. SEL's fall clears both pulses. For example, at tt and
4.0 GHz a REF 10 ps early gives UP of 47 ps and DN of 37 ps less the residual at +10 ps, and a
REF 30 ps late gives DN up to its bound and an UP cut 30 ps before it, shortened further by the
residual.

The residual DET_WIDTH_PS holds what makes the transistor pair's charge differ from a plain
width of e: the mismatch of UP and DN, the charge that the switches inject and a later pulse
that gives less charge as it narrows. It is read on knots 4 ps apart from -32 to 32 ps
(DET_ERROR_PS), on straight lines between them, and held at its end values beyond. The kink
where the later pulse vanishes comes from the clipping, not from the knots, so it falls where
the pulses put it at every corner. Reset delay and residual are fitted at 3.2, 4.0 and 4.8 GHz
(DET_FREQ_GHZ) and interpolated on straight lines at the ring's present frequency, held beyond
the ends. The loop therefore settles where UP and DN give equal charge, at DET_OFFSET_PS at
4.0 GHz.

ERR is set when SEL rises and cleared when the later of the two pulses starts within
DET_WINDOW_PS of the earlier one, so a window with one start or none leaves it set, as does a
saturated detector with REF far late or far early. Random error of DET_JITTER_PS rms is added
to FB's edge as the detector sees it, one draw a window from a seeded generator that gives the
same sequence in both simulators.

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
DET_FREQ_GHZ           frequencies of the detector's fits, 3.2, 4.0 and 4.8 GHz   fixed
DET_ERROR_PS           knots of the residual, -32 to 32 ps in 4 ps steps          fixed
DET_WIDTH_PS           residual r(e) at each frequency and knot                   detector
DET_RESET_PS           reset delay at each frequency: the earlier pulse less |e|  detector
DET_GAIN               slope of e + r(e) over 8 ps either side of the offset, at  detector
                       each frequency, for the loop gain
DET_OFFSET_PS          error where UP and DN give equal charge at 4.0 GHz, FB     detector
                       after REF
DET_WINDOW_PS          lock window W of ERR at 4.0 GHz, mean of both sides        detector
DET_BOUND_PERIODS      DN bound at 4.0 GHz in ring periods, from the charge of    detector
                       DN alone where REF is later than the bound
DET_JITTER_PS          rms random error at the detector                           noise budget
DIV_DELAY_PS           injected edge to DIVCLK's next rise                        window
SEL_LEAD_PERIODS       window opening before the ring's own edge                  window
SEL_LAG_PERIODS        window closing after the injected edge                     window
PULSE_MIN_PERIODS      narrowest pulse the ring passes                            fixed, 0.2
=====================  =========================================================  ============


The fit
-------

``model/fit.py`` runs plain decks from ``model/decks/`` through the project's runner, with the
corner's header and cell netlists, two ngspice processes at a time (``BRIM_FIT_PROCESSES=1``
makes it one, so that three corners can fit side by side on three cores). Cells whose ports may
still change (reference buffer, detector, pump) are wired by their port names from the netlist.
Every deck takes a largest step of 2 ps.

**line.sp** runs the ring with its band DAC, the retiming gate that drives SEL and SELB, the
injection counter's first cell on N3, the output buffer into its 100 fF on FB and the reference
buffer, free-running, once per band with VCTRL at each table point in turn. The ring's speed
depends on all of these by tenths of a percent (``doc/notes/model-line-loads.rst``). The ring and its bias settle for several nanoseconds after the start, so we
fit P + A exp(-t/tau) to the periods after 1 ns of a 5 ns run and take P; the run then raises REF
for the last 1.8 ns, because a deselected REF still moves the ring a little, and the table holds
the mean of the two. The same deck with a 40 mV VCTRL step at 4 ns gives BIAS_TAU_NS.

**window.sp** runs the ring, the injection counter, the reference buffer, the detector and
the pump with injection on, N = 16 and VCTRL held at the table's value for the run's frequency,
so the detector's inputs and loads are the top's. The pump drives a second held VCTRL, whose
current is the charge of each window. REF comes from a piecewise line whose rising edges the
script places one by one. At 4.0 GHz with REF at 250 MHz the deck gives the select window, the
mux skew, DIVCLK and REFCLK's delay over the last two windows, and its REF delay is printed as
``window_ref_delay_ps``.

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

**The detector** is fitted on window.sp with the ring running, at 3.2, 4.0 and 4.8 GHz with the
reference at a sixteenth of each. The first REF edge comes about 17 ring periods after INJEN, and
after it every REF period is longer by a step of its own. The injected edge does not simply replace
the ring's phase, so a window's error is not its step. Near lock the error moved by about -1.05 ps
for each picosecond of step, with an offset of 10 to 14 ps from the table's lock point (3.2 GHz,
every corner), but once REF was late by more than about 20 ps it moved by only a third of the step.
A first pass of seven windows, aimed at +12, -12, +30, -30, +6, -60 and 0 ps as if the error were
the step, measures where the steps land. Each later pass takes its steps from the measured errors
of every window so far, on straight lines between them and beyond them along the slope of the outer
two. The second pass aims at the middle of every 4 ps interval between the knots and, at 4.0 GHz,
at 6 and 12 ps past W on each side. Up to four more passes fill any interval within +-24 ps that is
still empty and reach past W where no window has. A filling window follows an unstepped one,
because the same step lands 3 to 4 ps away after a large swing than after an unstepped window (ff,
3.2 GHz). Its step is interpolated between the filling windows measured so far, which share that
history, or beyond them taken along the secant of the nearest two, held between -0.15 and -2 ps a
picosecond. Every empty interval gets three filling windows a pass, aimed at its middle and 2.5 ps
either side, so that one of them lands inside even when the aim misses by up to 4 ps, as a single
aim did at tt and 4.8 GHz. Each pass begins with two unstepped windows, which place nothing,
because the ring is held in the first window until REF comes and the windows after it land up to
120 ps off (ss, 3.2 GHz). A REF that comes before SEL's rise has its error at the select lead, as
in the model, places nothing and does not count for W, since the detector holds ERR set in that
window.

The residual only needs a window within a knot's own hat, so the fit accepts an interval that
stays empty after the passes as long as every knot within +-24 ps has a window closer than
4 ps. The second-difference penalty then bridges the empty interval. The fit fails with a
message that names the knots without such a window, or when no window at 4.0 GHz lies
past W on a side.

REF's buffer is slowed by a few picoseconds when REF and FB lie apart, while the mux's injected
edge keeps its place against REFIN, so errors count from REFIN plus the buffer's delay with REF
and FB together, which at 4.0 GHz is REF_DELAY_PS. The net charge of each window over the
model's pump current at that frequency and the default trim is the width by which UP outlasts
DN. The reset delay is the median of the earlier pulse less |e| over the windows within 12 ps of
lock. The DN bound is the charge of the windows whose UP never rises, so that the model's DN
alone gives the transistors' charge, or without such a window the DN width where DN would run
longer. The residual is then fitted by least squares over the windows whose later pulse is
neither clipped nor cut, which the fit finds by repeating until that set stops changing, with
a light penalty on the residual's second difference. Its rising zero at 4.0 GHz is
DET_OFFSET_PS and the slope over 8 ps either side DET_GAIN. ERR gives W on each side at
4.0 GHz. Where no early window sets ERR and the early windows clear it to within 8 ps of the
select lead, W on the early side is the lead, because any earlier REF comes before SEL's rise
and is held (ss, where the lead is 38.6 ps in run fit-ss). ``window_ref_early_held`` prints 1
then and ``select_lead_ps`` the lead. ``detector_misfit_ps`` prints the largest distance of a
window's width from the model over the three frequencies and ``detector_rms_ps`` their rms. Per
frequency the bench prints the band, the number of windows, the placement's slope and offset,
the misfit, the reset delay, the bound and the number of 4 ps intervals left empty.

The ring-stopped deck **detector.sp** (detector and pump with REF and FB from sources, SEL
from inverters) is kept for the offset bench.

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

**Compare bench** (``benches/model.py --compare``, ``make compare``). It judges the model
against the whole transistor top on a 20 ps reference phase step at 4.0 GHz. The band and VCTRL
come from the bench's own line run at the committed lock band. A first top run finds the first
select window after INJEN; REF is then placed on the ring's own edge in that window, and after
two reference cycles of lead-in every REF edge moves 20 ps later. The top runs twice from the
same start, once with the step and once without it, side by side. VCTRL is sampled half a
reference cycle after each REF edge, and the step's deviation is the difference of the two runs
over the 32 cycles after the step. The top does not start fully settled: at tt its VCTRL
without the step still moved by 3.43 mV over those 32 cycles, against a step whose largest
deviation is 0.74 mV (run sdet-compare-tt, schematic). The run without the step carries the same
drift, so the difference leaves the step's own answer (``top_drift_mv`` prints the drift of the
run without the step). Beside the top's runs the bench fits what the step needs (the lock
band's row, the bias lag, the window, the pump's leakage and the detector; the other parameters
stay as committed). The model (``model/step_tb.sv``, Icarus) starts with REF placed
to give the top's first-window error and from the VCTRL whose second window shows the top's
second-window error, so both start with the same phase and frequency error, and it too runs
with and without the step. The model runs with the detector's random jitter off
(``+det_jitter=0``), since the top's transient is noiseless (finding L10). INJEN that rises
inside a select window opens a short one, which holds the ring with REF low, so the bench moves
INJEN by two and a half ring periods until the first window is a full one.

step_agree_pct is the largest difference between the two deviations over the 32 cycles, as a
share of the top's peak deviation. The bench runs three ngspice processes at once: the two top
runs and the fit.


Results
-------

Each column is one model bench run and one compare bench run under ``signoff sim`` on the
schematic of the merged circuits, with the structural detector. The set at ss is the model bench
run's own fit, and the sets at tt and ff come from make fit on the same fit code. Jitter is an
estimate from simulated sensitivities and device noise (``doc/noise.rst``). CPU time is user
plus system time of the whole bench from ``/usr/bin/time``. The model benches ran two ngspice
processes at a time, the compare benches three at tt and ff and two at ss
(``BRIM_COMPARE_TOPS=1``), on a machine shared with other runs.

=====================================  ==============  ==============  ==============
figure                                 tt              ss              ff
=====================================  ==============  ==============  ==============
model bench run folder                 sdet-model-tt   fit-ss          sdet-model-ff
band for 4.0 GHz                       4               6               3
jitter_ps (at most 4)                  1.94            1.83            1.97
detector jitter (ps rms)               4.03            3.81            4.09
W early and late at 4.0 GHz (ps)       33.4, 40.9      38.6, 42.1      33.3, 39.9
lock window DET_WINDOW_PS              37.2            40.4            36.6
static offset DET_OFFSET_PS            -1.63           -1.13           -2.42
DET_GAIN at 4.0 GHz                    1.249           1.182           1.248
detector_misfit_ps                     23.3            34.4            17.4
detector_rms_ps                        3.68            5.92            2.11
lock_time_us (at most 3)               2.405           2.395           2.365
int_bw_mhz (at most 10)                4.764           3.089           9.351
G over the plan, default trim          0.084 to 0.138  0.047 to 0.092  0.136 to 0.253
fit_drift_pct (at most 5)              0               100             0
model bench CPU time (min)             45.6            55.8            53.3
model bench wall time (min)            27.6            29.7            28.5
compare bench run folder               sdet-compare    sdet-compare    sdet-compare
                                       -tt             -ss             -ff
step_agree_pct (at most 20)            10.6            4.82            2.76
top's peak deviation (mV)              0.743           0.579           1.100
model's peak deviation (mV)            0.776           0.571           1.077
compare bench CPU time (min)           33.5            35.7            58.9
compare bench wall time (min)          12.5            18.8            24.2
=====================================  ==============  ==============  ==============

The run folders are under ``build/signoff/``. The fit_drift row of fit-ss read 100 %, because
the set committed before it was still the width table's (DET_FREQS missing); the set it wrote
is the committed one. A second model bench run at ss, sdet-model-ss, refitted it with a
fit_drift of 0 %, and at tt and ff the bench refitted the committed sets exactly too. At ss the
early W is the select lead, since no early window set ERR. The width table's fit had put the
detector's gain near lock at ff at 1.49 against 1.19 at tt (whole CI run of commit 4231e3a),
which made the model's answer to the step 24 % too large there. The structural fit gives 1.248
at ff and 1.249 at tt.

The ring-running fit is the larger part of the model bench. In fit-ss the fit took 25.9 minutes
of the bench's 29.7, the noise budget 3.2 and the plan 0.6. Of the fit's ngspice time, 73 % went
to the detector's 9 ring runs (three frequencies, two to four passes, 110 windows), 19 % to the
16 band runs and the rest to the window, pump, preset and bias decks. The old fit with the ring
stopped took 15 to 20 CPU-minutes a corner.

Two parts of that time measure nothing new. Every pass starts the ring again from INJEN and
spends its aligning window and two unstepped windows before its first stepped one, which in the
passes after the first is a fifth of the detector's simulated time (102 of 516 ns in fit-ss).
And the second pass aims at the middle of all 16 intervals between the knots, even those where
a window of the first pass already lies (six of its seven aims fall inside the knots). Aiming
the second pass only at the intervals still empty would save up to six of its 16 windows at
each frequency. That second saving was built and run once at ss (run cost-model-ss, schematic)
and then taken out again. Its second pass was 24 to 30 ns shorter at each frequency, but the
intervals that its fewer aims missed each cost six windows in a filling pass, so the detector's
ring runs grew from 516 to 530 ns. The bench took 60.8 CPU-minutes and 32.8 minutes of wall time
against 53.7 and 28.6 in run sdet-model-ss, and its fit_drift row read 214 % against the
committed set (the residual moved by up to 30 ps at a knot, DET_GAIN by 0.06 and
DET_WINDOW_PS by 0.7 ps). The restart saving is not built.

Far from lock the fit misses the transistors' width by more than elsewhere. At ss, where REF
comes 46 to 64 ps after FB, the transistor detector never raises UP and DN runs to its bound,
while the model raises UP until the bound cuts it, so the model's net width is 17 to 34 ps
smaller in magnitude than the transistors' (34.4 ps at 3.2 GHz, 29.9 ps at 4.0 GHz and 26.2 ps
at 4.8 GHz, which set ``detector_misfit_ps``; run fit-ss, schematic). At tt the same kind of
window, with REF 38 to 53 ps late, sets the misfit of 23.3 ps (run sdet-model-tt). Within 25 ps
of lock the fit's equations put every window of fit-ss within 0.94 ps of its width and every
window of sdet-model-tt within 2.3 ps, and the 20 ps step of the compare bench stays there.


Circuit fault
-------------

The project's configuration plants one slip in a block that the fit simulates:
``tests/faults/cpump-mirror-fins.patch`` draws the fixed part of the pump's up source (N19 and
N20) with 16 fins in place of 12, as when a size is copied from a wider device. The pump deck
carries it into PUMP_UA_PER_GHZ, the loop gain rises and the integral bandwidth row fails. On a
patched copy at ff the model bench gave 11.27 MHz against at most 10, at TRIM 1, N = 16 and
200 MHz, with G from 0.167 to 0.296 and PUMP_UA_PER_GHZ at code 1 of 6.61 against the committed
5.38 (run folder ``build/signoff/fault-mirror-ff2`` in a scratch clone, schematic, 17.1 minutes
of CPU with the fit on one ngspice process). The jitter and lock-time rows of that run were met,
and fit_drift read 92 % in PRESET_TAU_NS, against a committed set fitted on the 300 kOhm preset.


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
