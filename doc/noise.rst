Noise budget
============

The random jitter of the forwarded clock is estimated, not simulated. ngspice has no periodic
noise analysis and its devices make no noise in a transient, so we combine two things that it
does simulate: how far a small charge moves the ring's edges (the impulse sensitivity function,
ISF), and how much noise every device makes at the bias points of the cycle (``.noise``). A
noiseless transient shows only the deterministic period pattern and is never quoted as random
jitter. Every figure on this page is an estimate from the schematic's simulated sensitivities and
device noise.

``model/noise.py`` makes the whole budget at one corner in about two minutes of CPU. The model
bench calls its ``budget(bench)``, and ``make phase-noise`` draws ``doc/phase_noise_tt.png``
with it.

How the estimate is made
------------------------

Ring sensitivity
~~~~~~~~~~~~~~~~

The ring runs free with its band DAC at the band and VCTRL that give 4.0 GHz. A short tuning of
its own finds them (two bands at mid VCTRL give the band step, then a secant on VCTRL), unless
the caller gives them. Its loads are those of the top level: the output buffer into 100 fF, the
first divider cell on N3, the retiming flop and its window gate on N4 and N2 with injection off
(so the real SEL and SELB hold the mux on FB), and a 2-fin gate for the detector's FB input. The
deck is ``benches/noise_ring.sp``.

One transient carries 50 charge kicks of 0.3 fC, each a 2 ps triangle of current into one ring
node: 18 on N1 (the mux output) and 8 on each of N2, N3, N4 and FB. A kick is about 1 % of the
17 to 31 fC that a node takes in one rise, and moves the edges by at most 1.6 ps. In a
development run at tt with 24 kicks on N3, kicks of 0.4 fC gave 1.92 to 2.07 times the steps of
0.2 fC at the peaks of the sensitivity, so 0.3 fC lies inside the linear range. The kicks come
2.2 periods apart on average and alternate in sign. Two fifths of a node's kicks land within
0.12 of a cycle of each of its crossings, where the sensitivity is large and changes fast.

The phase step of each kick is read from FB's later rises and falls by one least-squares fit:
every edge is an offset for its direction, a whole number of periods, a slow cubic drift and the
sum of the steps of the kicks before it. Edges within 0.6 periods after a kick are left out while
the ring recovers its amplitude (in that development run, leaving out 0.5 to 1.5 periods moved
the steps by under 0.03 ps). A kick that lands on FB's own crossing can bend the edge back over
the threshold for a picosecond, which adds a rise and a fall, so crossings of one node less than
20 ps apart are merged into the last of them. Without this, one such kick at ss gave sensitivities
ten times too large and a period jitter of 2.1 ps. VBN and VBP start at their running levels, taken from the tuning
runs. From the operating point of the stopped ring they take several nanoseconds to settle and
drift the period by about 1 ps, which first left 190 fs of residual in the fit
(``doc/notes/noise-isf-settling.rst``).

A kick's step over its charge is the node's sensitivity h (s/C) at the kick's phase, counted from
the node's own rise, and h is interpolated linearly between the kicks. N2, N3, N4 and FB are
outputs of identical stages, so their 32 kicks make one shared shape. N1, the mux output, keeps
its own 18. ``Gamma(x)`` of each node is h normalised by the charge of the node's rise (positive
Gamma advances the edges), and is written to ``gamma.csv`` in the run folder. A first version
scaled the shared shape for each node by a least-squares factor, but with eight kicks a node the
factors scattered from 0.55 to 1.0 at ss, so the shape is now shared as it is.

Device noise over the cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 64 points of one unkicked cycle, the five stages are held at that instant's node voltages and
VBN and VBP (``model/decks/noise_point.sp``, one short run a point). Each point's inner nets start
from the levels that the running ring leaves on them, traced by driving the stages through the
ring's last unkicked cycles (``model/decks/noise_trace.sp``, ``doc/notes/noise-mux-nodeset.rst``). Each node's source takes the noise current into the
node, and the output of ``.noise`` is the sum of those currents weighted by each node's h at that
instant, a rate of timing error. ``.noise`` then gives, for every device, its contribution to that
rate. A device's thermal part is its density at 1 GHz less its 1/f part there, and its flicker
strength is the 1/f part's density at 1 MHz times 1 MHz. KLU is not used (it breaks ``.noise``).

Thermal noise is white, so its timing variance per period is the sum over the points of half the
one-sided density times the point spacing. One device's flicker noise is slow against the cycle,
so its samples add in amplitude to a gain k (s per unit of a 1/f process). The sign is lost in
``.noise``, but a device carries current in one crossing of its node only, so its samples share
one sign. A starve device is one whose gate is VBN or VBP, and the budget keeps their flicker
apart from the switches'.

As a check of the thermal path, a development transient at tt (band 4, VCTRL 0.400 V) put white
current noise of 4.4e-21 A²/Hz into N3 as a seeded piecewise-linear source with 2 ps steps.
Over 219 periods FB's period jitter was 987 fs (about ±5 % from the count of periods). The shared
ISF of the first tt run, on the cells of commit b21e44c, predicted 1025 fs for it.

Band DAC and VCTRL path
~~~~~~~~~~~~~~~~~~~~~~~

The same held points give the period's sensitivity to VBN and to VBP (one ac run, with VBP's
small signal in quadrature). Through the band DAC's slopes of VBN and VBP against VCTRL, these
predict the ring's gain. The prediction lies within 20 % of the gain measured by two tuning
points 15 mV either side of the working VCTRL (``kvco_isf_ratio`` 1.04 to 1.14), which also
checks the DC part of the ISF that sets the flicker upconversion. ``benches/noise_bias.sp`` runs
``.noise`` on the band DAC with the five stages' starve gates as its load, into an output that is
the ring's frequency (the two sensitivities in Hz/V times VBN and VBP, so their correlation
counts). The spectrum is scaled by the measured over the predicted gain.

Charge pump
~~~~~~~~~~~

``benches/noise_pump.sp`` gives the detector's REF and FB edges at the same instant inside a
select window and reads the UP and DN pulses (30 to 50 ps). A second pump with both switches held
on and its output held at VCTRL gives the current noise into C1 and, with one switch on at a
time, the pump current. TRIM is code 1 (TRIM0 high), as in the lock bench. The charge of the
noise over one pulse, into C1, corrects the ring's period through the measured gain. The loop gain G = N Kvco Icp / (C1 fout²) comes from the same
figures, with C1 read from ``spice/brimdll.spice``.

Reference and output buffers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference buffer (REF's rise, driven through 50 ohm with 25 ps edges, loaded by the selected
mux, the detector and the logic) and the output buffer (CLKOUT's rise into 100 fF, driven by a
ring stage) are flattened into their decks so that kicks reach their inner nets. Every net that
can move the target edge gets ten kicks, one kick an edge, with every fourth edge left unkicked
for the baseline. At 40 points of the edge every net is held (``benches/noise_buffer.sp``) and
the same weighted ``.noise`` gives the edge's thermal variance and flicker gains. The reference's
own jitter and its 50 ohm source are outside the IP and are not counted.

The MDLL's transfer
~~~~~~~~~~~~~~~~~~~

Injection replaces the ring's edge once every N = 16 periods. Within a reference cycle k, output
edge n (0 at the injected edge) is late by::

    y[k, n] = x[k] + sum over j < n of (d[kN + j] + c[k])

where x is REF's error, d the ring's period errors and c the correction of the period that the
pump has built on C1. The detector sees e[k] = y[k, N] - x[k + 1], and the integral path sets
c[k + 1] = c[k] - (G/N) e[k] + p[k], p being the pump's own noise. We write the 16 edges of a
cycle as one vector, so the loop becomes a linear system at the reference rate, and take the
time-averaged spectrum of the output edges from the polyphase spectra of the inputs. This keeps
everything that the reset does: the ring's own error grows over at most 16 periods and its fast
parts alias to low offsets, REF's error reaches every edge, and slow period errors (flicker, the
band DAC, the pump) are taken out below about G fref / 2 pi. The output buffer's error adds to
every edge. The tests check the limits: edge n carries n periods of white ring noise (a mean of
7.5 over the 16 edges), REF's error reaches every edge, the pump's through the known geometric
sum, the detector sees 16 periods and two REF edges, and a slow period error is high-passed as
(f / corner)².

The jitter of each source is the rms over 100 kHz to 125 MHz at 4.0 GHz, the total their root
sum of squares. ``detector_jitter_ps`` is the rms of e, the ring's edge against REF at the
detector, from 100 kHz to half the reference frequency, for the model's lock and loss-of-lock
tests. For white ring noise alone it is sqrt(16 / 7.5) = 1.46 times the ring's output figure
over all offsets.

Results
-------

The figures below are estimates from the schematic's simulated sensitivities and device noise, at
4.0 GHz with N = 16. Each column is one run on the committed cells as of commit aa35637 (the
rebuilt band DAC, ``doc/notes/biasgen-noise-matching.rst``, and the injection mux and reference
buffer of the spur repair), outside signoff with the corner's models and parameters from
``signoff/brimdll.limits.toml``: ``make phase-noise`` at tt (which also drew the plot below) and
``python3 model/noise.py --corner ss`` and ``--corner ff``. The run folders are
``build/noise/CORNER/noise``.

=====================================================  ==========  ==========  ==========
figure                                                 tt          ss          ff
=====================================================  ==========  ==========  ==========
band, VCTRL (V)                                        4, 0.369    6, 0.393    3, 0.351
free-running frequency at the kicks (GHz)              4.002       3.997       3.997
ring period jitter, thermal (fs rms)                   273         312         264
free ring's phase noise at 1 MHz (dBc/Hz)              -83.1       -81.9       -83.4
gain Kvco (GHz/V)                                      2.66        2.06        3.15
ISF's prediction of Kvco over the measured one         1.05        1.14        1.04
pump current (uA), UP and DN pulses (ps)               73.7, 42    54.8, 50    98.1, 31
loop gain G                                            0.327       0.156       0.645
ring, thermal (ps rms)                                 0.591       0.654       0.611
ring, flicker of all devices (ps rms)                  0.011       0.021       0.009
ring, flicker of the starve devices (ps rms)           0.010       0.012       0.008
band DAC and VCTRL path (ps rms)                       1.72        1.49        1.88
charge pump (ps rms)                                   0.084       0.075       0.088
reference buffer (ps rms)                              0.135       0.150       0.134
output buffer (ps rms)                                 0.012       0.029       0.006
**total, 100 kHz to 125 MHz (ps rms)**                 **1.83**    **1.63**    **1.98**
phase noise at 1 MHz (dBc/Hz)                          -119.7      -117.0      -119.2
error at the detector (ps rms)                         3.91        3.43        4.39
error at the detector from the ring alone (ps rms)     1.20        1.30        1.29
CPU time of ``budget()`` with its own tuning (s)       197         180         208
=====================================================  ==========  ==========  ==========

The specification asks for at most 4 ps rms at the worst corner. The estimate is 1.98 ps at ff,
the worst of the three, which leaves about half of the limit. The first band DAC gave 7.2, 7.6
and 7.1 ps (``doc/notes/noise-bias-mirror.rst``). The architecture's budget (ring 1.5, reference
buffer 0.8, pump and bias 0.8 ps) holds for the ring and the reference buffer, and the band DAC
path is still about twice the 0.8 ps share of the pump and bias.

G here is the budget's own, from the measured gain, the pump current at trim code 1 and C1. It is
well above the plan's 0.10 at tt and 0.195 at most, which is a matter for the pump and C1. The
band DAC path depends little on it, because most of its error lies above the loop's bandwidth: in
development runs at tt, G of 0.06, 0.12 and 0.24 gave 1.74, 1.70 and 1.66 ps for that path. The
model bench calls ``budget()`` under signoff at its own lock point and with its fitted loop gain.

.. image:: phase_noise_tt.png

What the figures mean
---------------------

The ring's own devices give 0.59 to 0.65 ps, almost all of it thermal. The ring's flicker is
small (DR10): the starve devices' share is 0.008 to 0.012 ps and all flicker together 0.009 to
0.021 ps, because the loop takes out slow period errors and the reset limits how far they grow.
The ISF's DC part, which sets this share, predicts the ring's gain within 15 % at every corner.

The band DAC still gives most of the jitter. Its noise current reaches every starve device of all
five stages at once, so it does not average over the stages or the 16 periods, and the reset
cannot remove it: the error it leaves grows over 16 periods like a wrong frequency. The rebuilt
band DAC runs its replica at four times the current of the first one, filters its reference with
a 25 ns low-pass and holds VBN and VBP with 0.6 pF each. Its density of ring frequency is about
400 Hz/sqrt(Hz) above the loop's bandwidth at tt, against 1.5 kHz/sqrt(Hz) before, and falls
above about 100 MHz. At 1 MHz the filter's resistor gives about 55 % of the density, but the loop
takes out that part of the spectrum, and above the loop's bandwidth the replica diodes, the
degeneration resistors and the fine-path mirror share it.

The detector sees 3.4 to 4.4 ps rms, most of it the band DAC's error after 16 periods, against
the lock window of 12 to 25 ps (L9, R1) that was sized for 2.3 ps. Five times 4.39 ps is 22 ps,
above the window's 13 to 16 ps at ff. The ring alone gives 1.2 to 1.3 ps there, and the
reference buffer and the pump about 0.2 ps each. The matched lock window that replaced it
(design review, finding K2) sizes W for this figure: three sigma of the static offset plus 3.5
times 4.4 ps is about 25 ps, and W is now 32.5 to 37.5 ps over tt, ss and ff and 44.5 to 45.5 ps at
ss with doubled wires (lockwindow bench, development runs lw-*, schematic).

Limits of the estimate
----------------------

- Each bias point is quasi-static: the stages are held, and the inner nets of the stacks find
  their DC levels. Noise stored on an inner net while its switch is off, and released at the next
  crossing, is not counted (about kT/C of a few femtofarads, some femtoseconds an edge).
- A device's flicker samples are added with one sign, which holds because it conducts in one
  crossing of its node only.
- The divider and retiming loads of the ring are the first divider cell and the retiming flop
  themselves, the detector's FB and REF inputs a 2-fin gate each.
- The detector's own timing noise, the reference source and its 50 ohm are not counted. Supply
  and substrate noise are outside this budget.
- Above about 100 MHz of offset the band DAC's spectrum is used as if VBN and VBP moved the ring
  quasi-statically.

Running it
----------

``make phase-noise`` runs the budget at tt and writes ``doc/phase_noise_tt.png``.
``python3 model/noise.py --corner ss`` runs another corner outside signoff, and
``--band 4 --vctrl 0.40`` skips the tuning. Under signoff's environment (``SIGNOFF_DIR`` and the
rest set) the script takes the corner from it. It prints ``jitter_ps``, ``detector_jitter_ps``,
the jitter of each source as ``jitter_SOURCE_ps`` and the figures of the table, and exits
non-zero when a run fails or a figure can't be made.

``budget(bench, band=None, vctrl=None, loop_gain=None)`` returns the same figures in a dict
(jitter in ps), with ``spectra`` and ``details`` for plots and checks.
