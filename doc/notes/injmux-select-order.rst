Injection mux: a deselected REF reached the ring
=================================================

In the first cut the mux shared one starve stack between its two inputs, and each branch had its
16-fin select device next to the stack and its 120-fin data device next to OUT. With SEL low the
REF devices were shut off only at their far end, so REF's fall, 2 ns after the injected edge,
still coupled into OUT through the gate-drain capacitance of the REF data devices and into the
shared stack nodes. In the first lock run at tt the ninth period after injection was 8.8 ps
short and the spur was -28.0 dBc.

The mux is now two starved clocked inverters with their outputs joined. Each input has its own
starve stack of 2 x 240 fins (the inverter stages' starve), then its 120-fin data device, then
its 16-fin select device next to OUT. A deselected input now moves only its own stack, which
the off select device shields from OUT, and its gate couples into VBN and VBP only, where the
bias generator's hold capacitors absorb it. The two branches are identical, so REF to OUT and
FB to OUT differ only by the inputs' edges and the state of their stacks.

Moving the select devices next to OUT has a cost. When SEL switches, the node between a select
device and its data device shares its charge with OUT. At SEL's rise N1 dips by 45 to 65 mV and
at SEL's fall it rises by 35 to 48 mV. Both happen a quarter period away from the edges, and
the period pattern below includes their effect.

Results
-------

The development deck ``benches/dev/ring_injection.sp`` runs the ring with its mux, the band DAC,
the reference buffer, the injection counter and the output buffer into 100 fF, with VCTRL held
at the value that puts the ring's own edge on the reference edge (error within 2 ps), so the
pattern is close to that of lock. It averages the 16 FB periods after each of the last 8 of 14
windows and measures the mux delays in the last one. REF falls 2 ns after injection while it is
deselected. Runs from the schematic, with the bias generator's 0.6 pF hold capacitors (run
folders ``build/ring/k4-tt``, ``k5-ss``, ``k5-ff``):

================================  ============  ============  ============
figure                            tt            ss            ff
================================  ============  ============  ============
band, VCTRL                       4, 0.3706 V   7, 0.2877 V   3, 0.3520 V
error at the window (FB - REF)    -0.02 ps      -1.65 ps      +0.84 ps
REF to N1 at the injected edge    25.18 ps      26.48 ps      24.49 ps
FB to N1 at the next eight edges  25.52 ps      26.89 ps      24.81 ps
mux skew (REF to N1 - FB to N1)   -0.34 ps      -0.41 ps      -0.32 ps
first period, as run              -0.71 ps      -0.03 ps      -1.09 ps
first period, error taken out     -0.73 ps      -1.67 ps      -0.25 ps
eighth period                     -0.54 ps      -0.39 ps      -0.71 ps
ninth period (REF falls)          -0.45 ps      -0.30 ps      -0.59 ps
sixteenth period (SEL rises)      +0.43 ps      +0.55 ps      +0.02 ps
largest of the other twelve       0.23 ps       0.08 ps       0.45 ps
REF rise (20-80 %)                28.11 ps      28.29 ps      27.19 ps
FB rise (20-80 %)                 29.23 ps      29.42 ps      28.52 ps
spur of FB over the held cycles   -49.4 dBc     -45.5 dBc     -60.2 dBc
================================  ============  ============  ============

Deviations are from the mean of the 16 periods. The first period also holds the static error
at the window, which the deck does not null, so it is given as run and with the error taken out
(the pattern the loop would give if the detector had no offset). The first cut, for comparison,
had +7.3 ps and -8.8 ps. The lock bench's own pattern, with the detector and pump closing the
loop, is the figure for the spur row.

What is left
------------

The first period misses the 1 ps budget at ss in this deck: with the error taken out it is
1.67 ps short. The injected wave runs ahead of a ring wave by 1.3 ps (tt), 2.0 ps (ss) and
1.1 ps (ff) over one period. About 0.4 ps of it is in the mux, and most of the rest at ss is in
stage 5's next fall (1.2 ps faster than a ring wave's), which comes after SEL's fall has joined
the FB branch's stack node to N1 again. The lock bench's figure may differ by the detector's own
offset, since the loop nulls the detector's error and not the error at the mux inputs.

Three smaller terms stay within 0.75 ps. The eighth and ninth periods are short because the
reference buffer's replicas switch on VBN and VBP when REF falls: with the replicas on a bias
generator of their own the ninth period's term fell from 0.77 ps to 0.17 ps at tt (runs
``build/ring/k1-tt`` and ``k2-tt``). The sixteenth is long because SEL rises 44 ps before FB's
own last edge and deselects the FB branch, whose data devices then load FB differently on that
edge. With the replicas' bias isolated, stage 5 takes 24.7 ps on that edge against 23.3 ps
(run ``build/ring/probe-tt``).

Two changes were tried and not kept. Feeding the replicas through a 50 kohm, 0.2 pF filter on VBN
and VBP removed the eighth and ninth terms but doubled the sixteenth (+1.4 ps at tt, run
``build/ring/rc1-tt``), because the replicas' kick at REF's rise had been offsetting it. Data
devices of 48 fins in place of 120 turned the sixteenth period's term over (0.85 ps shorter than
the other free periods at tt) and widened the mux skew to -0.7 ps (run ``build/ring/d48i-tt``,
7 ps from the lock point).
