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
       after injection over the held cycles (tt). The deck over 3.2, 4.0 and 4.8 GHz at every
       corner is *to come*.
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
     - The tuning bench prints the fine range in band steps. The model sweep of the reference
       across two bands is *to come*.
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
       relock case is *to come* with the firmware.
   * - DR6
     - Speeds were set at typical. ASAP7's slow corner is 1.3 to 1.4 times slower, so a divider
       cell of 8 GHz at tt makes about 6 GHz at ss and a ring top of 6 GHz reaches only 4.4 GHz.
     - breaks the divider and f_high rows
     - First divider cell and retime sized for 7.2 GHz at ss in divide-by-3. Band 15 at least
       5.3 GHz at ss, also cold. Band 0 at most 2.9 GHz at ff.
     - The divider bench at ss prints the highest input that still counts. The tuning bench at ss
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
     - The model bench's bandwidth over bands, N and reference at every corner: *to come*. C1 is
       ideal in the top level now.
   * - DR9
     - Nine whole-transistor runs of 0.3 to 1 us at 2 to 4 ms a step take 30 to 65 CPU-minutes a
       corner, against a CI that aims at 30 minutes.
     - wastes CI time
     - Lock and compare at most 10 minutes a corner. Start near lock from the bench's own tuning
       run. Split the run in two where a corner would pass 30 minutes.
     - Ten reference cycles of the top at tt take about 165 s (8 ns timed, 2 ps step). The lock
       bench takes about 30 minutes at tt, three times the budget; the split comes with the model
       and the run time stands on the pending list. The README records each bench's run time.
   * - DR10
     - Every kit device is 20 nm long, so a twice-minimum gate length is no kit device. The spur
       budget's terms and the mux skew were stated twice with different values.
     - minor
     - Long channels as two gates in series. Spur budget 1.8 ps worst sum, mux skew 0.5 ps.
     - The starved stages' stacked gates are in the schematics. The flicker share in the noise
       budget by source is *to come*.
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
       and 108 ns to 1.15 and 1.27 ps with no ERR after LOCK. The same run at ss and ff was not
       made.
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
       and check that LOCK is low and BUSY high until the sequence runs. The firmware relock case
       is *to come* with the firmware.
