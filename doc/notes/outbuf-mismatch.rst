Output buffer duty error under threshold mismatch
=================================================

The buffer is four inverters tapered from FB to the 100 fF line. Its own duty error is the
CLKOUT duty less the FB duty, both read at VDD/2, and its share of the duty budget at 4.8 GHz
is +-2 %.

The first cut had a 2+2 fin input stage and an 8+10 fin second stage, sized to keep the load on
FB small. Under the specification's mismatch (20 mV sigma for one fin, over the root of the fin
count) the input stage's trip point moves by about 10 mV rms, which shifts both crossings of
FB's 18 ps edges in opposite directions, and its drive moves the delay of each edge on its own.
In the duty bench at tt the buffer's error reached -1.91 % (seed 29) with a mean near -0.4 %.
A development run of the buffer alone, driven by the duty bench's nominal FB waveform at ss,
gave -2.71 % at its worst seed, outside the budget.

The input stage is now 6+6 fins and the second stage 16+20, and the last two stages are as
before (32+30 and 130+116). The larger input stage adds 8 fins to FB, about 3 % of that node's
load, which is mostly the mux's 240 fins. The input capacitance is 0.70 fF and the power into
100 fF at 4.0 GHz is 0.256 mW at tt, 0.228 mW at ss and 0.292 mW at ff (buffers_outbuf deck,
schematic), inside the 0.45 mW budget.

The buffer's own error over the seeds that the duty bench placed at 4.8 GHz (``signoff sim``
of the duty bench at each corner, schematic):

======  =======  ========================  ============
corner  nominal  over the placed seeds (%)  seeds placed
======  =======  ========================  ============
tt      +0.00 %  -1.06 to +0.72            22 of 30
ss      -0.42 %  -1.27 to +0.07            22 of 30
ff      +0.33 %  -0.70 to +1.52            23 of 30
======  =======  ========================  ============

The nominal error moves with the corner because the P/N balance of the two large stages shifts
with process and temperature. The seeds that are missing are the ones whose ring could not be
placed at 4.8 GHz (see duty-band-reach.rst).

These seeds ran on the first band DAC, whose mismatch moved the ring's current by about 37 % rms.
On the rebuilt band DAC every one of the 30 seeds is placed at every corner, and the whole duty
at CLKOUT spans 48.09 to 50.54 % at tt, 47.07 to 49.04 % at ss and 48.47 to 51.36 % at ff (duty
bench, runs bias-duty-tt, bias-duty-ss and bias-duty-ff, schematic).
