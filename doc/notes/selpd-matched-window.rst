Lock window from a matched RC
=============================

The lock window W was a 56 kOhm RC less an unmatched NAND, inverter and pass gate. It moved with
the resistor one way and with the process the other, so it was 7 to 8 ps at ss with the passives
at 0.8 and 25 to 29 ps at ff with 1.2 (schematic, crossing runs ``selpd-lp-ss_rc08`` and
``selpd-lp-ff_rc12`` of the note "Lock window W leaves its range with the passives against the
transistors"). W must lie between 25 and 50 ps at every corner, at the crossings, with doubled
wires and over 3.2 to 4.8 GHz.

Design
------

Each request has its own window path, and REF and FB see exactly the same gates. The later edge
is compared with the earlier one delayed by the RC, so the gate delays cancel and W is the RC
delay alone.

=================  ==========================================================================
part               what it does
=================  ==========================================================================
window gate        XA1 = NOT(REF AND (SEL OR (SELB AND HD))), then a buffer and a 4-fin
                   inverter, so XA falls at REF's edge inside the window (FB makes XB the same
                   way). HD is SEL delayed by a stacked stage, which holds XA low for a while
                   after SEL falls.
window             XA drives 33 kOhm (times rspread) into WA, which carries a 16-fin gate load.
                   XB drives WB the same way.
arbiters           Two cross-coupled NOR pairs. P compares WA with XB and raises PK when FB
                   comes within W after REF. Q compares WB with XA and raises QK when REF comes
                   within W after FB. Each losing output carries a dummy load equal to the
                   error latch's input.
REF latch          RN is REF inverted while SEL and HD are low, and is held from SEL's rise
                   until HD falls. RN is low when REF was already high as the window opened.
error latch        Preset by the pulse at SEL's rise, as before. Cleared only while PK, QK and
                   RN are all high, and held until the next window.
=================  ==========================================================================

ERR is therefore 1 when the window opens and 0 after it only if both edges came within W of each
other and REF rose inside the window. An edge that never comes, a REF later than the DN bound or
a REF already high at SEL's rise all leave ERR = 1. UP and DN are made as before. The detector
now has 174 devices against 130. The window gates and the REF latch add 6 fins of gate load to
REF and to FB (a dummy on FB matches the latch) and 6 fins to SEL.

Drafts that failed
------------------

All of these are from the schematic, with the lockwindow bench or its deck.

- With the window gates driven from A and B, the arbiters released as soon as SEL fell. SEL falls
  30 ps after a late REF in the bench, and the clear did not finish in time, so W late was 29 to
  30 ps against 34 to 35 ps with SEL held 80 ps (tt, 4.0 GHz, development runs
  ``build/dev/window-hold30`` and ``window-hold80``). The window gates are now held by HD.
- A stretched SEL made as SEL OR HD through a NOR and an inverter opened the window gates two gate
  delays late. A REF that rose just after SEL was then taken at the gate's opening, and at ss
  4.8 GHz ERR stayed 0 with REF up to 64 ps early (first ``lw-ss`` run, whose folder was later
  reused). SEL now drives the window gate directly.
- With HD next to XA1 in the pull-up, the node between the two devices shared its charge onto XA1
  while HD was still low. An early REF, which comes close to SEL's rise, was slowed, and W early
  was 3 ps wider than W late and moved with the frequency (50.5 against 47.5 ps at 3.2 GHz at ff, 125 C and
  0.665 V with the passives at 1.2, in a crossing run whose folder was later reused). SEL is now next to the
  output, so the inner node is cut off while SEL is high.
- With the window gate itself driving the resistor, the resistor's current held XA 0.15 to 0.2 V
  above ground, the arbiters resolved slowly, and the window closed before the clear. At ss with
  doubled wires W late fell to 14.5 ps at 4.8 GHz, 24.5 ps at 4.0 GHz and 37.5 ps at 3.2 GHz
  (``lw-ss-w2``, first run, and ``build/dev/window-ss-w2-probe``). A buffer and a 4-fin inverter
  now drive the resistor, and HD has its own stage so that the preset chain keeps its load.
- Dummy loads with every terminal on VDD stopped the operating point at ss -40 C
  (``build/dev/window-sscold08-op``). The dummies are now inverter inputs, and the bench starts
  from zero with ``uic``.

Results
-------

Schematic, lockwindow bench (the detector alone, ideal REF, FB and SEL edges through 100 ohm, REF
and FB edges of an eighth of the period, SEL from a quarter period before FB to a quarter period
after it or 30 ps after a late REF). W is halfway between the last error that clears ERR and the
first that leaves it set, found in 1 ps steps, and each entry gives the least and largest of W
early and W late over 3.2, 4.0 and 4.8 GHz.

=============================  ============  ==========================================
case                           W (ps)        run
=============================  ============  ==========================================
tt                             35.5          ``build/signoff/lw-tt``
ss                             36.5 to 37.5  ``build/signoff/lw-ss``
ff                             32.5 to 33.5  ``build/signoff/lw-ff``
ss, doubled wires              44.5 to 45.5  ``build/signoff/lw-ss-w2``
ss, -40 C, passives at 0.8     26.5          ``build/cross/lockwindow-sscold08``
ff, 125 C, 0.665 V, at 1.2     45.5          ``build/cross/lockwindow-ffhot12``
=============================  ============  ==========================================

ERR is 1 with REF 150 ps late and with REF 150 ps early in every run. Each run took 2.3 to 2.5
minutes of CPU on one ngspice process (the crossings were run outside CI with the signoff variables
set by hand).

With this detector the offset bench at tt (``build/signoff/win-offset-tt``, 7.3 minutes of CPU)
gave a worst spur of -32.88 dBc (seed 26), an offset mean of 0.79 ps and sigma of 2.33 ps, and a
skew mean of -0.69 ps, against -32.79 dBc, 0.97 ps, 2.31 ps and -0.68 ps in the note "Reference
spur from the static offset under mismatch". The lock bench at tt (``build/signoff/win-lock-tt``, 19.5 minutes of CPU)
locked to a residual of 1.77 ps with a spur of -47.01 dBc and 0.707 mW.
