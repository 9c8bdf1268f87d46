Starting the whole top
======================

The operating point of the whole top does not converge: gmin and source stepping both fail with
the ring's nodes forced by ``.ic``. The lock bench therefore starts every transient with ``uic``.
From zero, VBP overshoots to 0.58 V and needs about 5 ns to settle, because the 2 x 240-fin PMOS
starve gates of five stages hang on it. The first tuning points then read up to three bands low
(band 7 in place of band 4 at tt). Each run now starts VBN and VBP at the values with which the
previous free-running run ended, and measures the frequency only after 3 ns.
