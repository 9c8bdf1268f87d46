Starting the whole top
======================

The operating point of the whole top did not converge: gmin and source stepping both failed,
with or without the ring's nodes forced by ``.ic``. Starting with ``uic`` instead left the stack
nodes of the starve devices at zero, and their coupling to the 2 x 240-fin starve gates kicked
VBP to 0.85 V at the first step. VBP then needed about 5 ns to settle, the first tuning points
read up to five bands low, and forcing VBN and VBP by ``.ic`` did not help. The benches now give
ngspice ``rshunt=1e9`` (with ``itl1=500`` and ``gminsteps=50``), with which the forced operating
point converges. The shunt leaks 0.35 nA from VCTRL, a static error of 0.04 ps at 33 uA. After the
forced start VBP still settles for about 3 ns, so frequencies are read after 3.5 ns and injection
is enabled at 4 ns.
