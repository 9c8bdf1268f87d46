Logic
=====

The logic starts the loop, finds its band, turns injection and the pump on, and watches for lock
and its loss. It is written in SystemVerilog under ``rtl/`` with one module a file, and its top is
``brimdll_logic``. It runs on three clocks: the host's register clock (reg_clk, 50 to 200 MHz),
REFCLK from the reference buffer (ref_clk, 200 to 300 MHz) and DIVCLK from the injection counter
(div_clk, up to about 500 MHz during band search). Every flip-flop has an asynchronous active-low
reset, there are no latches and no initial blocks, and each always block runs on one clock.

======================  ========  ==========================================================
module                  clock     contents
======================  ========  ==========================================================
brimdll_logic           all       top, resets of each domain, no logic of its own
brimdll_registers       reg_clk   registers, status, start requests, automatic relock
brimdll_watchdog        reg_clk   reference watchdog
brimdll_ref_marker      ref_clk   REFCLK divided by 16 for the watchdog
brimdll_sequencer       ref_clk   start-up sequence, band search, release of injection
brimdll_lock_detect     ref_clk   ERR sampling, lock and loss-of-lock judgement
brimdll_window_counter  div_clk   DIVCLK cycles counted while the sequencer's gate is open
brimdll_sync            any       two-flop synchroniser
brimdll_reset_sync      any       reset asserted at once, released on the second edge
======================  ========  ==========================================================

Ports
-----

==========  =====  ======  ===============================================================
port        dir    clock   meaning
==========  =====  ======  ===============================================================
reg_clk     in             register clock
reg_rst_n   in     async   reset of the whole block, active low
reg_we      in     reg     write strobe, one cycle per write
reg_addr    in     reg     register address (2 bits)
reg_wdata   in     reg     write data (8 bits)
reg_rdata   out    reg     read data of reg_addr, combinational, 0 while in reset
ref_clk     in             REFCLK
div_clk     in             DIVCLK
err         in     ref     ERR from the detector, sampled on the falling edge of REFCLK
lock        out    reg     LOCK, as in STATUS
lol         out    reg     LOL, as in STATUS
nsel        out    ref     N - 16 (2 bits)
band        out    ref     band code of the DAC (4 bits)
trim        out    ref     pump trim (2 bits)
injen       out    ref     injection on, cleared at once by the watchdog
cpen        out    ref     pump on, cleared at once by the watchdog
preset      out    ref     VCTRL held at its preset voltage, set at once by the watchdog
==========  =====  ======  ===============================================================

Registers
---------

A write takes one reg_clk cycle with reg_we high. Reads are combinational from reg_addr. N, BAND
and TRIM are taken by the sequencer at the next start, so writing them during a run changes
nothing until then.

=======  ======  ====  =====  ==============================================================
address  name    bits  reset  meaning
=======  ======  ====  =====  ==============================================================
0        CTRL    0     0      start: writing 1 starts the sequence (reads 0)
0        CTRL    1     0      band override enable: skip the search and use BAND
0        CTRL    2     0      automatic relock after a loss of lock
1        N       7:0   16     N from 16 to 19 (another value is refused, N keeps its old
                              value and BADWR is set)
2        BAND    3:0   8      band override code, read back as the current band while bit 1
                              of CTRL is 0
2        TRIM    5:4   1      pump trim (the pump's current in steps of 25 %, 1 is nominal).
                              Only code 1 is accepted, and a write with another code is
                              refused whole (BAND and TRIM keep their values and BADWR is
                              set)
3        STATUS  0     0      LOCK
3        STATUS  1     0      LOL, sticky until a start is written, and set as long as the
                              reference is missing
3        STATUS  2     0      FAIL: no band covers the reference, or no lock within 4096
                              reference cycles of the release
3        STATUS  3     0      BUSY: a start is in flight or the sequence runs
3        STATUS  4     0      BADWR: the last write to N or BAND/TRIM was refused (cleared by
                              an accepted write to either)
=======  ======  ====  =====  ==============================================================

The TRIM codes that a write may set are one mask in the register block (``TRIM_ACCEPTED``, bit k
for code k), so the set can grow once the loop gain is calibrated. Today only the nominal code
keeps every row of the specification: codes 2 and 3 put the integral bandwidth at ff over its
limit, and code 0 the lock time at ss. A refused TRIM refuses the override band of the same write
as well. N is refused the same way, and a refused write then leaves the register exactly as it
was, so firmware that sees BADWR knows the next start runs with the settings it read back before.
Taking the band alone would let a start with override run a band that was written together with
a code the block did not take.

Unused bits read 0 and writes to STATUS are ignored. After a start, firmware polls STATUS until
BUSY is 0 and then reads LOCK and FAIL. BUSY is set in the same cycle as the start is written and
LOCK is cleared with it, so a poll straight after the write never sees the state of the previous
run (this also holds while the reference is missing, R4 of the design review).

Sequence
--------

A start (written, or automatic) copies N, TRIM, the override enable and the override band into
held registers and toggles a request bit towards the sequencer. The sequencer then goes through
these steps, counted in REFCLK cycles:

1. INJEN and CPEN fall and PRESET rises, which holds VCTRL at its preset voltage. One cycle later
   NSEL, TRIM and the first band are applied, so these analog controls only ever move with
   injection and pump off.
2. The band is searched by counting DIVCLK cycles over M reference cycles. With the ring at
   exactly N times the reference the count is M. Each count is preceded by a 16-cycle wait for
   the bias network. Four binary steps from band 8 keep a bit when the count is at most M (the
   ring is slow or on target), with M = 32 in the first three steps and M = 64 in the fourth.
   This leaves band b, the highest band that counted no more than M. A fifth count at M = 64
   covers the other band of the pair b and b + 1 (14 and 15 when b is 15), and the band whose
   count is nearer M is kept.
3. FAIL is set if the kept band's count lies further from M than one band step, which is the
   difference between the two counts of the pair. One step stands for half a band's reach, since
   the fine range of a band spans at least two band steps at every corner (the architecture,
   section 6). Only a reference beyond band 0 or band 15 can fail. At the top of the range a step
   is less than two counts of M = 64, so an end band is counted once more over 2M = 128 cycles and
   judged against twice the step, which keeps the count's rounding from hiding a reference two
   steps out (``doc/notes/logic-end-band-confirm.rst``). After FAIL the loop stays off with
   PRESET on.
4. After a last 16-cycle wait, PRESET falls and INJEN and CPEN rise together.
5. LOCK rises after 32 reference cycles in a row with ERR at 0. ERR is not judged for loss of
   lock before that, because the error of a release can stay above the lock window for tens of
   cycles while the loop pulls in (DR7). If LOCK has not risen 4096 reference cycles after the
   release (16.4 us at 250 MHz), the acquisition has failed. The sequencer then turns injection
   and pump off, sets PRESET and sets FAIL, as after a failed search.
6. While locked, the last 16 ERR samples are kept, and LOL is set when eight of them are 1. The
   sequencer then turns injection and pump off, sets PRESET and waits for a start. The count
   takes the falling-edge sample directly, and the sequencer acts on the count that the next
   rising edge stores. An ERR that stays at 1 therefore drops the loop on the rising edge after
   its eighth sample, 8 reference cycles after the REFCLK edge at which it rose. This path from
   the falling-edge flop through the adder into the sequencer has half a reference cycle.

With the band override the search is skipped and the written band is used. Both the count and the
fail test use the counts alone, so the same logic serves every corner without a table.

As an example, at the typical corner with N = 16 and a 250 MHz reference the search counts bands
8, 4, 6 and 5, which leaves b = 4, then counts band 4 as the other of the pair and keeps band 5
(4.08 GHz at the preset voltage against the 4.0 GHz target). LOCK comes about 1.6 us after the
start. Without override the sequence takes 224 counted cycles, six waits of 16 cycles and a few
cycles of handshake per count, about 1.5 us at 250 MHz, before the acquisition. A start that keeps
band 0 or 15 adds the 128-cycle count and its wait.

Reference watchdog and relock
-----------------------------

REFCLK divided by 16 toggles a marker bit, which the watchdog brings into the register clock
domain through a synchroniser. When the marker has not moved for 16 reg_clk cycles the watchdog
raises ref_lost. This drives the asynchronous reset of the sequencer's hold synchroniser, so
INJEN and CPEN fall and PRESET rises at once, without any REFCLK edge (DR5). LOCK and LOL follow in
the same cycle. A reference that stops low holds the mux and would stop the ring inside its
window, so the controls must not wait for a REFCLK that no longer comes. The watchdog raises
ref_lost on the 18th reg_clk edge after the marker's last change. The synchroniser and the edge
detection take up to three edges, and the 15 after them complete 16 samples without a change. From the last
REFCLK edge to INJEN and CPEN low therefore takes at most 18 reg_clk cycles.

The analog settings (NSEL, BAND, TRIM) are not touched by the hold. Once the marker moves again
ref_lost falls, and the hold is released on the second REFCLK edge. The sequencer is then idle. A
start written while the reference was missing waits, with BUSY set, and runs as soon as the
reference is back. With automatic relock set, the register block issues the start by itself after
the reference returns, or after a loss of lock reported by the sequencer. LOL stays set until
firmware writes a start.

Clock domains and crossings
---------------------------

=============================  =============  ========  ==========================================
signal                         from           to        crossing
=============================  =============  ========  ==========================================
start request                  reg_clk        ref_clk   toggle through a synchroniser
N, TRIM, override, band        reg_clk        ref_clk   held data, stable from the toggle until the
                                                        answer comes back
answer (ack)                   ref_clk        reg_clk   toggle through a synchroniser, sent after
                                                        the first bias wait
busy, lock, fail, lol          ref_clk        reg_clk   a synchroniser each
chosen band                    ref_clk        reg_clk   held data with a toggle, sent when the band
                                                        is final
REFCLK/16 marker               ref_clk        reg_clk   synchroniser in the watchdog
ref_lost                       reg_clk        ref_clk   asynchronous assertion of the hold, release
                                                        through a reset synchroniser
count gate                     ref_clk        div_clk   synchroniser, returned as gate_back
count                          div_clk        ref_clk   held data, read once gate_back is seen low
ERR                            analog         ref_clk   sampled on the falling edge, retimed on the
                                                        rising edge for the clean count, taken as
                                                        sampled by the loss count
reg_rst_n                      pin            all       reset synchroniser in each domain
=============================  =============  ========  ==========================================

Two crossings need care beyond the synchronisers. The sequencer keeps busy high for eight
reference cycles after it sets lock or fail, so that with unequal synchroniser delays BUSY never
falls before LOCK or FAIL rise. A new request is judged against ack while the sequencer is idle,
because a hold may have cut a start short before it was answered.

A count window opens when the sequencer raises the gate for M reference cycles. The counter in
the DIVCLK domain counts while its synchronised copy of the gate is high and sends that copy
back. The sequencer waits for the returned gate to fall before it reads the count, and takes the
count as zero if DIVCLK never answered within 32 reference cycles. The synchroniser delays are
equal at both ends of the window, so the count is off by at most one.

Size
----

The flow bench (``benches/flow.py``, ``make flow``) takes the logic through Yosys (read_slang)
and the stock OpenROAD flow for ASAP7 with the inputs in ``flow/``, then times the routed design
in OpenSTA, once with the slow Liberty (SS, 0.63 V, 100 C) and once with the fast one (FF,
0.77 V, 25 C), on the parasitics that the flow extracts from the layout (``6_final.spef``). The
figures below come from the extracted layout of run flow-final
(``signoff sim signoff/brimdll.toml flow --out build/signoff/flow-final``, RVT cells).

=============================  ==================================================
figure                         value
=============================  ==================================================
standard cells                 1731 (taps, ties and buffers included, no fillers)
core area                      448.1 um2 (25.4 um square die)
utilisation                    46.1 % of the core
setup slack, slow and fast     1.146 ns and 1.376 ns
hold slack, slow and fast      0.027 ns and 0.020 ns
router violations              0
=============================  ==================================================

These figures are from the logic before the loss count moved to the falling-edge sample (a new
half-cycle path into the sequencer) and before the TRIM check was added to the register block.
The flow bench has not been run on the present logic.

The flow synthesises against the slow Liberty, with a delay target of 1818 ps, and repairs the
design at both corners with 20 ps of setup and hold margin. The least setup slack is the window
counter's carry in the div_clk domain at the slow corner, and the least hold slack the second
stage of the count gate's synchroniser at the fast corner. The bench took 4.5 minutes of
wall time and 8.0 minutes of CPU on 3 cores. ``logic_layout.png`` is the routed block as
the bench draws it from ``6_final.gds`` with the klayout module, copied here by ``make flow``.
The run of ``make flow`` (run flow) gave the same figures and the same picture byte for byte,
since every step of the flow runs with fixed seeds.

.. figure:: logic_layout.png

   The routed logic (run flow-final).

The SDC (``flow/constraint.sdc``) is in the kit's ps and fF. REFCLK (ref_clk) is constrained at
300 MHz, the register clock (reg_clk) at 200 MHz and DIVCLK (div_clk) at 550 MHz, above the
fastest band's 8.2 GHz over 16 at ff. Every clock has 30 ps of setup and 10 ps of hold
uncertainty, and a derate of 5 % (0.95 early, 1.05 late) applies to cells and nets. The register
port has 30 % of the reg_clk period as its input and output delay, and the analog controls 30 %
of the ref_clk period as their output delay. ERR counts 300 ps from REFCLK's rising edge, near
which the detector makes it, so the flop on the falling edge gets its half-cycle path. The three
clocks are asynchronous to each other, because every crossing goes through a two-flop
synchroniser or is held data under a synchronised handshake. Each crossing is therefore bounded
by one period of its destination clock, datapath only, with no hold check, which the held data
meets with many cycles to spare. reg_rst_n reaches only the reset synchronisers and is bounded
by one register period from the pin, also without a hold check. The timer reports it as the one
input without an input delay.

The sign-off run plants a slip in a copy of the project with
``tests/faults/flow-crossings-unconstrained.patch``, which drops the crossing bounds from the
SDC. The timer then takes each crossing as a synchronous path between the nearest edges of its
two clocks. In a patched copy of commit 74c5564 (its run flow-fault) the flow still ended in
4.3 minutes, and the setup slack was -0.268 ns at the slow corner (band_held into the register
block) and -0.141 ns at the fast one, so the setup_slack row fails.

Verification
------------

``benches/logic.py`` (``make logic``) builds the testbench ``benches/logic/logic_tb.sv`` around
``brimdll_logic`` and the real-number model ``brimdll_model`` in Icarus and in Verilator, and runs
one list of cases at each parameter set: the committed tt, ss and ff sets and two sets that it
derives from them. The slow end is the ss set with its band table scaled so that 4.8 GHz lies half
a band step above band 15 at the preset voltage, and the fast end is the ff set scaled so that
3.2 GHz lies half a step below band 0. Icarus is built once for each set, with the set's file as
``BRIM_PARAMS``. Verilator is built once for all five and reads each set at run time from a file
that the bench writes from the set's ``.svh`` (``benches/logic/runtime_params.sv``), since its
build takes most of its time. The register clock runs at 100 MHz at tt and the slow end,
50 MHz at ss and 200 MHz at ff and the fast end. The detector's random jitter of the noise budget
is on throughout (seed 1). The testbench checks the analog controls against INJEN and CPEN on
every change. The bench prints failures (failed checks in both simulators), cases (cases that
finished in both) and reset_unknowns.

==================================  ========================================================
case                                what it checks
==================================  ========================================================
registers                           reset values of pins and registers, N, BAND, TRIM and
                                    CTRL written and read back
n_refused                           15, 20, 0 and 255 refused with N kept and BADWR set,
                                    then BADWR cleared by 17
trim_refused                        every TRIM code outside the accepted set, written with
                                    another band under override: BAND/TRIM kept and BADWR
                                    set; a refused N cleared by an accepted BAND/TRIM write;
                                    a start after a refused code runs with TRIM 1 and locks
search_n16_250mhz_held2000          search and lock within 3 us, band, pins and STATUS, then
                                    2000 locked cycles with no LOL (R1)
search at 200, 300 MHz, N = 19      search and lock at the plan's points within 3 us
second_start_queued                 a start written while another is in flight runs after it
band_override                       no search, the written band, lock
release (96 a set)                  release at 16 starting errors over one reference period,
                                    the first with the window opening 20 ps after REF falls,
                                    with the ring 1, 2.5 and 5 % slow and fast: lock, no
                                    LOL before LOCK (DR2, R2), ERR after every select window
                                    as the detector's error asks, and the 30 windows before
                                    LOCK inside W
start_error_200ps late and early    200 ps starting error with the ring on frequency: lock and
                                    no LOL before LOCK (DR7)
persistent_error_lol                reference periods alternating by 2.5 W once locked: LOL
                                    within 22 cycles, loop off, relock by a start
stuck_error_lol                     ERR forced to 1 just after a REFCLK rise once locked:
                                    INJEN and CPEN low within 8 reference cycles, LOL,
                                    STATUS 02
seven_errors_held                   ERR forced to 1 for 7 samples once locked: no LOL, and
                                    the loop stays locked
saturated_lol                       the ring forced 2.2 % fast once locked, so that REF
                                    comes after the DN bound: ERR as the error asks in each
                                    window, INJEN and CPEN low within 10 reference cycles
                                    and LOL
reference_stopped_high and _low     INJEN and CPEN low within 18 reg_clk cycles of the last
                                    REFCLK edge, LOCK low no later, BUSY and no LOCK for a
                                    start written meanwhile, relock when the reference returns
                                    (DR5, R4)
reference_stopped_auto_relock       as above with automatic relock and no start written
auto_relock_after_lol               relock without firmware after a persistent error ends
uncovered_high and _low             reference two band steps beyond band 15 or below band 0:
                                    FAIL within 600 reference cycles, loop left off
acquire_timeout                     search at N = 16 and 250 MHz, then the ring held off
                                    target from the release: FAIL alone in STATUS, INJEN and
                                    CPEN low and PRESET high within 4098 reference cycles of
                                    the release, no LOCK and no LOL
==================================  ========================================================

In acquire_timeout and saturated_lol the testbench forces the line model's frequency to N times the
reference plus three lock windows of error in each reference period (1.1 to 1.6 % fast at 250 MHz,
or as much slow where the kept band cannot run that fast) in acquire_timeout, and 2.2 % off in
saturated_lol (fast, or slow where the band cannot run that fast, and fast at every set). It also
forces the pump's current to zero. The pump would otherwise run VCTRL into its compliance limit,
which the model reports as a failure. Both forces sit in the testbench and are released when the
case ends. Neither the logic nor the model has a switch for it.

In every release case the testbench also follows the detector's error window by window. It
takes the times at which REF at the mux and FB start in each select window (at SEL's rise for an
input that is already high), adds the random delay that the detector drew for the window, and
drops a start that lands after SEL falls. ERR must then be 1 when only one input started or
when the two starts lie more than W apart, and unchanged when neither started. A window whose
REF starts later than the DN bound after FB, or never, counts as saturated, and ERR must be 1
there as well. When the sequencer raises LOCK, the 30 windows that closed more than one
reference cycle earlier must all lie inside W. The detector model sets or clears ERR only when
the later input starts or when SEL falls with one input started, so a window in which neither
input started leaves ERR as it was. The design review's resolution of V1 has ERR set when the
window opens and cleared only when both edges arrive within W, as the transistor detector does,
which reads 1 after such a window. No window of any case was of that kind, so the difference was
never exercised.

The starting error of a release is placed by stretching one reference period while the ring runs
free on its band, and measured again at the release from the last free DIVCLK edge. The planner
takes the ring's period as steady, so each release case first waits with PRESET high until VCTRL
lies within 0.1 mV of the preset voltage. The previous case leaves VCTRL where it locked, and the
fitted preset time constant is 81 ns to 203 ns, so without the wait the ring was still drifting
back towards its preset frequency while the release was planned. The planner also times the
release from the REF edge by the lag it learns in the band_override case (REFCLK's delay), not by
the delay to the mux, which is about 50 ps longer in the fitted sets. A fast ring cannot give a
first window whose error lies within its frequency error of half a ring period before REF, so
those placements land on the nearest error it can give, and the bench checks the measured error
against the planned one. The end sets run the search at their plan end and both uncovered
references.

The reset test (``benches/logic/reset_tb.sv``, Icarus) holds reg_rst_n low with every other input,
clocks included, at x, then runs the clocks, and then releases the reset with DIVCLK, ERR and the
write data still at x while it reads every address. It counts the output bits that were ever x or
z.

Results of ``signoff sim signoff/brimdll.toml logic --out build/signoff/logic-saturated`` (run
logic-saturated, model with the committed parameter sets fitted from the circuits). Each case ran
in Icarus and in Verilator and passed in both, 6060 checks in all. The run took 6 minutes 33
seconds of wall time and 6 minutes 21 seconds of CPU (369 s user and 11 s system,
``/usr/bin/time -v``) on one core. The run before it, logic-final, had every case but
saturated_lol (357 cases, 6018 checks) and gave the same figures for them. With one Verilator
build for every set, run cost-logic-after-2 printed 2.56 CPU-minutes against 4.78 for
cost-logic-before-1 on the same tree before the change, with the same run logs in both simulators
(the note "One Verilator build for every parameter set").

================  =====
figure            value
================  =====
failures          0
cases             357
reset_unknowns    0
================  =====

Time from the start write to LOCK and the band kept (Icarus, run logic-saturated). Verilator agrees
within 0.15 us. The two simulators order events of the same instant differently, so their runs of
one case are not identical. The end sets keep band 15 or 0 and so run the sixth count.

==========  ===================  ================  ==================  ================
set         N = 16, 200 MHz      N = 16, 250 MHz   N = 16, 300 MHz     N = 19, 220 MHz
==========  ===================  ================  ==================  ================
tt          2.08 us, band 2      1.61 us, band 4   1.41 us, band 7     1.91 us, band 5
ss          2.31 us, band 3      1.73 us, band 7   1.57 us, band 10    2.13 us, band 7
ff          2.00 us, band 1      1.65 us, band 3   1.29 us, band 5     1.82 us, band 3
slow end                                           1.95 us, band 15
fast end    2.77 us, band 0
==========  ===================  ================  ==================  ================

Over the 98 releases of each committed set the longest time from release to LOCK was 0.53 us at tt,
0.82 us at ss and 0.43 us at ff (Icarus, run logic-saturated), and every release locked without
LOL. With the reference stopped, INJEN and CPEN fell 17.1 to 17.9 register cycles after the last
REFCLK edge (both simulators) against the bound of 18, because each case stops the reference just
after the marker moved.

The detector model's ERR followed its error in every select window of every release case, in both
simulators (run logic-saturated). The ring 5 % fast at ss, for example, gave 1643 windows over its
16 releases in Icarus. Of these 918 lay outside W and 555 were saturated, with REF later than the
DN bound after FB or missing, and ERR was 1 after each of them. The 5 % slow ring at ss gave 3082
windows, 2355 outside W and 42 saturated. No window had neither start, and no LOCK rose with one of
its 30 windows outside W.

========  ===========  =============  ================  ========================================
set       windows      outside W      saturated         ERR not as the error asks
========  ===========  =============  ================  ========================================
tt        7682         3583           858               0
ss        10212        5808           772               0
ff        6585         2819           1158              0
========  ===========  =============  ================  ========================================

The counts are Icarus's over the 98 releases of each set. Verilator's differ by about 1 %, also
with no window wrong.

With ERR forced to 1 just after a REFCLK rise, INJEN and CPEN fell 8.00 reference cycles later
at every set, on the rising edge after the eighth falling-edge sample. The LOL pin follows through
the register clock's synchroniser and rose 11.1 to 20.1 reference cycles after the force (50 MHz
register clock at ss). With the ring held off target after the search, the acquisition timed out
4096 reference cycles after the release at every set, with FAIL alone in STATUS. The forced ring
ran at 4.053 GHz at tt, 4.063 GHz at ss and 4.044 GHz at ff, on bands 4, 6 and 3. With the
locked ring forced 2.2 % fast (4.029 GHz at tt, 4.184 GHz at ss and 4.135 GHz at ff), 9 of the
10 windows that followed were saturated, each with ERR at 1, and INJEN and CPEN fell 9.00
reference cycles after the force at every set. The window in flight at the force still had its
old error, so the eighth error sample came one cycle later than with ERR forced.
