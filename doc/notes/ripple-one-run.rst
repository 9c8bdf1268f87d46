The ripple bench in one transistor top run
==========================================

The ripple bench runs the transistor top once. The start is as before: the band and VCTRL come
from the bench's own line run, and REF is placed on the ring's own edge in the first window. The
loop then gets ten reference cycles to pull in, and the 20 mV sine starts at a zero crossing on
a REFIN edge and runs for 20 reference cycles (80 ns), past both crests at 25 and 75 ns. The
second top run without the ripple is gone. In its place the CLKOUT periods of the last cycle
before the ripple are repeated every reference cycle, since a loop in lock repeats its period
pattern every cycle. The figure is still the peak difference between the rippled and the still
periods, paired edge by edge, so a lost, added or slipped edge still stops the bench with no
figure. Where the pairing fails, the bench now names the select windows in which CLKOUT or FB did
not give 16 edges.

The bench repeats periods rather than edges. A loop that is still pulling in has periods that
add up to a little less than the reference period (0.26 ps less at tt after ten cycles), and a
repeat of edges would put that whole phase change on the one period across the cycle's start.
When the loop is in lock the two are the same.


How far the loop may still move
-------------------------------

The repeated cycle stands for the still run only as far as the loop has settled before the
ripple. A pull-in that shrinks by a ratio r every cycle moves a period whose last change was d by
at most d (r + r^2 + ... + r^n) over the n = 20 cycles of the ripple. The bench reads d and r for
each period from the last three cycles before the ripple (r is taken as 1 where it reads more,
which is a drift that keeps its rate) and prints the largest bound as ``baseline_bound_ps``,
with ``baseline_drift_ps_per_cycle`` and ``baseline_ratio``. It fails when the bound is more
than a tenth of the distance between the figure and the 5 ps limit, the share that the
architecture allows the time step, so that what is left of the settling can never carry the
figure across the limit.

The measurement's tests check the one-run figure against the two-run figure on known
waveforms. A loop pattern repeated every reference cycle is modulated by a 10 MHz sine of
2.5 ps and of 90 ps on the periods, and the one run gives the two-run figure and the sine's peak.
On a pull-in that shrinks by 0.89 a cycle the bound equals the still periods' largest error, and a
drift of 0.1 ps a cycle gives 2 ps over 20 cycles. The worst period is found in either order.
A lost edge under the ripple, a run that stops before the ripple's end, fewer than three locked
cycles before it, and edges that are garbled or out of order all fail.


Runs
----

Each run was budgeted from its cycle count before it started. The top run is 31.4 to 32.1
reference cycles (about 5 ns to the first REF edge, ten lead-in cycles, 20 under the ripple and
0.5 ns). With one or more window runs of about 2.4 cycles and one band's line run, that comes to
about 10 CPU-minutes at tt and ss (18 s a cycle) and 16 at ff (29 s a cycle). The runs were made
alone on one core beside other ngspice runs (schematic, user and system time):

======  =====================  ===============  ============  ===========  ==========================
corner  run                    jitter_pk_ps     bound         CPU-minutes  two-run bench
======  =====================  ===============  ============  ===========  ==========================
tt      cost-ripple-tt-2       no figure        1.49 ps       7.62         no figure (main-ripple-tt)
ss      cost-ripple-ss-1       95.257           4.93 ps       6.78         91.08 ps, 17.9 min
                                                                           (base-ripple-ss)
ff      cost-ripple-ff-1       no figure        0.80 ps       14.60        no figure (CI of 496f717)
======  =====================  ===============  ============  ===========  ==========================

At tt and ff the bench stops at the pairing and prints no bound, so the bounds in the table were
read afterwards from the runs' waveforms by the same measurement. A first run at tt
(``cost-ripple-tt-1``, 8.61 CPU-minutes) was made with an earlier version of the measurement,
which repeated edges and counted edges per reference cycle, and lost the same edges.

At tt and ff CLKOUT lost an edge in the select windows opening at 68.1 and 76.1 ns, 20 and 28 ns
into the ripple, near its first crest, as in the two-run bench. At tt CLKOUT gave 15 edges where
FB gave 16. At ff FB gave 15 as well, since its next phase came out as a runt of 0.26 V. In
those windows REF rose 16 and 30 ps before SEL at tt, and 12 and 24 ps at ff, so REF was already
high when the window opened, and the mux passed REF's level. The cause is the one in the note on
period jitter from supply ripple: the ring's period moves with VDD, and the error built up over a
reference cycle carries REF past the window's lead. The bound at tt and ff is read from the
cycles before the ripple (tt 0.297 ps a cycle at a ratio of 0.84, ff 0.193 ps at 0.81).

At ss the one-run figure is 4.18 ps above the two-run bench's 91.08 ps, within its bound of
4.93 ps. The two benches also differ in the lead-in (ten cycles against three) and the length
of the ripple (80 ns against 100 ns). To separate those, the top deck of ``cost-ripple-ss-1`` was
run again with the ripple's amplitude at zero (development run ``cost-ripple-ss-still-1``,
schematic, 6.2 CPU-minutes), and the old two-run measurement taken on the pair. The two runs'
CLKOUT edges are the same up to the ripple, and they give 91.986 ps. The one-run figure is
3.27 ps above that, and its repeated periods are up to 3.35 ps off the still run's, both within
the bound of 4.93 ps. The loop settles slowest at ss (r = 0.974, a last change of 0.32 ps a
cycle), so the bound there is close to a drift that keeps its rate.

The three corners now cost 29.0 CPU-minutes alone, against 17.9 at ss alone and 20, 18 and 39
in the CI of 580701b with two top runs side by side. Since a run in CI costs about a third more
than alone, the bench should take about 39 CPU-minutes there, half of the 77 before; it was not
run in CI. That is still more than the 16 of the budget in the
architecture, section 5, which counts about 30 cycles at 9, 9 and 14 s. The step is unchanged
(2 ps at tt and ss, 1 ps at ff). A larger step needs a comparison against a 1 ps run, which was
not made.
