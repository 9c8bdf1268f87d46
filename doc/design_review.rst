Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete
cases through it (headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run) and reported only faults they could show. A second
reading of the plan against the specification added the cases R1 to R4. The table keeps each
finding with its failing case, its severity, the fix and the test or run that covers it. A run
that is not built yet is marked *to come*; it stands on the pending list of the sign-off
configuration until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - A retiming flop alone holds SEL for whole ring periods, but SEL may switch only while FB and
       REF agree. At 4.0 GHz a SEL that rises 10 ps after FB falls also falls 10 ps after FB falls
       again and stretches the next cycle by 10 ps (about -28 dBc).
     - breaks the spur row
     - The flop only picks the cycle. SEL is its output ANDed with the ring node N2 through a NOR
       starved like the ring, so the window is about T/2 wide around the injected edge and tracks
       the ring.
     - The lock bench prints the four SEL margins against FB and REF and the stretch of the cycle
       after injection over the held cycles at every corner, and did so at doubled wire loads
       too (``make wires``: at ss the SEL rise before the edge is 20.8 ps and the SEL fall before
       FB's fall 19.2 ps, both over 15 ps). The select-window bench (``selwindow``) holds the
       top in lock at 3.2, 4.0 and 4.8 GHz at every corner and judges the four margins and the
       stretch as rows of the configuration: the least margin is 18.55 ps (SEL fall before FB's
       fall, ss, 4.8 GHz), and the stretch, 1.36 to 1.56 ps, misses its 1 ps (whole CI run of
       commit 008fad3); it stands on the pending list.
   * - DR2
     - After band search the reference edge lies anywhere in the period. A detector armed only by
       SEL then sees FB alone and pumps one way whatever the sign, so VCTRL walks to a rail.
     - breaks lock from reset
     - UP starts at REF's edge, or at SEL's rise if REF is already high. DN starts at FB's edge.
       Both clear a reset delay after both have started, or when SEL falls.
     - The lock bench starts with the reference 100 ps outside the window. The logic bench
       (``make logic``) releases injection around the model at 16 starting errors over one
       reference period with the ring 1, 2.5 and 5 % slow and fast, at every committed parameter
       set and the plan's two ends, and every release must lock with no LOL before LOCK.
   * - DR3
     - ERR defined as "the later pulse still stands a window after the later edge" is true at zero
       error, because both pulses last a reset delay. LOCK never rises.
     - breaks lock detection
     - ERR is the earlier pulse delayed by W and sampled on the later pulse's rise, so the reset
       delay cancels. It is held to the next window and sampled on the falling REFCLK edge.
     - A selpd deck at e = 0, +-10, +-40 and +-80 ps and in 1 ps steps near the window's edges
       (``benches/dev/selpd_sweep.sp``, tt, ss, ff): ERR is 0 at 0 and +-10 ps and 1 from
       +-40 ps. The logic bench's search and lock cases at every parameter set.
   * - DR4
     - With a fine range of 1.4 band steps, a count error of one over M = 64 leaves the kept band
       out of reach (N = 16 at 300 MHz keeps band 12, whose top is 4.745 GHz), and FAIL never
       rises.
     - breaks lock and lock time
     - Fine range of at least two band steps at every corner. The last search step compares b and
       b + 1. FAIL when the kept band's count is further from M than half its reach.
     - The tuning bench prints the fine range in band steps (2.40, 2.68 and 2.40 at tt, ss and
       ff). The model bench sweeps the reference across bands at each corner with the VCTRL
       compliance assertion, and the logic bench searches at the plan's ends and fails an
       uncovered reference.
   * - DR5
     - A reference lost while low holds the mux and stops the ring inside its window. The
       watchdog's LOL reaches the sequencer through a synchroniser on the stopped REFCLK, so
       INJEN and CPEN stay high and the outputs stay dead.
     - breaks relock
     - The watchdog clears INJEN and CPEN and sets PRESET asynchronously. Their release is
       synchronised to REFCLK.
     - The logic bench stops REFCLK high and low: INJEN and CPEN low within 18 reg_clk cycles of
       the last REFCLK edge, then relock by a start and by automatic relock when the reference
       returns. A planted slip that synchronises the watchdog's hold to REFCLK
       (``tests/faults/logic-watchdog-sync.patch``) makes the logic bench fail. The firmware
       bench's relock cases stop the reference high and low under the C bring-up code, which
       sees LOST, relocks and reads LOCK once the reference is back, at every parameter set.
   * - DR6
     - Speeds were set at typical. ASAP7's slow corner is 1.3 to 1.4 times slower, so a divider
       cell of 8 GHz at tt makes about 6 GHz at ss and a ring top of 6 GHz reaches only 4.4 GHz.
     - breaks the divider and f_high rows
     - First divider cell and retime sized for 7.2 GHz at ss in divide-by-3. Band 15 at least
       5.3 GHz at ss, also cold. Band 0 at most 2.9 GHz at ff.
     - The divider bench's count at 6 GHz at every corner; ``make divider-fmax`` prints the
       highest input that still counts (9 GHz at ss, run divider-fmax-ss). The tuning bench at ss
       and ff.
   * - DR7
     - LOL as "ERR in 4 of 16 cycles" fires during acquisition. With 100 ps of starting error and
       G = 0.1 the error stays outside the window for about 18 cycles, so LOL drops INJEN and CPEN
       and the loop never settles.
     - breaks lock from reset
     - ERR counts toward LOL only while LOCK is high.
     - The logic bench's cases with a 200 ps starting error, REF early and late, with the ring on
       frequency: lock, and LOL stays 0 until LOCK.
   * - DR8
     - G up to 0.25 gives 13.8 MHz at a 300 MHz reference by the exact discrete response, over the
       10 MHz bound. A MOS C1 loses two thirds of its value below threshold and leaks.
     - breaks the integral-bandwidth row
     - G at most 0.15 everywhere. C1 is the ideal capacitor times cspread.
     - The model bench's bandwidth over bands, N and reference at every corner by the exact
       formula from the fitted G: 5.10, 3.43 and 9.56 MHz at tt, ss and ff (see N4). C1 is
       ideal in the top level.
   * - DR9
     - Nine whole-transistor runs of 0.3 to 1 us at 2 to 4 ms a step take 30 to 65 CPU-minutes a
       corner, against a CI that aims at 30 minutes.
     - wastes CI time
     - Lock and compare at most 10 minutes a corner. Start near lock from the bench's own tuning
       run. Split the run in two where a corner would pass 30 minutes.
     - Ten reference cycles of the top at tt take about 165 s (8 ns timed, 2 ps step). The lock
       bench took 28.6, 32.7 and 33.9 minutes at tt, ss and ff in the whole CI run of commit
       4231e3a, over its budget, and the compare bench 15.2 to 20.5 minutes; both stand on the
       pending list, and the split is not built. The ripple bench starts in lock and runs one
       ripple period of 100 ns twice side by side (with and without the ripple), 9.7, 8.8 and
       24.2 minutes at tt, ss and ff in the whole CI run of commit 008fad3. The README records each bench's run time.
   * - DR10
     - Every kit device is 20 nm long, so a twice-minimum gate length is no kit device. The spur
       budget's terms and the mux skew were stated twice with different values.
     - minor
     - Long channels as two gates in series. Spur budget 1.8 ps worst sum, mux skew 0.5 ps.
     - The starved stages' stacked gates are in the schematics. The noise budget gives the starve
       devices' flicker share by source, 0.009 to 0.014 ps (``doc/noise.rst``).
   * - R1
     - The lock window W of 4 ps that the plan allowed is narrow against the budgeted 1.9 ps rms
       at the detector. ERR is then 1 in a few percent of cycles, four in sixteen comes often
       enough to set LOL in tens of microseconds, and at 4 ps rms 32 clean cycles in a row almost
       never come. Noiseless transients would pass all the same.
     - breaks lock detection
     - W is at least five sigma of the detector's budgeted error plus its static offset, 12 to
       25 ps at every corner. It is made with a resistor into a gate load against a matched path,
       so it spreads far less than a gate delay.
     - The selpd development deck measures W at tt, ss and ff (16 to 20, 19 to 24 and 13 to
       16 ps, level detector). The logic bench runs the detector model with the noise budget's
       random jitter on throughout, and holds 2000 locked cycles with no LOL at each parameter
       set.
   * - R2
     - A window that opens just after REF falls keeps SEL high up to 2 ns, because the mux holds
       the ring until REF rises. An unbounded DN then pulls VCTRL down by far more than the
       saturated UP pulses of the cycles before, and the loop walks to the bottom rail.
     - breaks lock from reset
     - DN is bounded to about a quarter period after it starts, and once the bound has passed UP
       is cut too, so a late reference gives at most a bounded DN of the right sign.
     - The selpd deck with REF 1 ns late and the sweep of net charge against phase error. The
       logic bench releases injection around the model with the first window opening 20 ps after
       REF falls, the ring 1, 2.5 and 5 % slow and fast. A closed-loop transistor run at tt whose
       first window opens 20.6 ps after REF falls (``benches/dev/lock_late_start.py``, run
       build/late/tt-1), from the tuned VCTRL and from 15 mV low: the ring halts 1.94 ns, DN is
       cut by the bound after 55.5 ps with no UP (-2.0 mV on VCTRL), and the loop settles in 44
       and 108 ns to 1.15 and 1.27 ps with no ERR after LOCK. ``make lock-r2`` runs the lock
       bench from the same start (run lock-r2-tt: 40 ns to 3 ps, 1.143 ps residual, -42.65 dBc).
       The same run at ss and ff was not made.
   * - R3
     - With REF already high when SEL rises, the mux moves the ring's edge to SEL's rise, and the
       window, which follows the ring, could close just as FB rises, so a runt pulse enters the
       ring. DN never starts, nothing samples ERR, and a stale ERR of 0 can set LOCK.
     - breaks lock detection, risks a runt
     - SEL is made from N2 through a NOR starved like the ring, so after an early edge it falls a
       NOR delay after FB rises. ERR is set at every window's opening and cleared only when both
       edges come within W.
     - In the lock bench at tt, 29 windows opened with REF already high (20 to 239 ps ahead);
       SEL fell 46 to 54 ps after FB rose in each. From the other side (REF late with a fast
       ring, ``LOCK_SIDE=late``) the loop settled at tt in 120 ns to 1.35 ps. ERR with REF 1 ns late in the selpd
       development deck.
   * - R4
     - After the reference is lost, LOCK belongs to the stopped REFCLK domain and stays 1, so
       firmware that writes start and polls at once reads LOCK = 1 and BUSY = 0 with no
       reference.
     - breaks the relock report
     - The watchdog clears LOCK asynchronously together with INJEN. A start write clears LOCK and
       sets BUSY in the register clock domain until the sequencer answers.
     - The logic bench's reference-stopped cases write a start while the reference is missing
       and check that LOCK is low and BUSY high until the sequence runs. In the firmware bench's
       relock cases the bring-up code writes its start while the reference is missing, reads
       TIMEOUT with STATUS 0a (LOL and BUSY, no LOCK), then LOCK once the reference is back.

Review of the first loop
------------------------

The first transistor loop locked at tt but missed the spur row, did not settle at ss and stopped
at ff. It was read as a designer reads it, and the revised plan was given once more to a reader
who had no part in it (L1 to L11). The cases N1 to N5 were found here while the loop was closed
over the corners and crossings. Figures come from the schematic and name their runs; run folders
under ``build/`` are not committed, and CI makes the bench figures again.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - Spur -28.0 dBc at tt. Of the 16 periods after injection the ninth was 8.8 ps short, where
       REF falls 2 ns after injection and the deselected REF reached OUT through the mux's data
       devices, and the first was 7.3 ps long, because REF's sharp edge moved the mux output at
       another time than the ring's edge.
     - breaks the spur row
     - The mux is two starved clocked inverters with their outputs joined, each input with its
       own starve stack, data device and a select device next to OUT. REF comes from ring-stage
       replicas (L8). VBN and VBP are held by 0.6 pF capacitors (times cspread) in the band DAC.
     - The lock bench prints the 16 deviations at every corner. Spur -45.0, -44.8 and -39.8 dBc
       at tt, ss and ff (runs loop-final-tt, -ss, -ff). The largest deviation is -0.57 and
       +0.98 ps at tt and ff, but 2.46 ps at ss, over the plan's 1 ps: the detector's error of
       +0.81 ps shortens the first period and REF passes the mux 1.65 ps faster than FB
       (``doc/notes/lock-corners.rst``). The 1 ps budget at ss is open.
   * - L2
     - G proportional to 1/(Rp Rf C1) fell to 0.04 at ss and rose near 0.2 at ff.
     - breaks lock at ss and the bandwidth row at ff
     - The pump's current is mirrored from VBN and VBP, alpha 2 at trim 1, so
       G = alpha/(Rf C1 fref).
     - The lock bench prints G from its settling: 0.097, 0.064 and 0.188 at tt, ss and ff
       (loop-final runs), within 0.058 to 0.195. The model bench's bandwidth over the plan, see
       N4.
   * - L3
     - At ff the lock bench stopped with "Timestep too small" on a divider control input.
     - breaks lock at ff
     - A 1 ps largest step at ff, where every longer step can stop there. The 1.5 ps step at tt
       and ss moves no edge by more than 0.2 ps against 1 ps (``doc/notes/lock-bench-step.rst``).
     - The lock bench at ff locks to 1.45 ps (run loop-final-ff).
   * - L4
     - The lock run took 30 minutes at tt alone and 37 in CI.
     - wastes CI time
     - Each run budgeted from its cycle count (60, 75 and 48 cycles at tt, ss and ff), a leaner
       detector of 130 devices, the largest step that keeps the edges, tuning points three at a
       time.
     - The lock bench prints its run time. With the machine loaded the final runs took 25.1,
       27.9 and 30.2 minutes (``doc/notes/lock-run-time.rst``), against 25. The README records
       the times of the sign-off run. Open on the pending list.
   * - L5
     - The tuning bench measured 0.8 ns after start and read 2 % fast.
     - skews every tuning figure
     - VBN starts at the offset that the ring's first edges give it, and the periods are read
       from 3.5 to 6 ns.
     - ``benches/dev/ring_settling.sp`` at band 5 and 0.318 V at tt: 238.88 ps from the bench
       against 238.86 ps from the last 2 ns of a 10 ns run (run build/ring/settle2-tt).
   * - L6
     - The README needed a pip step before ``make lock``.
     - set-up
     - ``make lock`` and ``make test`` install the Python packages they import.
     - CI runs ``make test`` from a clean clone with an empty HOME.
   * - L7
     - A window that opens while REF is low halts the ring for up to 2 ns. Without a bound DN
       runs the whole time.
     - breaks lock from reset
     - DN is cut a quarter period after FB's edge by a starved delay that fires while the ring is
       halted, and UP is cut once that bound has passed.
     - The selpd development deck: the bound at 52.5, 74.9 and 39.6 ps at tt, ss and ff. The
       logic bench's releases with the first window 20 ps after REF falls. The closed-loop
       late-start run at tt (R2, ``make lock-r2``: 1.143 ps residual, -42.65 dBc, run
       lock-r2-tt).
   * - L8
     - REF's unstarved last stage followed the device corner while FB's edge stayed near 40 ps,
       about 4.9 ps of static error at ss.
     - breaks the spur row at ss
     - REF comes from two copies of ring stages 4 and 5 starved by VBN and VBP (refbuf gains the
       ports VBN and VBP), REFCLK stays sharp.
     - ``benches/dev/buffers_refbuf.sp`` at tt, ss and ff and 3.2, 4.0 and 4.8 GHz: REF's 20 to
       80 % edges within 2.9 % of FB's (runs build/ring/F1-*). In the ring with injection the
       rising edge is within 4.7 %, and the falling edge, which is neither injected nor
       compared, differs by up to 7.8 %.
   * - L9
     - W down to 4 ps against about 2.3 ps rms at the detector makes ERR and LOL trip often.
     - breaks loss-of-lock detection and lock time
     - W of 12 to 25 ps from an RC window; band search with M = 32 in the first three counts.
     - ``benches/dev/selpd_window.py`` on the repaired cells: W 19 to 20 and 16 to 17 ps at tt,
       23 to 24 and 19 to 20 ps at ss, 15 to 16 and 13 to 14 ps at ff (REF early and late). The
       logic bench's 2000 locked cycles with the detector jitter on. See N2 and N3.
   * - L10
     - A model with 2 ps rms in its detector against a noiseless transistor run gives
       step_agree_pct near 50 % by itself.
     - breaks the model-agreement row
     - The compare bench runs the model with the detector's jitter off and says so.
     - The compare bench runs the top with and without the step and compares the difference
       with the model's: 10.71 % at tt and 9.48 % at ss, 23.53 % at ff, where the model moves
       24 % more than the transistors (C1 0.6 pF). The ff miss stands on the pending list.
   * - L11
     - At ss G = 0.069 needs about 85 cycles, and a compare over 64 cycles after the step 17.6
       minutes.
     - wastes CI time
     - Lock runs budgeted by corner; the compare bench observes 32 cycles after the step.
     - The lock and compare benches print their run times; see L4.
   * - N1
     - The band DAC's noise gave a jitter estimate of 7.2 to 7.6 ps against 4 ps, and about 15 ps
       at the detector: small reference devices copied up to 30:1 into every starve device, with
       nothing on VBN and VBP to filter them. Its mismatch moved the ring's current by about 37 %
       rms, so 7 to 8 of 30 duty seeds could not be placed at 4.8 GHz.
     - breaks the jitter and duty rows
     - Degenerated PMOS DAC units from a four times wider reference through a 25 ns low-pass,
       1:7.5 replicas, 0.6 pF on VBN and VBP (``doc/notes/biasgen-noise-matching.rst``).
     - Noise budget 1.83, 1.63 and 1.98 ps at tt, ss and ff (an estimate from simulated
       sensitivities and device noise); duty bench with all 30 seeds placed at every corner.
   * - N2
     - The detector sees 3.4 to 4.4 ps rms (noise budget), above the 2.3 ps that W was sized for.
       Five times 4.4 ps is 22 ps, wider than W of 13 to 16 ps at ff.
     - margin of loss-of-lock detection
     - None yet. The logic bench runs the detector model with this jitter and holds 2000 locked
       cycles without LOL at every parameter set.
     - Logic bench. The plan's rule of W at least five times the detector's jitter is missed at
       ff and stands on the pending list.
   * - N3
     - W is an RC delay less a pass gate's delay, so it moves with rspread one way and with the
       process the other: 10 to 11 ps at ss with the passives at 0.8, 28 to 29 ps at ff with 1.2.
     - breaks loss-of-lock detection at the crossings
     - Not mended yet; a window from a stage starved by VBN and VBP is the direction
       (``doc/notes/crossings-selpd.rst``).
     - The crossings runs (``doc/crossings.rst``); on the pending list.
   * - N4
     - The detector's gain near lock and the pump's current move G more than Rf C1 alone, 0.158
       to 0.279 at ff over the plan, so the integral bandwidth reached 10.51 MHz at ff, N = 16
       and 200 MHz.
     - breaks the integral-bandwidth row at ff
     - C1 from 0.6 to 0.65 pF (times cspread). The model bench at ff then gives 9.56 MHz (run
       c1-model-ff). G from the lock bench's settling at ss falls to 0.055 (run c1-lock-ss),
       under the plan's 0.058, with the residual at 2.41 ps; that stands on the pending list.
     - The model bench's int_bw_mhz at every corner. The planted C1 fault that made this row fail
       was replaced by the pump mirror fault of K7, which a fit deck simulates.
   * - N5
     - At ss, -40 °C and 0.665 V the loop locks with FB a few ps early in every window; the spur
       is about a decibel over -35 dBc.
     - breaks the spur row at a crossing
     - Not mended yet.
     - Pending row crossings.

Review of the landed corners
----------------------------

The loop as landed after the corners and the doubled-wire study was read again as a designer
reads it (K1 to K10), and the revised plan was given to one reader who had no part in it (V1 to
V5). Figures come from the schematic or the model as the runs say; run folders under ``build/``
are not committed. The logic's part (K4's register side, K9, V1's logic cases), the divider,
the mux, the matched lock window, the switched preset, the plan from both start states, the pump
mirror fault and the full drift row are built; the structural detector model (K6) is not.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - The first tspc23 cell's MODO rose through a one-fin pull-up after a three-high one-fin stack
       and drove its own swallow gate, the retime D input and 1 fF. With doubled wires at ss four
       ratios miscounted at 6 GHz and no select window opened at 4.8 GHz.
     - breaks the divider row and lock at 4.8 GHz once wires are drawn
     - Every modulus node of tspc23 at 2 fins (MODO pull-up, pull-down and the stack that drives
       it); a two-inverter buffer on retime's D input at the divider's level; a stronger window
       gate and SEL drivers in retime (note divider-doubled-wires).
     - Divider bench at ss with wscale 2: 0 errors, counts to 6 GHz (run div-ss-2x); at 1x 0 errors
       at every corner, to 9 GHz at ss (runs div-tt-1x, div-ss-1x, div-ff-1x). Select-window bench
       at ss with wscale 2: least margins 20.30 and 20.36 ps at 4.8 GHz (run selwindow-ss-2x).
       Schematic.
   * - K2
     - W was a 56 kOhm RC less an unmatched NAND, inverter and pass gate: 7 to 8 ps at ss with
       resistors at 0.8 and 25 to 29 ps at ff with 1.2, against 3.4 to 4.4 ps rms at the detector.
     - breaks LOCK and LOL at a crossing
     - W from a 33 kOhm (times rspread) RC into a 16-fin gate load on each side, REF and FB each
       through the same gate, buffer and inverter so the gate delays cancel; two NOR arbiters, one
       for each sign; REF latched at SEL's rise; ERR set when the window opens and cleared only when
       both arbiters pass (note selpd-matched-window). LOL on 8 of 16 in the logic.
     - The lockwindow bench's rows lock_window_min (at least 25 ps) and lock_window_max (at most 50
       ps): W 35.5 ps at tt, 36.5 to 37.5 at ss, 32.5 to 33.5 at ff, 44.5 to 45.5 at ss with wscale 2
       (runs lw-tt, lw-ss, lw-ff, lw-ss-w2); crossings outside CI 26.5 and 45.5 ps (doc/crossings.rst).
       Schematic. The logic bench runs LOCK and LOL with the noise budget's jitter in the detector
       model.
   * - K3
     - While FB was selected, the node between the REF branch's data and select devices kept the
       charge of the last REF pulse and shared it onto OUT when SEL rose.
     - misses the period-pattern budget, eats the spur margin
     - Each branch of the mux a complete starved inverter whose output is always driven, joined
       to OUT by a 16 + 16 fin pass gate; REF's data devices 126 fins against FB's 120 (note
       injmux-idle-branch). The offset bench now places REF on FB's own edge after a REF pulse, as
       in lock.
     - The offset bench's mux_skew row (at most 0.5 ps): 0.068, 0.203 and 0.211 ps at tt, ss and ff,
       0.247 ps at ss with wscale 2 (runs mux-offset-tt, -ss, -ff, -ss-2x). The select-window
       stretch row reads 0.974 ps at tt (run mux-selwin-tt) and 2.567 ps at ss (3.2 GHz, run
       mux-selwin-ss), but read before the loop settles; settled it lies near 2.5 ps, set by the
       detector and pump's zero, and a trimmed REF request still left 1.205 ps at ss and 1.379 ps
       at ff (note selwindow-stretch). On the pending list as brimdll:spec:sel_stretch. Schematic.
   * - K4
     - The bandwidth row was taken at the nominal TRIM alone; at ff the two codes above it give 12.8
       and 16.5 MHz, and the registers accepted them.
     - breaks the integral-bandwidth row at a legal register value
     - The registers accept only the nominal code (TRIM_ACCEPTED in the register block) and refuse
       any other with BADWR, keeping the old code. The model bench takes the lock time and the
       bandwidth as the worst over ACCEPTED_TRIMS (kept equal to the register block's by a test),
       every band, N, reference and start state, and names the code and point of each. The
       detector's gain at 3.2, 4.0 and 4.8 GHz comes with K6, not landed.
     - The model bench's lock_time_us and int_bw_mhz (3.331 MHz at ss, 9.297 MHz at ff in runs
       fit-ss and fit-ff of the merged circuits before the noise fix, model). The logic case
       trim_refused and the firmware case trim_refused write refused codes and read them back
       unchanged with BADWR set (runs logic-saturated, firmware-trim).
   * - K5
     - Lock from reset was run only from a precharged C1. From an empty C1 at ss, 5 of 372 plan runs
       ended in FAIL, because band 8 was counted while VCTRL still rose.
     - an untested start state that failed
     - The plan starts every lock from an empty C1 and from C1 at the supply, PRESET's settling
       counted. The pump's preset is an 8-fin pass from a 16 kOhm / 16 kOhm divider powered only
       under PRESET (note model-empty-c1), fitted from its own deck.
     - The model bench's plan: 0 of 372 runs failed at ss, worst 2.525 us (run preset-model-ss2,
       model); C1 within 1 mV in 58.8 ns from empty and 71.8 ns from the supply at ss in the preset
       deck (schematic).
   * - K6
     - The detector's width table was straight pieces over 8 ps knots fitted with the ring stopped,
       so at ff the model's VCTRL deviation after the step was 24 % above the transistors'.
     - misses the model-agreement row at ff
     - A structural detector model (earlier pulse |e| plus reset, DN at its bound, later pulse
       clipped) with a residual on 4 ps knots, fitted with the ring running and REF placed from the
       measured errors at 3.2, 4.0 and 4.8 GHz, is built on the merged circuits and kept in the
       history of commit 8c52043 (note model-structural-detector there). There the compare bench
       gave 10.6, 4.82 and 2.76 % at tt, ss and ff (runs sdet-compare-tt, -ss, -ff) and the fit
       drift 0 % (sdet-model-tt, -ss, -ff), schematic against the model. It is not on this design
       yet, because its fit costs 45.6 to 55.8 CPU-minutes a corner against 15 to 20, which would
       put the whole CI past its time.
     - The compare bench's model_agreement row (at most 20 %) is met on the merged circuits with
       the landed width-table model: 7.21, 14.38 and 3.85 % at tt, ss and ff (whole CI run of
       commit 496f717, schematic against the model). The structural model is not landed, and the
       pending row lock-window names the model's ERR rule.
   * - K7
     - The fault that moved a model row patched C1 in the top netlist, which no fit deck simulates.
     - a fault that did not test what it claimed
     - The fault tests/faults/cpump-mirror-fins.patch puts 16 fins in place of 12 on the pump's up
       mirror, a block the fit simulates.
     - Its [[fault]] entry on spec:integral_bandwidth_ff, the project's row on the integral
       bandwidth at ff, where the loop gain is highest: 10.989 MHz on a patched copy (run
       cost-fault-model-ff, model from the schematic's fit).
   * - K8
     - The drift row left out PRESET_V, PRESET_TAU, the bias settling, the detector's jitter, the
       VCTRL limits and the pump leakage.
     - lets the logic bench pass on old numbers
     - The drift row's list covers every parameter that the model reads, with floors for values
       near zero; a test keeps the list equal to the names the SystemVerilog reads.
     - The model bench's fit_drift row, and tests/test_model_sets.py.
   * - K9
     - No logic case passed band search and then failed to lock, so the FAIL path after ACQUIRE had
       never run.
     - an untested error path
     - None needed in the logic: the sequencer's 4096-cycle lock time-out was already there.
     - The logic case acquire_timeout: FAIL alone, INJEN and CPEN low, PRESET high, 4096 cycles
       after the release at every set (run logic-saturated).
   * - K10
     - The whole CI took 87 minutes on 8 cores, with a top cycle of 20 to 31 s.
     - stops work from landing on a smaller machine
     - The CPU budget of the sign-off (180 and 30 CPU-minutes) and its levers. Built so far: one
       simulation a bench at a time, within the core the sign-off gives it; the compare bench on
       the committed parameter set; the ripple bench in one top run; the select-window, offset
       and lock benches from committed tuning points; searches that print no row as make
       targets; one Verilator build in the logic and firmware benches; each circuit fault on a
       row at one corner. The top's cycle at 12 s and the split at ss and ff are not built.
     - CI prints each bench's CPU time and the group totals from the sign-off's bench logs. The
       pending rows lock-run-time, compare-run-time, bench-cpu and ci-run-time hold what is over
       budget.
   * - V1
     - With ERR as the earlier pulse delayed by W and sampled on the later edge, a REF later than
       the DN bound plus W read ERR = 0.
     - breaks loss-of-lock detection
     - ERR is set when the window opens and cleared only when both edges come within W, as the
       landed detector does; the detector model clears ERR the same way.
     - The logic bench checks ERR in every release window against W (no early LOCK at ss 5 % fast
       and slow) and the case saturated_lol (run logic-saturated). The lockwindow bench's rows
       err_ref_late_150 and err_ref_early_150: ERR = 1 with REF 150 ps late and early (runs lw-tt,
       lw-ss, lw-ff, schematic).
   * - V2
     - The lock budget was worked at tt; at ss and the TRIM code below nominal the total is 3.2 us
       with M = 64.
     - breaks the 3 us row at a legal code
     - The code below nominal is refused (K4), so M = 64 stays; the worst accepted case is 2.385 us
       at ss from a precharged C1.
     - The model bench's lock_time_us, worst over the plan from an empty C1 and from the supply
       at the accepted code: 2.415, 2.435 and 2.385 us at tt, ss and ff (runs fit-tt, fit-ss,
       fit-ff, model); 2.525 us at ss in run preset-model-ss2 (model).
   * - V3
     - W between 25 and 40 ps is a ratio of 1.6, but the resistor alone spreads 1.5 times, an ideal
       capacitor another 1.5.
     - the W rule could not be met
     - The ceiling is 50 ps, with the DN bound no longer a ceiling (V1); the window's resistor and
       gate load spread together with the matched path.
     - As K2: 26.5 to 45.5 ps over the corners, doubled wires and crossings run (schematic).
   * - V4
     - The CPU budget did not close: at 20 to 31 s a cycle the ss lock run alone is 27 to 48
       minutes.
     - the budget could not be met as written
     - As K10.
     - As K10.
   * - V5
     - Relative fine tuning would leave G fref following fout, so its spread stays near three.
     - the planned cure would not cure
     - Dropped; a loop-gain calibration in the logic is the cure.
     - The calibration's own cases, when it is built.
