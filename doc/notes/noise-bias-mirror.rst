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

This is not mended yet. The band DAC's noise must come down by about 6 dB to meet 4 ps at ss, and
by about 20 dB to fit the architecture's 0.8 ps share for the pump and bias. Ways to get there,
each to be checked against the range and the loop's bandwidth:

- a low-pass between the reference and DAC and the VCTRL summing node, since the band code is
  static while the loop runs. Band search changes the code every few hundred nanoseconds, so the
  filter must settle faster than that or be bypassed during the search,
- larger reference and mirror devices with a smaller final ratio, which costs bias current,
- the planned capacitors on VBN and VBP. Their pole stays at least four times above the loop's
  bandwidth, some tens of megahertz, so they take out only the top of the band.
