Injection mux: the idle branch's stored charge
==============================================

The mux is two starved inverters, one for FB and one for REF, whose outputs are joined to OUT
by a pass gate each. Each inverter has its own stacks of 2 x 240 fins (the inverter stages'
starve) and its own data devices, and its output node is always driven by its own input. The
pass gates are 16 + 16 fins, the same devices that were the select devices before, so an
input's path to OUT still has one small device in series. When SEL rises, the REF inverter's
output has been at VDD for the 2 ns that REF was low, which is where OUT is. When SEL falls,
the FB inverter's output is low because FB is high, which is again where OUT is. No node that
touches OUT is ever left floating.

Failing case
------------

In the previous mux the select devices sat between the data devices and OUT in one series
stack. While FB was selected, the node between REF's NMOS data device and its select device
was discharged by the last REF pulse and then floated for 2 ns. When SEL rose it shared that
charge onto N1, and REF passed the mux early. The design review found REF 1.6 to 2.25 ps early
at ss, from the offset bench's mean skew (-2.25 ps) and from the select-window bench's period
after injection counted from REF's edge (-1.61 ps at 4.0 GHz). Both are from the schematic.

Part of the offset bench's figure came from the bench itself. Its skew run placed REF on FB's
source edge instead of on FB, so REF arrived one ring-stage delay (14 to 18 ps) ahead of FB's
edge in the window. At that moment OUT was still rising from the previous edge, so REF had
less swing to pull down. REF was also low from the start of the run, so the floating node
never held the charge of an earlier pulse. The bench now lets REF fall half a reference period
before its rise, as in lock. It places the rise on FB's edge in the window plus the seed's
static error, found by two runs at the nominal devices, and a seed that lands more than 1 ps
off fails. The skews of the previous mux with both placements are given below (development
runs old-tt, old-ss and old-ff, then old2-tt, old2-ss, old2-ff and old2-ss2, nominal devices,
schematic):

=============================  ==========  ==========  ==========  ==================
figure                          tt          ss          ff          ss, doubled wires
=============================  ==========  ==========  ==========  ==================
old placement, previous mux     -0.76 ps    -2.29 ps    -0.35 ps    not run
new placement, previous mux     -0.17 ps    -0.35 ps    -0.27 ps    -1.36 ps
=============================  ==========  ==========  ==========  ==================

The previous mux therefore misses 0.5 ps only with doubled wires in this deck, by 0.86 ps. It
could not be trimmed into the limit by sizing alone. A change of REF's data devices moves every
corner by about the same amount, and its four skews span 1.2 ps, more than the 1 ps that the
limit allows.

Fix
---

The mux was rebuilt with always-driven inverter outputs as described above. With equal data
devices (120 fins in both branches) REF still passed first, by 0.46, 0.37, 0.73 and 0.86 ps at
tt, ss, ff and ss with doubled wires (development runs c120-tt, c120-ss, c120-ff, c120-ss2).
The spread over the corners had shrunk to 0.5 ps, so REF's data devices were raised to 126
fins to slow REF's path by the mean. Every 2 fins move the skew by about 0.17 ps at each
corner (development runs a124 and a126).

The remaining spread comes from SEL's changeover. SELB follows SEL by about 8 ps. At SEL's
rise the FB pass gate's PMOS turns off before the REF pass gate's PMOS turns on, and OUT, which
at ss is still settling towards VDD 35 ps before the edge, stops rising for about 15 ps
(development run pr-ss). We take this to be why ss with doubled wires, where OUT settles
slowest, stays the lowest corner.

Results
-------

Offset bench with nominal devices, schematic, 4.0 GHz:

==========================  ==========  ==========  ==========  ==================
figure                       tt          ss          ff          ss, doubled wires
==========================  ==========  ==========  ==========  ==================
mux_skew (at most 0.5 ps)    0.068 ps    0.203 ps    0.211 ps    0.247 ps
skew, REF minus FB           +0.068 ps   +0.203 ps   -0.211 ps   -0.247 ps
development run              +0.029 ps   +0.165 ps   -0.266 ps   -0.269 ps
skew over 32 seeds           +0.17 ps,   +0.28 ps,   -0.09 ps,   -0.14 ps,
(mean, sigma)                0.85 ps     0.66 ps     1.03 ps     0.76 ps
spur_mismatch (worst seed)   -29.57 dBc  -29.60 dBc  -28.63 dBc  -28.88 dBc
==========================  ==========  ==========  ==========  ==================

The bench runs are mux-offset-tt, mux-offset-ss, mux-offset-ff and mux-offset-ss-2x. The
development runs (c126-tt, c126-ss, c126-ff and f-ss2) use the same deck with the placement
from a fixed shift (tt to ff) or from the bench's own two runs (ss with doubled wires), and
REF exactly on FB instead of on FB plus the static error.

The ring is a little slower, because each input now sees its inverter's output node and the
pass gate in series. The lowest frequency (band 0 at VCTRL 0.20 V) fell from 2.138, 1.923 and
2.325 GHz to 2.110, 1.897 and 2.293 GHz at tt, ss and ff (runs mux-tuning-tt, mux-tuning-ss,
mux-tuning-ff), and every tuning row is still met. The duty bench is met at ff (48.88 to
51.69 %, run mux-duty-ff) and at ss (48.14 to 50.38 %, run mux-duty-ss).

What is left
------------

The stretch row spur_mismatch is still missed, and by more than before at tt and ff (it was
-32.79, -29.04 and -30.88 dBc at tt, ss and ff). The detector and pump's static error has a
positive mean at every corner (+2.5, +1.3 and +2.5 ps over the seeds), and the previous mux's
negative skew had been cancelling part of it. The spur now follows the detector and pump alone,
plus a skew sigma of 0.7 to 1.0 ps from the mux's own mismatch.

The model's line fit reads the ring's frequency with REF high from the FB edges in a 1.0 ns
span. At ss, band 0 at VCTRL 0.20 V now runs at 1.90 GHz and gave only one FB edge there, so
the fit stops (development run line-ss-b0, from the same deck as the model bench's line fit).
The previous mux gave two edges at 1.93 GHz (run line-old-ss-b0). The fit needs a longer REF
high time, 1.8 ns for example, before the model bench can run at ss with this mux.

The bench's skew run is now 2.45 ns long in place of 0.95 ns. Each seed took 11 to 20 s of
CPU in all, and the whole offset bench took 8.1, 7.7, 14.5 and 7.6 CPU-minutes at tt, ss, ff
and ss with doubled wires (user time, run one ngspice at a time).
