A leaner detector from levels
=============================

The first detector had 194 devices, 45 % of the whole top, and every device costs the same
in each time step of the closed-loop runs. It now has 130. The saving comes from seeing that
inside a select window neither input ever falls. FB is low when SEL rises and stays high for
half a period from its edge, past SEL's fall, and REF stays high for 2 ns. A halted ring keeps
FB high too, and releases SEL one stage delay after REF rises. So the two flip-flops with their
arming latches (44 devices) can be replaced by levels:

- A = REF AND SEL, the UP request, and B = FB AND SEL, the DN request;
- DONE = A AND B, delayed by two stacked inverters so that the later pulse reaches full height;
- BOUND = B delayed by three stacked stages, the DN bound;
- UP = A AND NOT DONE AND NOT BOUND, and DN = B AND NOT DONE AND NOT BOUND.

UP therefore starts at REF's edge, or at SEL's rise if REF is already high, DN at FB's edge,
both clear a reset delay after both have started or when SEL falls, and both are cut once the
bound has passed. The bound's three stacked stages carry 3-fin gate loads so that it sits near
a quarter period. The REF/FB skew is matched by giving both sides the same gates and loads (a
dummy inverter on A stands for the bound stage on B), and the AND of A and B is two stacks in
opposite order, so neither request reaches DONE faster.

The lock window compares the earlier edge delayed by W with the later edge, both taken from
the requests: the earlier from NOR(A, B) through 56 kOhm (times rspread) into a 4-fin gate
load, and the later from NAND(A, B) through a pass gate into the same load. A cross-coupled
NOR pair decides which arrives first. ERR is set by a short pulse as the window opens (three
stacked stages off SEL) and cleared when the later edge wins, so it stays 1 when an edge never
comes, and it is held until the next window. The UP/UPB and DN/DNB splitters are kept as they
were.

Two first drafts failed
-----------------------

With a reset delay of two plain inverters the later pulse was only 18 ps wide at tt and did
not reach full height. The net charge then grew 1.6 times faster than the error within 5 ps
of zero, and at e = +20 ps the UP pulse vanished. Two stacked inverters give a reset width of
37 ps at tt, and the charge now follows the error at the pump current within 15 %.

With a preset pulse of three plain inverters, ERR never rose at ff: the 9 ps pulse did not
flip the latch. The first two stages are now stacked and the latch's preset device has 2
fins.

Results
-------

Schematic, selpd driving cpump (trim code 1) with VCTRL held at 0.35 V by a source, the
ring's bias from biasgen near 4.0 GHz, REF, FB and SEL from 15 ps edges through 100 ohm and
two inverters, SEL from 62.5 ps before FB's edge to 62.5 ps after it (held until 30 ps after
REF when REF is later), one 4 ns reference cycle per error (development deck
``benches/dev/selpd_sweep.sp``, runs pdfinal, pdw2 and pdw3). Widths are the time each output
spends above VDD/2; the charge is what reaches VCTRL in the cycle. Positive e is a late REF.

=========  ========================  ========================  ========================
e (ps)     tt UP / DN, charge        ss UP / DN, charge        ff UP / DN, charge
=========  ========================  ========================  ========================
-80        99.8 / 38.0, +1.46 fC     115.7 / 54.1, +1.43 fC    90.3 / 28.6, +1.95 fC
-40        78.0 / 37.8, +0.98 fC     94.4 / 53.9, +0.94 fC     68.4 / 28.5, +1.26 fC
-20        57.7 / 37.5, +0.51 fC     73.9 / 53.3, +0.48 fC     48.2 / 28.3, +0.61 fC
-10        47.6 / 37.1, +0.27 fC     63.4 / 52.8, +0.25 fC     38.2 / 28.0, +0.30 fC
0          37.3 / 37.6, +0.005 fC    53.4 / 53.8, -0.010 fC    28.0 / 28.2, +0.006 fC
+10        32.9 / 43.8, -0.26 fC     48.1 / 59.3, -0.26 fC     23.7 / 34.6, -0.28 fC
+20        27.6 / 49.4, -0.52 fC     42.7 / 64.0, -0.50 fC     16.1 / 39.2, -0.65 fC
+40        0 / 52.9, -1.22 fC        0 / 71.0, -1.29 fC        0 / 39.6, -1.19 fC
+1000      0 / 52.5, -1.21 fC        0 / 74.9, -1.73 fC        0 / 39.6, -1.19 fC
=========  ========================  ========================  ========================

Near zero the charge follows the error at 26.3, 25.5 and 29.1 aC/ps, so the net charge at
e = 0 is a static offset of -0.19 ps at tt, +0.39 ps at ss and -0.21 ps at ff. The REF to UP
delay exceeds the FB to DN delay by 0.47, 0.69 and 0.35 ps. The DN bound is 52.5, 74.9 and
39.6 ps and clears the reset width (37.3, 53.4 and 28.0 ps) by 15, 21 and 12 ps; beyond the
bound a late REF gives no UP pulse. An early REF outside the window saturates near 62 ps of
net UP, the time from SEL's rise to FB's edge.

ERR was swept in 1 ps steps near the window's edges:

======  =====================  =====================
corner  W, REF early (ps)      W, REF late (ps)
======  =====================  =====================
tt      19 to 20               16 to 17
ss      23 to 24               19 to 20
ff      15 to 16               13 to 14
======  =====================  =====================

W lies within 12 to 25 ps at every corner. It scales with rspread, as an RC window must, and it
is 3 to 4 ps wider for an early REF than for a late one. ERR is 0 at e = 0 and +-10 ps and 1 at
+-40 ps, +-80 ps and with REF 1 ns late, at all three corners.

W after the mux, reference buffer and band DAC repairs
------------------------------------------------------

The window was measured again with the rebuilt band DAC supplying the pump's bias, with the same
deck by bisection on ERR in 1 ps steps between 5 and 40 ps on each side (development script
``benches/dev/selpd_window.py``, schematic, bands 4, 6 and 3 at tt, ss and ff, run folders
``build/loop/window-<corner>``). It has not moved:

======  =====================  =====================
corner  W, REF early (ps)      W, REF late (ps)
======  =====================  =====================
tt      19 to 20               16 to 17
ss      23 to 24               19 to 20
ff      15 to 16               13 to 14
======  =====================  =====================

The narrowest window, 13 ps at ff for a late REF, keeps 1 ps above the 12 ps floor, and the
widest, 24 ps at ss for an early REF, 1 ps below the 25 ps ceiling.
