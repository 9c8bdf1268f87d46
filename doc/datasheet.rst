brimdll datasheet
=================

brimdll is a multiplying delay-locked loop (MDLL) that forwards a 4.0 GHz clock across a
die-to-die link. It multiplies a 250 MHz reference by N = 16, and by 16 to 19 over 3.2 to 4.8 GHz,
on ASAP7 FinFETs at 0.7 V. It is a pre-layout design on predictive models.

A ring of five current-starved stages runs on its own. Once every N output cycles the injection
counter opens a select window, in which the first stage, a multiplexer, passes the clean
reference edge in place of the ring's own edge, so the ring's accumulated phase error is thrown
away every reference cycle. In the same window a select-gated phase detector compares the two
edges, and a charge pump trims the ring's current on one capacitor (C1) until N ring periods
equal one reference period. A 4-bit band DAC sets the coarse current. The injection counter is a
chain of TSPC divide-by-2/3 cells whose modulus gating is merged into the flip-flop stages by
sequential implication (NIMP) logic. A small SystemVerilog logic block runs the start-up
sequence with band search, reports lock and loss of lock, and holds the registers.

::

   REFIN ─[refbuf]─┬─REF───────────────┐             ┌──────────── ring (five inverting stages) ───────────┐
   (50 Ω, 25 ps)   │                   ├─►[injmux]─N1─►[csinv]─N2─►[csinv]─N3─►[csinv]─N4─►[csinv]─┬─ FB ─┬─►[outbuf]─► CLKOUT
                   │       FB ─────────┘   ▲ SEL, SELB           ▲ VBN, VBP (all five stages)       │      │   (100 fF)
                   │                       │                 [biasgen]◄── B3..B0                   │      └─► injmux FB
                   ├─REF──►[selpd]◄─FB     │                     ▲ VCTRL                           │
                   │   SEL─►│ UP, DN, ERR  │                C1 ══╡                                 │
                   │        ▼              │                     │                                 │
                   │     [cpump]───────────┼─────────────────────┘  TRIM1..0, CPEN, PRESET         │
                   │                       │                                                       │
                   │                  [retime]◄── chain ──[tspc23] x4 ◄── N3 ◄──────────────────────┘
                   │            (clock N4, window N2)        ▲ NSEL1..0 (N = 16 + NSEL)
                   └─REFCLK──► logic: sequencer, band search, lock and loss of lock, registers

Every figure in this datasheet comes from the schematic (ASAP7 transistors, ideal resistors and
capacitors, estimated wire loads) simulated in ngspice 45, or from the real-number model fitted
to the schematic at each corner, and says which. No block is drawn, so no figure comes from an
extracted layout. The random jitter and the phase noise are estimates from simulated
sensitivities and device noise.

Pins
----

The IP is the analog top ``brimdll`` (SPICE, ``spice/brimdll.spice``) and the logic
``brimdll_logic`` (SystemVerilog, ``rtl/``). These are the pins that the integrating chip sees.

==============  ============  ========  ==================================================
pin             direction     clock     meaning
==============  ============  ========  ==================================================
VDD, VSS        supply                  0.7 V supply and ground of the analog top
REFIN           in (analog)             reference clock, 200 to 300 MHz
CLKOUT          out (analog)            forwarded clock, 3.2 to 4.8 GHz, into a 100 fF line
reg_clk         in                      register clock, 50 to 200 MHz
reg_rst_n       in            async     reset of the logic, active low
reg_we          in            reg_clk   write strobe, one cycle per write
reg_addr[1:0]   in            reg_clk   register address
reg_wdata[7:0]  in            reg_clk   write data
reg_rdata[7:0]  out           reg_clk   read data of reg_addr, 0 while in reset
lock, lol       out           reg_clk   LOCK and LOL, as in STATUS
==============  ============  ========  ==================================================

The analog top and the logic are joined by these nets, which the chip does not see.

=====================  ================  ==========================================================
analog top port        logic port        meaning
=====================  ================  ==========================================================
REFCLK                 ref_clk           buffered reference, sharp edges for the logic
DIVCLK                 div_clk           output of the injection counter, counted in band search
ERR                    err               detector's lock-window flag, sampled on REFCLK's fall
NSEL0, NSEL1           nsel[1:0]         N - 16
B0 to B3               band[3:0]         band code of the DAC
TRIM0, TRIM1           trim[1:0]         pump current in steps of 25 %, 1 nominal
INJEN                  injen             injection on
CPEN                   cpen              pump on
PRESET                 preset            VCTRL held at its preset voltage
=====================  ================  ==========================================================

Registers
---------

A write takes one reg_clk cycle with reg_we high. Reads are combinational from reg_addr. N, BAND
and TRIM are taken at the next start. Unused bits read 0, and writes to STATUS are ignored.

=======  ======  ====  =====  ================================================================
address  name    bits  reset  meaning
=======  ======  ====  =====  ================================================================
0        CTRL    0     0      start: writing 1 starts the sequence (reads 0)
0        CTRL    1     0      band override enable: skip the search and use BAND
0        CTRL    2     0      automatic relock after a loss of lock or of the reference
1        N       7:0   16     N from 16 to 19; another value is refused, N is kept and BADWR set
2        BAND    3:0   8      band override code; reads the current band without override
2        TRIM    5:4   1      pump trim, the pump's current in steps of 25 %, 1 nominal;
                              only 1 is accepted, another code refuses the whole write
                              and sets BADWR
3        STATUS  0     0      LOCK
3        STATUS  1     0      LOL, sticky until a start is written
3        STATUS  2     0      FAIL: no band covers the reference, or no lock within 4096
                              reference cycles of the release
3        STATUS  3     0      BUSY: a start is in flight or the sequence runs
3        STATUS  4     0      BADWR: the last write to N or BAND/TRIM was refused
=======  ======  ====  =====  ================================================================

Operating conditions
--------------------

======================  ==================================================================
condition               value
======================  ==================================================================
supply                  0.7 V, 5 % either way (0.665 to 0.735 V)
temperature             -40 to 125 °C
reference               200 to 300 MHz through 50 Ω with 25 ps edges, 250 MHz nominal
load                    100 fF line on CLKOUT
N                       16 to 19 (NSEL = N - 16)
output                  N times the reference, within 3.2 to 4.8 GHz
register clock          50 to 200 MHz
======================  ==================================================================

The frequency plan uses N = 16 for 4.0 GHz. Any N from 16 to 19 with any reference from 200 to
300 MHz may be used as long as N times the reference lies within 3.2 to 4.8 GHz.

================  ====  =============  ==================================================
output            N     reference      simulated as
================  ====  =============  ==================================================
3.2 GHz           16    200 MHz        lock on the schematic at tt (``make lock-ends``)
4.0 GHz           16    250 MHz        every schematic bench of the loop, every corner
4.18 GHz          19    220 MHz        band search and lock in the logic bench (model)
4.8 GHz           16    300 MHz        band search and lock in the logic bench (model)
4.8 GHz           19    252.63 MHz     lock on the schematic at tt (``make lock-ends``)
================  ====  =============  ==================================================

The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, resistors and capacitors 1.2 times
nominal) and ff (0.735 V, -40 °C, 0.8 times).

A start chooses the band for the die's temperature at that time. After a fall from 125 °C to
-40 °C the band no longer reaches the target: with slow transistors at 0.665 V the loop loses
lock and LOL rises, and with fast transistors at 0.735 V it keeps LOCK while off its target, with
a reference spur far over -35 dBc. Firmware writes a start after such a fall.

Specification
-------------

The table holds every row of the specification and the project's own rows, at each corner.
The three corner columns come from the whole CI run on a clean clone of commit 89f604c
(sign-off run folders ``spec/<bench>/<corner>``, named in the last column). The margin is the
distance to the limit at the worst corner, in the row's unit and as a share of the limit. The 2x
column is the worst corner with every wire load doubled (``make wires``, ``doc/wire_loads.csv``
and ``doc/wire_loads.rst``), from ``make -j8 wires`` in the same clean clone after
its CI run, except the lock window's rows, which the study does not run (development run
lw-ss-w2). Missed figures are in bold, and the reasons follow the table. Stretch rows gate
nothing.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 8 8 14 13 13

   * - row (specification's limit)
     - limit
     - tt
     - ss
     - ff
     - margin, worst corner
     - 2x wires, worst corner
     - source, run
   * - lowest frequency, band 0 at VCTRL 0.20 V
     - <= 3.2 GHz
     - 2.110
     - 1.897
     - 2.293
     - 0.907 GHz, 28 % (ff)
     - 2.220 (ff)
     - schematic, spec/tuning
   * - highest frequency, band 15 at VCTRL 0.50 V
     - >= 4.8 GHz
     - 7.561
     - 6.287
     - 8.604
     - 1.487 GHz, 31 % (ss)
     - 5.914 (ss)
     - schematic, spec/tuning
   * - least overlap of adjacent bands, share of the narrower band
     - >= 20 %
     - 58.81
     - 63.07
     - 58.27
     - 38.27 points (ff)
     - 58.27 (ff)
     - schematic, spec/tuning
   * - lock on transistors at tt, largest detector error over the last 32 reference cycles
     - <= 3 ps
     - 2.126
     -
     -
     - 0.874 ps, 29 % (tt)
     - 1.824 (tt)
     - schematic, spec/lock
   * - lock residual, the same at every corner
     - <= 3 ps
     - 2.126
     - 0.959
     - 2.040
     - 0.874 ps, 29 % (tt)
     - 1.882 (ff)
     - schematic, spec/lock
   * - reference spur after settling, 4.0 GHz
     - <= -35 dBc
     - -38.12
     - -40.63
     - -38.26
     - 3.12 dB (tt); **fails at ss, -40 °C, 0.665 V, outside the CI corners (below)**
     - -38.97 (ff)
     - schematic, spec/lock
   * - power in lock at 4.0 GHz, 100 fF load included
     - <= 6 mW at tt
     - 0.719
     -
     -
     - 5.28 mW, 88 % (tt)
     - 0.746 (tt)
     - schematic, spec/lock
   * - power, stretch
     - <= 4 mW
     - 0.719
     - 0.637
     - 0.865
     - 3.14 mW, 78 % (ff)
     - 0.888 (ff)
     - schematic, spec/lock
   * - settling into 3 ps from VCTRL 15 mV below its lock value, stretch
     - none (ns)
     - 92
     - 136
     - 56
     -
     - 124 (ss)
     - schematic, spec/lock
   * - peak period jitter from 20 mV of 10 MHz supply ripple, stretch
     - <= 5 ps
     - **no figure**
     - **95.26**
     - **no figure**
     - **missed at every corner; CLKOUT drops an edge at tt and ff**
     - **103.8 (tt); no figure at ff**
     - schematic, spec/ripple
   * - lowest duty at 4.8 GHz over 30 mismatch seeds
     - >= 45 %
     - 48.68
     - 48.14
     - 48.88
     - 3.14 points (ss)
     - 48.03 (ss)
     - schematic, spec/duty
   * - highest duty at 4.8 GHz over 30 mismatch seeds
     - <= 55 %
     - 51.26
     - 50.38
     - 51.69
     - 3.31 points (ff)
     - 51.65 (ff)
     - schematic, spec/duty
   * - spur from the static offset of detector, pump and mux, worst of 32 mismatch seeds, stretch
     - <= -35 dBc
     - **-29.61**
     - **-29.99**
     - **-29.05**
     - **missed, 5.96 dB over (ff)**
     - **-28.48 (ff)**
     - schematic, spec/offset
   * - ratios 16 to 19 miscounted with a 6 GHz input
     - none
     - 0
     - 0
     - 0
     - none miscounted; the chain counts up to 9 GHz at ss (make divider-fmax)
     - 0 (every corner)
     - schematic, spec/divider
   * - random jitter, 100 kHz to 125 MHz at 4.0 GHz (estimate)
     - <= 4 ps rms
     - 1.939
     - 1.825
     - 1.961
     - 2.04 ps, 51 % (ff)
     - 1.903 (ff); **no figure at ss**
     - model: estimate from the schematic's simulated sensitivities and device noise, spec/model
   * - lock from reset, band search included, worst over the frequency plan
     - <= 3 us
     - 2.415
     - 2.435
     - 2.385
     - 0.565 us, 19 % (ss)
     - 2.335 (tt); **no figure at ss**
     - model fitted to the schematic, spec/model
   * - integral bandwidth over bands, N, reference and accepted TRIM codes
     - <= 10 MHz
     - 4.655
     - 3.331
     - 9.297
     - 0.703 MHz, 7 % (ff)
     - 9.163 (ff); **no figure at ss**
     - model fitted to the schematic, spec/model
   * - model against transistors on a 20 ps phase step
     - <= 20 %
     - 7.21
     - 14.38
     - 3.85
     - 5.62 points (ss)
     - **22.61 (ss)**
     - model against schematic, spec/compare
   * - fresh model fit against the committed parameter set (project's row)
     - <= 5 %
     - 0
     - 0
     - 0
     - 5 points (every corner)
     - **71.6 (ff)**, by construction
     - model fit from the schematic, spec/model
   * - select window rise after the FB fall before it, worst of 3.2, 4.0 and 4.8 GHz (project's row)
     - >= 15 ps
     - 69.78
     - 77.70
     - 65.30
     - 50.30 ps, 335 % (ff)
     - 67.07 (ff)
     - schematic, spec/selwindow
   * - select window rise before the earlier of the FB and REF rises (project's row)
     - >= 15 ps
     - 34.41
     - 26.64
     - 38.77
     - 11.64 ps, 78 % (ss)
     - 19.30 (ss)
     - schematic, spec/selwindow
   * - select window fall after the later of the FB and REF rises (project's row)
     - >= 15 ps
     - 70.43
     - 75.57
     - 66.57
     - 51.57 ps, 344 % (ff)
     - 68.33 (ff)
     - schematic, spec/selwindow
   * - select window fall before the next FB fall (project's row)
     - >= 15 ps
     - 33.02
     - 27.45
     - 36.72
     - 12.45 ps, 83 % (ss)
     - 22.70 (ss)
     - schematic, spec/selwindow
   * - period just after injection against the median period (project's row, design review)
     - <= 1 ps
     - 0.937
     - **1.911**
     - **1.317**
     - **missed at ss and ff**
     - **1.540 (ff)**
     - schematic, spec/selwindow
   * - mux skew, REF to OUT against FB to OUT at 4.0 GHz (project's row, design review)
     - <= 0.5 ps
     - 0.069
     - 0.189
     - 0.212
     - 0.288 ps, 58 % (ff)
     - 0.300 (ss)
     - schematic, spec/offset
   * - lock window W, least of early and late over 3.2 to 4.8 GHz (project's row, design review)
     - >= 25 ps
     - 35.5
     - 36.5
     - 32.5
     - 7.5 ps, 30 % (ff)
     - 44.5 (ss)
     - schematic, spec/lockwindow
   * - lock window W, largest of early and late over 3.2 to 4.8 GHz (project's row, design review)
     - <= 50 ps
     - 35.5
     - 37.5
     - 33.5
     - 12.5 ps, 25 % (ss)
     - 45.5 (ss)
     - schematic, spec/lockwindow
   * - ERR with REF 150 ps late and 150 ps early (project's rows)
     - both 1
     - 1, 1
     - 1, 1
     - 1, 1
     -
     -
     - schematic, spec/lockwindow
   * - failed checks of the logic bench, Icarus and Verilator, every parameter set
     - none
     - 0
     -
     -
     - 0 failed
     - not wire-dependent
     - RTL around the model, spec/logic
   * - cases run by the logic bench
     - >= 8
     - 360
     -
     -
     - 360 cases run, 2 listed misses
     - not wire-dependent
     - RTL around the model, spec/logic
   * - output bits unknown after reset, Icarus
     - none
     - 0
     -
     -
     - 0 unknown
     - not wire-dependent
     - RTL, spec/logic
   * - failed checks of the C bring-up code through Verilator against the logic and the model
     - none
     - 0
     -
     -
     - 0 failed
     - not wire-dependent
     - C and RTL around the model, spec/firmware
   * - bring-up cases run (reset, band search, lock wait, relock, uncovered reference)
     - >= 5
     - 36
     -
     -
     - 36 cases run
     - not wire-dependent
     - C and RTL around the model, spec/firmware
   * - router violations in the logic's layout
     - none
     - 0
     -
     -
     - 0
     - not wire-dependent
     - extracted layout of the logic, spec/flow
   * - worst setup slack of the logic, slow and fast Liberty, 5 % derate
     - >= 0 ns
     - 0.994
     -
     -
     - 0.994 ns (slow Liberty)
     - not wire-dependent
     - extracted layout of the logic, spec/flow
   * - worst hold slack of the logic, slow and fast Liberty, 5 % derate
     - >= 0 ns
     - 0.019
     -
     -
     - 0.019 ns (fast Liberty)
     - not wire-dependent
     - extracted layout of the logic, spec/flow

Missed rows
~~~~~~~~~~~

Every row missed in the CI run stands on the pending list of the sign-off configuration, with its
reason. The reference spur is missed at a crossing outside the CI run's corners.

- Reference spur at ss, -40 °C and 0.665 V. At this crossing of the slow transistors with the
  cold end and the low supply (passives at 1.2), the whole transistor top released from PRESET
  with the band that the search keeps there locks, but it settles with a larger static error than
  at the three corners, FB a few ps early in every window, and its spur is about a decibel over
  -35 dBc. It stands on the pending list as unmet there (row crossings, ``doc/crossings.rst``).

- Supply ripple (stretch). The starved ring's period moves almost in proportion to VDD, about
  6.7 ps a period at the crest of the ripple, and the error of the 16 periods is taken back only
  by the injected edge. At tt and ff REF then rises before the window opens and CLKOUT drops an
  edge, so the bench gives no figure there. No ring supply regulator or VDD-tracking bias is
  designed (``doc/notes/ripple-supply.rst``, ``doc/notes/ripple-one-run.rst``).
- Spur from the static offset under mismatch (stretch). The detector and pump's error has a
  positive mean and spreads by 2.3 to 3.0 ps sigma over the seeds. No mend of the detector's
  offset has been tried (``doc/notes/offset-mismatch.rst``).
- Period just after injection at ss and ff. The select-window margins are met at every corner
  and frequency, and the mux's skew is 0.07 to 0.21 ps, but the bench reads windows 3 to 6 before
  the loop has settled, and the settled figure is set by the detector and pump's zero of net
  charge (``doc/notes/selwindow-stretch.rst``).
- The fit drift with doubled wires fails by construction, since the committed parameter sets are
  fits at the nominal wires.
- Model agreement at ss with doubled wires (22.61 %). The compare bench sets the committed 1x model
  against the 2x top. The model bench at ss with doubled wires gives no jitter, lock time or
  bandwidth, because its detector sweep ends at 32 ps and the lock window is about 45 ps there
  (``doc/wire_loads.rst``).

Tuning
------

.. figure:: tuning_curves.png

   Ring frequency against VCTRL for the 16 bands at tt, ss and ff (schematic, tuning bench:
   ring, band DAC and their bench loads, free-running). Each band is simulated at both ends of
   the fine range, 0.20 and 0.50 V, and the bench adds a few points near 3.2, 4.0 and 4.8 GHz for
   the local gain; straight lines join the simulated points, and the shading marks 3.2 to
   4.8 GHz. Runs ``build/signoff/datasheet-tuning-tt``, ``-ss`` and ``-ff``, whose figures equal
   those of the whole CI run above. Drawn by ``benches/plot_tuning.py`` (``make datasheet``).

The fine range of a band spans 2.40 band steps at tt, 2.68 at ss and 2.40 at ff, so every
frequency from 3.2 to 4.8 GHz is reached by at least two adjacent bands. The gain at 4.0 GHz is
2.67 GHz/V at tt, 1.96 at ss and 3.17 at ff (same runs).

Lock and phase noise
--------------------

.. figure:: lock_tt.png

   Detector error and VCTRL of the whole transistor top from the lock bench's start at tt, with
   VCTRL 15 mV below its lock value
   (schematic, lock bench, run ``build/signoff/brimdll.sim.lock/spec/lock/tt`` of ``make lock``
   in a fresh clone of commit 52c383f, with C1 of 0.65 pF; 1.745 ps, -46.69 dBc and 0.705 mW,
   as in the CI run, in 21.9 minutes of CPU).

.. figure:: phase_noise_tt.png

   Phase noise of the forwarded clock by source at tt, an estimate from the schematic: its
   simulated impulse sensitivity and the ``.noise`` of its devices, combined by the noise budget
   (``model/noise.py``, ``doc/noise.rst``), drawn by ``make phase-noise`` on the merged circuits
   with the held points started from the traced ring (commit bdf56ef; 1.896 ps rms at tt, band 4,
   VCTRL 0.3788 V, 160 s of CPU; the model bench's own run in CI gives the row's figure).

Power
-----

The power by block comes from a short run of the transistor top at tt in lock at 4.0 GHz
(schematic, ``benches/power_blocks.py``, run ``build/datasheet/power-tt``), made by ``make
datasheet`` and not part of CI. The run is a generated copy of the top in which each leaf cell instance takes its supply through
its own 0 V source. It starts in lock as the compare and ripple benches do (band 4, VCTRL
0.3714 V, REF placed on the ring's own edge in the first window), runs two reference cycles of
lead-in and averages each source's current over the next four, from 16.0 to 32.0 ns. The
detector's error in its six windows stayed within 2.2 ps. The cells add up to the supply's
current within 0.001 %, against the 0.5 % that the script allows, and the total of 0.705 mW equals
the lock bench's figure in the CI run. The run took 202 s of CPU and 3.4 minutes, its tuning
point and window run included. The 100 fF load on CLKOUT is charged through the output buffer, so
it is counted there. The logic is not simulated on transistors, so its power is not in the table.

.. csv-table:: Power by cell at tt, 4.0 GHz, in lock (schematic, run build/datasheet/power-tt, written by benches/power_blocks.py)
   :file: datasheet_power.csv
   :header-rows: 1

The output buffer and the four starved inverters take 70 % of the power. The four inverter
stages draw 52.7 to 62.4 µW each (``instances.csv`` of the run), the last one, on FB, the least.

Area
----

Nothing analog is drawn, so the area is given as the fin count of every cell, read from the
netlists that ``make netlist`` writes through the levels ``ring.spice``, ``divider.spice`` and
``brimdll.spice`` (``benches/fins.py``, ``make datasheet``). The capacitance column holds the
designed ideal capacitors (biasgen: 0.6 pF on each of VBN and VBP and 0.5 pF in the VCTRL filter;
cpump: 0.22 pF; the top: C1), and the wire column the estimated wire loads, which take no area of
their own.

.. csv-table:: Fins by cell (schematic netlists, written by benches/fins.py)
   :file: datasheet_fins.csv
   :header-rows: 1

The analog top has 475 devices with 11,987 fins (``make doc/datasheet_fins.csv`` on the
merged divider, mux, lock window and preset). C1 is 0.65 pF, simulated as the
specification's ideal capacitor. At an assumed MOS capacitor density of 10 fF/µm², which is not a
figure of the kit, C1 would take about 65 µm², and all 2.57 pF of designed capacitance about
257 µm². A MOS capacitor loses about two thirds of its value below threshold (the architecture,
section 6), and VCTRL runs from 0.20 to 0.50 V, so a MOS C1 in place of the ideal one would need
to be larger than this or biased in inversion. The resistors (14, in the bias generator, the pump's
preset divider and the detector's lock window) are ideal and their area is not estimated. The
logic is placed and routed by the stock OpenROAD flow in 1731 ASAP7 cells on a core of
448.1 µm² at 46.1 % utilisation (extracted layout, run flow-final, ``doc/logic.rst``).

Logic layout
------------

.. figure:: logic_layout.png

   Routed layout of the logic from the stock OpenROAD flow on the ASAP7 standard cells, drawn
   from the flow's GDS by the flow bench (``make flow``, run ``build/signoff/flow``). The core is
   25.4 µm square.

Bring-up
--------

The reference must be running when reg_rst_n is released, and the first register write is taken
on the third rising edge of reg_clk after reg_rst_n rises; writes on the first two edges are
ignored. The bring-up then goes as follows.

1. Write N (address 1) if it is not 16. A refused N or TRIM sets BADWR in STATUS. Address 2
   holds TRIM (bits 5:4) and the override band (bits 3:0) and is written whole when either is
   changed.
2. Write CTRL (address 0) with bit 0 set to start, together with the band override (bit 1) and
   automatic relock (bit 2) as wanted. BUSY is set and LOCK cleared in the same register cycle.
3. Poll STATUS (address 3) until BUSY (bit 3) is 0.
4. Read LOCK (bit 0) and FAIL (bit 2). LOCK means the loop is locked. FAIL means that no band
   covers the reference or that the kept band did not lock within 4096 reference cycles of the
   release, and the loop is then left off with PRESET on.
5. Relock: while locked, LOL (bit 1) is set when the loop loses lock or the reference stops, and
   injection and the pump are then off. A new start, step 2, relocks. With automatic relock set
   the logic starts again by itself once the reference is back or after a loss of lock. LOL stays
   set until a start is written. A start written while the reference is still missing leaves LOL
   set after the relock (STATUS reads 03), so firmware judges the state by LOCK first.

At tt with N = 16 and a 250 MHz reference LOCK comes about 1.6 µs after the start (logic bench,
model). Over the frequency plan the worst lock time is the lock-time row above. ``doc/logic.rst``
describes the sequence, the watchdog and the crossings. ``firmware/`` holds C bring-up code that
follows this sequence through the registers (``brimdll_reset``, ``brimdll_configure``,
``brimdll_lock``, ``brimdll_check`` and ``brimdll_relock``), and ``doc/firmware.rst`` lists its
return codes. A reference that no band covers ends in ``BRIMDLL_ERR_NO_BAND``.
