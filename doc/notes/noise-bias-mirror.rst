Band DAC noise sets the random jitter
=====================================

The first noise budget on the committed cells gave 7.2 ps rms at tt, 7.6 ps at ss and 7.1 ps at
ff from 100 kHz to 125 MHz, against the specification's 4 ps (``model/noise.py``, estimate from
the schematic's simulated sensitivities and device noise). Of that, 7.2, 7.6 and 7.1 ps come from
the band DAC and its mirrors. The ring's own devices give 0.57 to 0.67 ps and the reference
buffer 0.06 to 0.11 ps, well inside their shares. The detector sees about 15 ps rms, against a
lock window of 12 to 25 ps that was sized for 2.3 ps.

The cause is the bias path's current gain. The reference generator and the DAC's diode have 2 to
4-fin devices, the DAC copies its diode by up to 19:4, and VBN is copied 30:1 from the 8-fin
diode stack into every 240-fin starve device. Each copy multiplies the noise current with the
signal. The result is common to all five stages and to every period, so it neither averages out
nor is removed by injection: between two injected edges it acts as a wrong frequency and its
error grows over the 16 periods. VBN and VBP carry only the starve gates and 1 fF of wire, so the
noise is flat up to about 100 MHz (1.5 kHz/sqrt(Hz) of ring frequency at tt). At 1 MHz the
largest shares are the reference's Npr2 (19 %), the DAC diode Nna (17 %), the reference copy Npc
(14 %) and the mirrors Npd, Npm and Nnd1 (10, 10 and 7 %).

The band DAC was rebuilt (``biasgen-noise-matching.rst``). The DAC units are now degenerated
pfets that copy a reference four times wider than before and source their current straight into
a 32-fin VBN diode, which is copied 1:7.5 into the starve devices. The reference reaches the
units through a 25 ns low-pass, and VBN and VBP are each held by 0.6 pF. Above the loop's
bandwidth the ring's frequency noise fell from 1.5 kHz/sqrt(Hz) to about 400 Hz/sqrt(Hz) at tt,
and the hold capacitors roll it off above about 100 MHz. The corner figures of the rebuilt band
DAC are in ``doc/noise.rst``.
