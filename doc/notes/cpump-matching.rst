Up and down matching in the pump
================================

Without feedback the up and down currents differ by well over 10 % between VCTRL = 0.2 V and
0.5 V, because 20 nm devices with 0.15 V of headroom have little output resistance. The pump
therefore steers the idle currents into a dummy node, and an amplifier trims part of the down
sink until the dummy node sits at VCTRL, so the currents match at the present VCTRL and the
switches see no drain-source voltage when off.

The first amplifier was a PMOS pair with a mirror load, its output straight on ADJ. Near
VCTRL = 0.5 V its tail ran out of headroom (0.165 V at ss), and at ss its output could not rise
far enough at 0.2 V either. The dummy node then sat 35 to 65 mV above VCTRL at 0.5 V and the up
current was 6 to 8.5 % above the down current at tt. An NMOS pair added in parallel did not help,
because an input device whose drain is ADJ holds ADJ above VCTRL minus its gate voltage, and
at 0.5 V the sink needs ADJ lower than that. With regular mirror devices the NMOS pair also had
no drain headroom (6 mV at ss).

The amplifier now has both pairs and reaches ADJ only through mirrors, so the output swing does
not follow VCTRL. Each pair's far side is turned around by one more mirror, the PMOS pair works
at low VCTRL and the NMOS pair at high VCTRL. The mirrors are low-threshold devices to leave the
pairs their headroom. The fixed part of the sink went from 4 to 3 fins and the adjustable leg
from 2 to 4, which gives ADJ margin at both ends. The pump has 44 devices.

Results
-------

Schematic, pump alone with VCTRL held by a source, UP, UPB, DN and DNB driven through 100 ohm
(development run f4). Up and down are averaged 50 to 250 ps into a 300 ps pulse of one switch
alone. The mismatch is the net current with both switches on together (as in lock), over the
mean of up and down.

=======  ======  ============  ============  ============  ==============
corner   VCTRL   up (uA)       down (uA)     mismatch (%)  idle (nA)
=======  ======  ============  ============  ============  ==============
tt       0.20    20.1 to 33.1  22.0 to 34.7  +0.4 to +0.7  0.0
tt       0.35    19.5 to 32.0  20.9 to 32.6  +0.1 to +0.2  0.0
tt       0.50    18.0 to 27.4  17.9 to 28.3  -0.3 to +0.1  0.0
ss       0.20    15.5 to 24.6  16.1 to 24.9  -0.1 to +0.5  -0.2 to -0.4
ss       0.35    14.9 to 22.9  15.9 to 22.9  0.0 to +0.2   +0.1 to +0.2
ss       0.50    12.2 to 16.7  12.1 to 16.0  +0.3 to +1.0  +1.7 to +3.0
ff       0.20    27.3 to 45.8  29.9 to 50.8  +1.4 to +1.5  0.0
ff       0.35    26.6 to 44.7  34.8 to 50.1  +0.5 to +0.7  0.0
ff       0.50    25.2 to 41.2  27.1 to 45.2  -1.0 to -0.6  0.0
=======  ======  ============  ============  ============  ==============

Ranges run from trim code 0 to 3. The dummy node sits within 3 mV of VCTRL everywhere. A down
pulse alone reads up to 27 % high at ff (6 to 17 % at tt), because the dummy node then has no
sink, slews at about 1 mV/ps and the amplifier raises ADJ within the pulse. This does not
happen in lock, where both switches are on together.

With selpd driving the pump at zero phase error into a free 0.5 pF (times cspread) at
VCTRL = 0.5 V and trim code 1 (schematic, development run free), the net charge per reference
cycle is -0.029 fC at tt, -0.009 fC at ss and -0.026 fC at ff, a net DN. Divided by the up
current this is a static offset of 1.3 ps at tt, 0.6 ps at ss and 0.8 ps at ff.

Still open:

- Idle leakage onto VCTRL at ss 125 C and 0.5 V is 2.2 to 3.0 nA at trim 1 to 3, above 2 nA. It
  comes from the off low-threshold switches.
- With CPEN = 0 and PRESET = 0 the pump leaks 9.3 to 12.7 nA into VCTRL at ss 125 C (0.2 to
  0.5 V), 0.02 nA at tt. The sequence keeps PRESET on whenever CPEN = 0.
- The amplifier takes about 20 uA more than the first one (65 to 103 uA from the supply at tt).
- The operating point does not converge at ff, so ff decks start with ``uic`` and set ADJ and
  the dummy node with ``.ic``.

PRESET with CPEN = 0 holds VCTRL near VDD/2 (0.350 V at tt, 0.344 V at ss against a source at
0.35 V); ff was not run because its operating point fails.
