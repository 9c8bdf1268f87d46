Bring-up code
=============

The bring-up code in ``firmware/`` starts brimdll from a host processor through its four
registers. It is C11 in two layers. ``brimdll_hal.h`` declares the hardware layer, which the
platform that links the code supplies: register access and a time source. ``brimdll.h`` and
``brimdll.c`` contain the bring-up functions on top of it, which use nothing but the hardware layer
and ``stdint.h``. The code is built with gcc ``-std=c11 -O2 -Wall -Wextra -Werror``.

Hardware layer
--------------

=====================================================  ==============================================
function                                               what the platform provides
=====================================================  ==============================================
``uint8_t brimdll_hal_read(uint8_t address)``          read of register 0 to 3
``void brimdll_hal_write(uint8_t address, uint8_t)``   write of register 0 to 3
``uint64_t brimdll_hal_time_ns(void)``                 free-running time in nanoseconds
``void brimdll_hal_delay_ns(uint32_t duration_ns)``    a wait of at least the given time
=====================================================  ==============================================

The block's reset pin (reg_rst_n) is not part of the layer. The platform releases it before the
bring-up starts, with the reference running. The first register write is taken on the third
rising edge of reg_clk after reg_rst_n rises; earlier writes are ignored.

Functions
---------

=========================================  ================================================================
function                                   what it does
=========================================  ================================================================
``brimdll_reset()``                        checks every register at its reset value (CTRL 00, N 16,
                                           BAND/TRIM 18, STATUS 00), writes N = 0 and expects BADWR with
                                           N kept, writes every N and reads it back, writes every TRIM
                                           and expects each either read back or refused with BADWR and
                                           the old code kept, and leaves the registers at their reset
                                           values
``brimdll_configure(n, trim)``             writes N and TRIM for the next start and reads both back. The
                                           block judges both, so N = 20 comes back as ``REFUSED`` and a
                                           TRIM other than 1 as ``TRIM_REFUSED``, both from BADWR.
                                           TRIM shares address 2 with the override band, which is
                                           written back to its reset value 8
``brimdll_start()``                        writes a start with band search (no override, no automatic
                                           relock) and expects BUSY set and LOCK clear at once
``brimdll_wait_lock(timeout_ns)``          polls STATUS every 100 ns until BUSY is 0, then reports LOCK or
                                           FAIL, or ``TIMEOUT`` while BUSY is still set
``brimdll_lock(timeout_ns)``               ``brimdll_start`` and then ``brimdll_wait_lock``
``brimdll_check()``                        LOCK now: ``OK``, or ``LOST`` when LOL is set
``brimdll_relock(timeout_ns)``             nothing while LOCK is set, otherwise a start and a lock wait
``brimdll_band()``                         the band in use, from BAND/TRIM
``brimdll_result_name(result)``            the name of a return code, for logs
=========================================  ================================================================

The block accepts only the nominal TRIM code 1 today (the logic, section Registers). The
self-test in ``brimdll_reset`` does not list the accepted codes. It passes for any set that holds
the reset code and refuses the others cleanly, so it stays right when the set grows. In
``brimdll_configure`` N is written first and stays taken when TRIM is then refused, and the
block keeps its old TRIM and override band. A start after ``TRIM_REFUSED`` therefore runs with
the code that was in place (TRIM 1 after a reset), and BADWR stays set in STATUS until the next
accepted write to N or BAND/TRIM.

``BRIMDLL_LOCK_TIMEOUT_NS`` (30 us) covers the band search and the acquisition at the lowest
reference of the plan with a wide margin. A lock that never comes ends in FAIL within 4096
reference cycles of the release (20.5 us at 200 MHz), so the time-out is only reached while the
reference is missing.

Return codes
------------

=============================  =====  ============================================================
code                           value  meaning
=============================  =====  ============================================================
``BRIMDLL_OK``                 0      done, or locked
``BRIMDLL_ERR_RESET_VALUE``    1      a register did not read its reset value
``BRIMDLL_ERR_READBACK``       2      N or TRIM did not read back as written
``BRIMDLL_ERR_NO_BADWR``       3      a refused N did not set BADWR, or a refused N or TRIM changed
                                      the register
``BRIMDLL_ERR_REFUSED``        4      the block refused N (BADWR), N kept its old value
``BRIMDLL_ERR_ARGUMENT``       5      TRIM above 3
``BRIMDLL_ERR_NOT_BUSY``       6      a start did not show BUSY, or showed LOCK
``BRIMDLL_ERR_TIMEOUT``        7      BUSY still set at the time-out
``BRIMDLL_ERR_NO_BAND``        8      FAIL with the search ended on band 0 or 15: no band covers
                                      the reference
``BRIMDLL_ERR_NO_LOCK``        9      FAIL on an inner band (no lock within 4096 cycles), or no run
``BRIMDLL_ERR_LOST``           10     LOCK low with LOL set: lock or the reference was lost
``BRIMDLL_ERR_TRIM_REFUSED``   11     the block refused TRIM (BADWR), TRIM and the override band
                                      kept their old values
=============================  =====  ============================================================

STATUS has one FAIL bit for both causes. The search can only fail on band 0 or 15 (the logic,
section Sequence), so the band tells the two apart. A lock that fails after the release on band 0
or 15 is also reported as ``NO_BAND``, which is the likely cause there.

Bring-up sequence
-----------------

1. Release reg_rst_n with the reference running.
2. ``brimdll_reset()`` must return ``OK``. Any other code means the register path is broken.
3. ``brimdll_configure(n, 1)`` with the plan's N (16 to 19) and the nominal trim.
4. ``brimdll_lock(BRIMDLL_LOCK_TIMEOUT_NS)``. ``OK`` means locked, ``NO_BAND`` means the
   reference is outside the ring's range for this N, and ``TIMEOUT`` means the reference is
   missing.
5. In operation, call ``brimdll_check()`` from time to time. On ``LOST`` call
   ``brimdll_relock(timeout)``. Its start waits in the block until the reference is back, so a
   ``TIMEOUT`` there can be followed by ``brimdll_wait_lock`` calls without a new start.

As an example at the typical corner, with N = 16 and a 250 MHz reference, step 4 returns ``OK``
1.6 us after the start on band 4. With the reference stopped, ``brimdll_check`` returns ``LOST``,
``brimdll_relock(2000)`` writes a start and returns ``TIMEOUT``, and once the reference is back
``brimdll_wait_lock`` returns ``OK`` 1.8 us later.

Note that LOL stays set after such a relock, because the start that would clear it was written
while the reference was missing (the logic keeps LOL set for as long as the reference is away).
STATUS then reads 03 in lock. ``brimdll_check`` therefore looks at LOCK first and treats LOL as
the history since the last start.

Verification
------------

``benches/firmware.py`` (``make firmware``) builds the bring-up code with gcc into a static
library and links it into one Verilator build (``--cc --exe --timing``) of
``benches/firmware/firmware_harness.sv``, which holds ``brimdll_logic`` and the real-number model
``brimdll_model`` wired as in the logic bench. The C++ main ``benches/firmware/harness.cpp``
supplies the hardware layer. A register access waits for the falling edge of reg_clk, drives the
port, and for a write steps to the next falling edge, so every access takes one or two register
cycles of simulated time. The time source is the simulation time, and a delay steps the simulation.
Between firmware calls the harness sets the reference's frequency or stops it high or low. Time
advances through ``eventsPending()`` and ``nextTimeSlot()``.

The bench runs at every parameter set of the logic bench, whose functions it imports: the
committed tt, ss and ff sets and the slow and fast end sets derived from them. The one build
serves every set, and the model reads each set at run time from the file that the bench writes,
as in the logic bench's Verilator runs. The register clock
and the detector's random jitter (seed 1) are as in the logic bench. Each case resets the block
and checks what each firmware call returned against what it expects, and the pins and STATUS.

===============================  ==================================================================
case                             what it checks
===============================  ==================================================================
reset                            pins after reset, ``brimdll_reset`` ``OK``, N = 20 ``REFUSED``
                                 with N kept, TRIM 4 ``ARGUMENT``, N 17 and TRIM 2
                                 ``TRIM_REFUSED`` with STATUS 10 and BAND/TRIM 18, then N 18 and
                                 TRIM 1 ``OK`` with STATUS 00
search at 250, 200 and 300 MHz   N = 16, ``brimdll_lock`` ``OK`` within 3 us of the start, the band
                                 the logic bench expects, pins and STATUS 01
trim_refused                     N = 16 at 250 MHz, TRIM 0, 2 and 3 each ``TRIM_REFUSED`` with
                                 TRIM 1 read back, then ``brimdll_lock`` ``OK`` with the TRIM pin
                                 at 1, the band the logic bench expects and STATUS 11
lock_wait_n19_220mhz             a start, a 200 ns wait that returns ``TIMEOUT`` with BUSY set, then
                                 a wait that returns ``OK`` within 3 us of the start
relock_reference_low and _high   lock, reference stopped: pins off and ``LOST``, relock ``TIMEOUT``
                                 with STATUS 0a, reference back: ``OK`` within 3 us, LOCK set and
                                 BUSY, FAIL and BADWR clear
uncovered_high and _low          a reference two band steps beyond band 15 or below band 0 (as in
                                 the logic bench): ``NO_BAND`` within 600 reference cycles, band 15
                                 or 0, loop off, STATUS 04
search_plan_end (end sets)       4.8 GHz on band 15 at the slow end, 3.2 GHz on band 0 at the fast
                                 end, ``OK``
===============================  ==================================================================

The end sets run the plan-end search and both uncovered cases. The bench prints failures (failed
checks, simulator errors and the model's assertion count) and cases (cases that ran to their end).
A build that fails, a run that stops early or a line that the reader cannot take fails the bench.

Results
-------

Run ``build/signoff/firmware-trim`` (``signoff sim signoff/brimdll.toml firmware --out
build/signoff/firmware-trim``, model with the committed parameter sets) ran all 36 cases to
their end, and every case passed. Run firmware-final2, on the same firmware with the logic
bench one case shorter, gave the same results. The earlier run firmware-confirm, before TRIM
codes were refused, had 33 cases and passed as well.

================  =====
figure            value
================  =====
failures          0
cases             36
================  =====

The first clean run (firmware-final) failed the tt set's uncovered_high case. The band search
counted 61 on band 15 and 58 on band 14 at N = 19 and 383.84 MHz, two band steps above band 15,
so the fail test took the reference for one within reach, the loop was released into the pump's
compliance limit and LOCK rose. The sequencer now counts an end band once more over 128 cycles
before it judges it (``doc/notes/firmware-uncovered-tt.rst`` and
``doc/notes/logic-end-band-confirm.rst``), and run firmware-confirm is on that logic.

Time from the start write to LOCK and the band kept (Verilator, run firmware-trim):

==========  ==================  ==================  ==================  ==================
set         N = 16, 250 MHz     N = 16, 200 MHz     N = 16, 300 MHz     N = 19, 220 MHz
==========  ==================  ==================  ==================  ==================
tt          1.745 us, band 4    1.995 us, band 2    1.335 us, band 7    1.895 us, band 5
ss          1.670 us, band 7    2.210 us, band 3    1.530 us, band 10   2.130 us, band 7
ff          1.577 us, band 3    1.978 us, band 1    1.383 us, band 5    1.952 us, band 3
slow end                                            1.945 us, band 15
fast end                        2.797 us, band 0
==========  ==================  ==================  ==================  ==================

The trim_refused case locked in 1.625 us at tt, 1.730 us at ss and 1.663 us at ff, on the same
bands as the search at 250 MHz. After the reference returned, the relock took 1.65 to 1.81 us at
tt and ss and 1.61 to 1.68 us at ff. The run took 53 s of wall time and 59 s of CPU (53 s user
and 6 s system, ``/usr/bin/time -v``) on two cores. The five Verilator builds (``-j 2``) took
48 s of it and the five runs 3 s. With one build for every set, run cost-logic-fw-after-2 (one
core) built in 13 s and printed 0.25 CPU-minutes against 1.03 for cost-logic-fw-before-1 on the
same tree before the change, with the same run logs.
