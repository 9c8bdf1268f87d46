Crossings
=========

The three corners put the process, the supply, the temperature and the passives at ends that go
together: ss with 0.665 V, 125 C and passives at 1.2, ff with 0.735 V, -40 C and passives at 0.8.
The ranges allow other pairings, and some of them are worse for a block than either corner.
FinFETs at low supply can be slower cold than hot, and a block whose figure is the difference of
an RC delay and a gate delay is worst when the two move apart. So each block's shortest bench
was run once, outside CI, at four crossings:

========  =======  ========  ==========  =================  ======
name      process  temp (C)  supply (V)  rspread, cspread   wscale
========  =======  ========  ==========  =================  ======
ss_cold   ss       -40       0.665       1.2                1.0
ff_hot    ff       125       0.665       0.8                1.0
ss_rc08   ss       125       0.665       0.8                1.0
ff_rc12   ff       -40       0.735       1.2                1.0
========  =======  ========  ==========  =================  ======

ss_cold and ff_hot keep the passives of their corner. ss_rc08 and ff_rc12 put the passives
against the transistors and keep the supply and temperature of their corner.

How they were run
-----------------

For every run ``signoff sim`` writes a header that includes the kit's model file of the process
and sets ``.option seed=1``, ``.temp``, and ``.param`` lines for vdd and each corner parameter
(rspread, cspread, wscale, sigvt1). It passes the same values to a command bench as SIGNOFF_VDD,
SIGNOFF_TEMP and SIGNOFF_<PARAMETER>. The form was read from one probe run of the divider bench
at ss with ``--at temp=-40``, and the four crossing headers were written in that form.

The bench scripts (``benches/divider.py``, ``benches/tuning.py``, ``benches/duty.py``) were run
with the SIGNOFF variables set by hand, one ngspice run at a time per bench, from a copy of the
script and its deck taken at the start of each run. No seed offset was set, so the duty bench
draws seeds 1 to 30 as in CI. The development decks of the detector, the pump and the two buffers
were filled in with ``brimdll.runner.fill`` as their notes describe. To check that the drive
matches, the detector, pump and output-buffer decks were also run at tt, ss and ff, and they
reproduce the tables of the notes "A leaner detector from levels", "Pump current mirrored from
the ring" and "Output buffer duty error under threshold mismatch".

All figures are from the schematic. The divider, detector, pump and output buffer are the cells
of commit 92c9199, and the ring stage, injection mux, band DAC and reference buffer those of
commit c4a1b86. None of these cells has changed between c4a1b86 and the time of writing. Every
script and deck used is the one committed at the time of writing, except that the ss_cold
divider run used the draft of the divider bench just before commit 4d6fa07, which differs only
in keeping its waveform files. The driver scripts and every run folder are under
``build/cross/`` (untracked), and the folder names below are relative to it.

Results
-------

The limits are the specification's rows where a bench prints one (count_errors, f_low, f_high,
band_overlap, duty_min, duty_max) and otherwise the budgets of the architecture: a fine range of
two band steps, a lock window W of 12 to 25 ps, a detector and pump offset within the spur
budget's detector skew and pump share (0.5 + 0.8 = 1.3 ps), a leakage offset Ileak Tref / Icp
within 0.3 ps, the first divider cell and retime counting at 7.2 GHz, the output buffer's own duty
error within +-2 % at 4.8 GHz, and REF's 20 to 80 % edges within 5 % of FB's over 3.2 to 4.8 GHz.

For W, "a-b" means ERR is 0 with the edges a ps apart and 1 at b ps. The detector and pump rows
come from runs at each crossing's 4.0 GHz point (band and tuning input from its tuning run). The
pump's mismatch is the net current with both switches on, over the mean of up and down, across
trim codes 0 to 3 and VCTRL of 0.20, 0.35 and 0.50 V. It has no limit of its own, because its
effect in lock is part of the detector and pump offset. The reference buffer's row gives the
larger of its rise and fall mismatches against FB, at the ring frequency that the deck measured.

======================  ========  ===========================  ========  ==================  =======  ============================
block                   crossing  figure                       limit     result              verdict  run folder
======================  ========  ===========================  ========  ==================  =======  ============================
divider                 ss_cold   count_errors                 0         0                   pass     divider-ss_cold
                                  highest input (GHz)          >= 7.2    10                  pass
divider                 ff_hot    count_errors                 0         0                   pass     divider-ff_hot
                                  highest input (GHz)          >= 7.2    12 (top of search)  pass
divider                 ss_rc08   count_errors                 0         0                   pass     divider-ss_rc08
                                  highest input (GHz)          >= 7.2    11                  pass
divider                 ff_rc12   count_errors                 0         0                   pass     divider-ff_rc12
                                  highest input (GHz)          >= 7.2    12 (top of search)  pass
ring, band DAC          ss_cold   f_low (GHz)                  <= 3.2    2.047               pass     tuning-c4a1b86-ss_cold
                                  f_high (GHz)                 >= 4.8    6.468               pass
                                  band_overlap (%)             >= 20     57.0                pass
                                  fine range (band steps)      >= 2      2.31                pass
ring, band DAC          ff_hot    f_low (GHz)                  <= 3.2    2.323               pass     tuning-c4a1b86-ff_hot
                                  f_high (GHz)                 >= 4.8    7.025               pass
                                  band_overlap (%)             >= 20     66.8                pass
                                  fine range (band steps)      >= 2      2.95                pass
ring, band DAC          ss_rc08   f_low (GHz)                  <= 3.2    2.975               pass     tuning-c4a1b86-ss_rc08
                                  f_high (GHz)                 >= 4.8    7.311               pass
                                  band_overlap (%)             >= 20     59.0                pass
                                  fine range (band steps)      >= 2      2.40                pass
ring, band DAC          ff_rc12   f_low (GHz)                  <= 3.2    1.486               pass     tuning-c4a1b86-ff_rc12-stop9
                                  f_high (GHz)                 >= 4.8    5.756               pass
                                  band_overlap (%)             >= 20     62.5                pass
                                  fine range (band steps)      >= 2      2.65                pass
detector                ss_cold   W early / late (ps)          12 to 25  24-25 / 20-21       pass     selpd-lp-ss_cold
                                  offset (ps)                  +-1.3     -0.63               pass
detector                ff_hot    W early / late (ps)          12 to 25  15-16 / 12-13       pass     selpd-lp-ff_hot
                                  offset (ps)                  +-1.3     -0.07               pass
detector                ss_rc08   W early / late (ps)          12 to 25  10-11 / 7-8         fail     selpd-lp-ss_rc08
                                  offset (ps)                  +-1.3     +0.06               pass
detector                ff_rc12   W early / late (ps)          12 to 25  28-29 / 25-26       fail     selpd-lp-ff_rc12
                                  offset (ps)                  +-1.3     -0.70               pass
pump                    ss_cold   leakage offset (ps)          <= 0.3    0.047               pass     cpump-lp-ss_cold
                                  mismatch (%)                 reported  -0.2 to +0.9
pump                    ff_hot    leakage offset (ps)          <= 0.3    0.141               pass     cpump-lp-ff_hot
                                  mismatch (%)                 reported  -1.3 to +0.4
pump                    ss_rc08   leakage offset (ps)          <= 0.3    0.119               pass     cpump-lp-ss_rc08
                                  mismatch (%)                 reported  -0.7 to +0.1
pump                    ff_rc12   leakage offset (ps)          <= 0.3    0.033               pass     cpump-lp-ff_rc12
                                  mismatch (%)                 reported  -0.9 to +1.4
output buffer           ss_cold   duty error 4.8 GHz (%)       +-2       +0.16               pass     outbuf-ss_cold
output buffer           ff_hot    duty error 4.8 GHz (%)       +-2       +0.12               pass     outbuf-ff_hot
output buffer           ss_rc08   duty error 4.8 GHz (%)       +-2       -0.02               pass     outbuf-ss_rc08
output buffer           ff_rc12   duty error 4.8 GHz (%)       +-2       +0.27               pass     outbuf-ff_rc12
ring and output buffer  ss_cold   duty_min / duty_max (%)      45 / 55   47.75 / 50.40       pass     duty-ss_cold
                                  buffer's own error (%)       +-2       -0.71 to +1.42      pass
ring and output buffer  ff_hot    duty_min / duty_max (%)      45 / 55   48.06 / 50.16       pass     duty-ff_hot
                                  buffer's own error (%)       +-2       -0.80 to +1.05      pass
ring and output buffer  ss_rc08   duty_min / duty_max (%)      45 / 55   47.13 / 49.10       pass     duty-ss_rc08
                                  buffer's own error (%)       +-2       -1.24 to +0.82      pass
ring and output buffer  ff_rc12   duty_min / duty_max (%)      45 / 55   48.46 / 51.34       pass     duty-ff_rc12
                                  buffer's own error (%)       +-2       -0.16 to +1.53      pass
reference buffer        ss_cold   REF/FB edge at 3.20 GHz (%)  +-5       -0.8                pass     refbuf-3g2-ss_cold
                                  REF/FB edge at 4.01 GHz (%)  +-5       -0.9                pass     refbuf-4g0-ss_cold
                                  REF/FB edge at 4.83 GHz (%)  +-5       +0.3                pass     refbuf-4g8-ss_cold
reference buffer        ff_hot    REF/FB edge at 3.20 GHz (%)  +-5       -2.7                pass     refbuf-3g2-ff_hot
                                  REF/FB edge at 4.01 GHz (%)  +-5       -3.1                pass     refbuf-4g0-ff_hot
                                  REF/FB edge at 4.83 GHz (%)  +-5       -2.2                pass     refbuf-4g8-ff_hot
reference buffer        ss_rc08   REF/FB edge at 3.22 GHz (%)  +-5       -2.8                pass     refbuf-3g2-ss_rc08
                                  REF/FB edge at 4.04 GHz (%)  +-5       -2.1                pass     refbuf-4g0-ss_rc08
                                  REF/FB edge at 4.87 GHz (%)  +-5       -1.6                pass     refbuf-4g8-ss_rc08
reference buffer        ff_rc12   REF/FB edge at 3.19 GHz (%)  +-5       -1.9                pass     refbuf-3g2-ff_rc12
                                  REF/FB edge at 3.99 GHz (%)  +-5       -1.9                pass     refbuf-4g0-ff_rc12
                                  REF/FB edge at 4.80 GHz (%)  +-5       -0.8                pass     refbuf-4g8-ff_rc12
======================  ========  ===========================  ========  ==================  =======  ============================

Failures
--------

The lock window W fails at both passives crossings. It is 10 to 11 ps with REF early and 7 to
8 ps with REF late at ss_rc08, and 28 to 29 ps and 25 to 26 ps at ff_rc12. W is an RC delay less
a pass gate's delay, so it moves with rspread one way and with the process the other, and no
single resistor value fits both crossings. At ss_rc08 ERR is already 1 at 10 ps, so a locked
loop can report a false loss of lock from the detector's jitter alone. The cause, the figures
and a direction for the fix (a window from a stage starved by VBN and VBP) are in the note "Lock
window W leaves its range with the passives against the transistors". The other two crossings
pass within 1 ps of the limits: 24 to 25 ps at ss_cold and 12 to 13 ps at ff_hot. The detector
has since been rebuilt with a matched window, whose crossing runs are given below.

Remarks
-------

Every other figure passes. Three are near an end or needed a change to the run.

- At ss_rc08 band 0 reaches down to 2.975 GHz at VCTRL = 0.20 V. That meets f_low with 7 % to
  spare but lies above the range budget's 2.9 GHz, because the band DAC's Vgs/R reference runs
  1.5 times higher with rspread 0.8 than with 1.2. The 4.0 GHz point moves down to band 1.
- At ff_rc12 band 0 runs at 1.49 GHz, so only two FB periods fit between the tuning bench's
  3.5 ns settle time and its 6 ns end, and the bench stops because it needs three. That run is
  kept as ``tuning-c4a1b86-ff_rc12``. The figures in the table come from the same script with
  the end moved to 9 ns (``tuning-c4a1b86-ff_rc12-stop9``). The note "Tuning bench read the
  ring before its bias had settled" checked the settle time only near band 5 at tt, so the
  slowest bands at this crossing are read with less certainty.
- The divider's highest counting input is 12 GHz or more at ff_hot and ff_rc12, the top of the
  bench's list.

The first detector and pump runs took the ring's bias at band 7 (ss) or band 4 (ff) with the
tuning input at 0.32 V, as the note "Pump current mirrored from the ring" does, and the band DAC
of commit 92c9199 (folders ``selpd-NAME`` and ``cpump-NAME``). At the crossings that is not the
4.0 GHz point. They gave the same W, offsets within 0.51 ps of the table's, and leakage offsets
of 0.044, 0.153, 0.174 and 0.043 ps at ss_cold, ff_hot, ss_rc08 and ff_rc12.

Run times, one ngspice run at a time per bench: the divider bench 7.8 to 8.0 minutes a
crossing, the tuning bench 3.5 to 3.8 minutes (5.6 minutes at ff_rc12 with the longer run), the
detector deck 2.6 to 3.4 minutes (all errors and both bisections), the pump deck 3.6 to 4.5
minutes (12 points), the reference buffer deck 0.5 to 0.8 minutes a frequency, the output
buffer deck a few seconds, and the duty bench 5.9 to 6.9 minutes (30 seeds).

Lock window with the matched RC
-------------------------------

The detector's window was rebuilt as a 33 kOhm RC whose gate delays are matched by a copy of the
comparison path (note "Lock window from a matched RC"), with the range now 25 to 50 ps. The
lockwindow bench was run by hand, as above, at the two crossings that pull W furthest apart:
ss at -40 C and 0.665 V with rspread and cspread at 0.8 (sscold08), and ff at 125 C and 0.665 V
with both at 1.2 (ffhot12). W is the least and largest of W early and W late over 3.2, 4.0 and
4.8 GHz, from the schematic, with the cells of the commit that adds this section.

========  =======  ========  ==========  =================  ============  =======  ==========================
name      process  temp (C)  supply (V)  rspread, cspread   W (ps)        verdict  run folder
========  =======  ========  ==========  =================  ============  =======  ==========================
sscold08  ss       -40       0.665       0.8                26.5          pass     lockwindow-sscold08
ffhot12   ff       125       0.665       1.2                45.5          pass     lockwindow-ffhot12
========  =======  ========  ==========  =================  ============  =======  ==========================

ERR is 1 with REF 150 ps late and 150 ps early at both. Each run took about 2.4 minutes of CPU on
one core. The four crossings of the table above were not run again with this detector.

Not run
-------

- The lock, model and compare benches were not run at the crossings. The reference buffer is
  judged in the closed loop by the lock bench, so only its development deck was run.
- The closed loop fails the reference spur row at ss_cold. The whole transistor top, released
  from PRESET with the band that the search keeps there, locks at ss, -40 C and 0.665 V, but
  settles with a larger static error than at the corners (FB a few ps early in every window), and
  its reference spur is about a decibel over the specification's -35 dBc. The row stays on the
  pending list as unmet at this crossing until it is mended.
- The crossings were not run with doubled wires (wscale = 2).
- None of the crossings is a row of the project's configuration.
- The tuning, duty and reference-buffer runs use the ring, injection mux and band DAC of commit
  c4a1b86. A later change to those cells needs those runs again.
