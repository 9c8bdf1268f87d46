Divider with doubled wires
==========================

With the wire loads doubled (wscale = 2) the divider bench at ss miscounted four ratios at
6 GHz, and the select-window bench opened no window at 4.8 GHz. The first tspc23 cell's MODO
(MOD0) rose through a 1-fin pull-up after a 1-fin three-high stack on XM, and it drove the cell's
own swallow gate, the retime D input and 2.4 fF of wire at ss. Its edge came too late for the
swallow and for the retime setup. The figures below come from the schematic.

Modulus node
------------

We first doubled the pull-up NPM4 and the XM stack (NNM2, NNM3, NNM4) to 2 fins. The chain then
counted every ratio (run div-ss-2x-a, ss, wscale 2), but SEL rose twice in each count (SEL
counted 1, 15, 1, 15 at N = 16). MOD0 now fell only 51 ps before the CKR edge that must sample
it low, and the 1-fin PMOS pair of retime's first stage could not charge S1 in that time. Q fell
66 ps after CKR, when the next window had already opened.

The fix has three parts:

- NNM5 and NNM6, the MODO pull-down, go to 2 fins, so MOD0 falls 76 ps before that CKR edge in
  place of 51 ps.
- retime's first stage (NPR1, NPR2) goes to 2 fins, so S1 charges in time and Q falls 49 ps
  after CKR.
- A buffer of two inverters (1 fin, then 2 fins) is placed on retime's D input in the divider
  level, so the 2-fin D stage and its own 1 fF wire do not load MOD0. MOD0 keeps its 1 fF wire to
  the buffer.

These timings come from a development deck of the divider bench at ss, wscale 2, 6 GHz.

Select window
-------------

With the divider mended, the select-window bench at ss with doubled wires ran at every point,
but at 4.8 GHz SEL rose only 10.71 ps before the edge and fell only 10.26 ps before FB's fall
(run selwindow-ss-2x-d). From WIN to SEL the window gate and its drivers took about 43 ps at
ss with the SEL wire at 2.4 fF, in the development deck with 32 fins of load on SEL and SELB at
4.8 GHz. We made that path stronger in retime, which brought it to 34 ps in the same deck:

===============================  ==========  ========
device                           before      after
===============================  ==========  ========
NPR8 (VBP starve)                16 fins     32 fins
NPR9 (G)                         8 fins      16 fins
NPR10 (WIN)                      8 fins      12 fins
NNR9 (WIN)                       6 fins      8 fins
NNR10 (VBN starve)               12 fins     24 fins
NPR11, NNR12 (WB inverter)       2 fins      4 fins
NPR13, NNR14 (WT pass gate)      2 fins      4 fins
NPR12, NNR13, NPR14, NNR15       6 fins      10 fins
===============================  ==========  ========

Wider WB and SEL drivers alone gained only 2 ps, because the extra load on W slowed the starved
gate itself. The stronger starve devices and WIN devices gave most of the gain. Note that the
WIN devices add 6 fins of gate on the ring's N2.

Results
-------

Divider bench, 6 GHz counting at every ratio and start state, then the highest input (from the
list 6, 7, 8 ... 12 GHz) at which N = 16 and 19 still count:

=========  ======  ======  ============  ===============  ========
run        corner  wscale  count errors  highest input    CPU time
=========  ======  ======  ============  ===============  ========
div-ss-2x  ss      2       0             6 GHz            5.8 min
div-ss-1x  ss      1       0             9 GHz            6.0 min
div-tt-1x  tt      1       0             12 GHz           6.3 min
div-ff-1x  ff      1       0             12 GHz           6.7 min
=========  ======  ======  ============  ===============  ========

With doubled wires at 7 GHz SEL again rises twice in each count, so the retime setup on MOD0's
fall sets the limit there. At 1x the chain counts to 9 GHz at ss, above the 7.2 GHz asked of the
first cell and above the 8 GHz of the earlier design.

Select-window bench, worst of 3.2, 4.0 and 4.8 GHz (the least margins are at 4.8 GHz):

=========================  ===============  ===============  ===============
figure                     selwindow-ss-2x  selwindow-ss-1x  earlier, ss 1x
=========================  ===============  ===============  ===============
SEL rise after FB fall     88.56 ps         81.40 ps         87.86 ps
SEL rise before the edge   20.30 ps         27.18 ps         20.62 ps
SEL fall after the edge    78.34 ps         73.84 ps         80.68 ps
SEL fall before FB fall    20.36 ps         25.86 ps         18.55 ps
period after injection     1.646 ps         1.461 ps         1.365 ps
CPU time                   11.9 min         10.3 min
=========================  ===============  ===============  ===============

The earlier figures at ss 1x are those of the whole CI run of commit 008fad3. Every margin meets
its 15 ps at both loads. The period after injection still misses its 1 ps, as it did before,
because REF passes the mux faster than FB. That row belongs to the mux and is not mended here.

The fault that wires the first stage's modulus term to MODI still fails the divider row. On a
patched copy netlisted again, the divider bench at tt counted no cycle at N = 17 to 19 (3 errors,
run fault-div-tt, 4.0 min of CPU).
