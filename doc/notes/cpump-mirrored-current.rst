Pump current mirrored from the ring
===================================

The first pump took its current from a resistor, so the integral gain G went as 1/(Rp Rf C1)
and fell to about 0.04 at ss. The pump now copies the ring's own bias current. Its up sources
are stacks of two PMOS devices whose gates follow VBP, and its fixed sinks are stacks of two
NMOS devices whose gates follow VBN, both stacked like the ring's 8 + 8 fin diodes in biasgen.
A starved ring runs at a frequency set by that current, so at lock the current is set by fout,
and G comes out as alpha/(Rf C1 fref) with the transistor corner dropping out.

The up source is built from units of 4 fins, half the diode, so each unit carries half the
ring's bias current. Three units are always on, TRIM0 adds one and TRIM1 two, which gives
alpha = 1.5, 2.0, 2.5 and 3.0 at codes 0 to 3, steps of 25 % of the default. Code 1 is the
default, and C1 is 0.6 pF (times cspread) for G near 0.10 at tt and 250 MHz.

========  =====================  =====================
code      up units (fins)        fixed sink (fins)
========  =====================  =====================
0         3 (12)                 6
1         4 (16)                 8
2         5 (20)                 10
3         6 (24)                 12
========  =====================  =====================

What the first pump taught is kept. Idle current is steered into a dummy node, and the
matching amplifier (both input pairs, reaching ADJ only through mirrors) trims an adjustable
sink until the dummy node sits at VCTRL, so up and down match at the present VCTRL and the off
switches see almost no voltage. PRESET is the same pair of regular-threshold devices to the
VDD/2 divider.

CPEN no longer pulls the pump's own reference to the rails, because the gates are now the
ring's. Each group of sources and sinks has its own gate node instead (PG0 to PG2, NG0 to NG2),
which a pass device joins to VBP or VBN when the group is enabled and a second device holds at
its rail when it is not. The trim groups take their gates from the enabled base gates, so
CPEN = 0 turns every group off whatever the trim. The pass devices carry no DC current, and
they keep the switching at SP and SN away from the ring's bias lines. The pump has 53 devices.

Two sizes were changed on the way
---------------------------------

The fixed sink was first three quarters of the up source, with an 8-fin adjustable leg. At ss,
VCTRL = 0.5 V and code 3 the up source runs out of headroom while the fixed sink does not, so
ADJ fell to 0.075 V, the dummy node sat 24 mV under VCTRL and down exceeded up by 9.7 %. The
fixed sink is now half the source and the adjustable leg 12 fins, which covers every trim.

The up switches were first low-threshold (slvt) devices. At VCTRL = 0.5 V their gate at VDD
holds them only 0.1 V beyond off, and at ss 125 C they leaked 1.7 to 3.5 nA into VCTRL. Six-fin
lvt switches leak a sixth of that and still conduct at VCTRL = 0.2 V, because SP rises to
about 0.36 V there.

Results
-------

Schematic, pump alone with VCTRL held by a source, the ring's bias from biasgen near its
4.0 GHz point (band 5, 7 and 4 at tt, ss and ff, tuning input at 0.32 V), UP, UPB, DN and DNB
driven through 100 ohm (development deck ``benches/dev/cpump_match.sp``, runs pump1 and pump2).
Up and down are averaged 50 to 250 ps into a 300 ps pulse of one switch alone; the mismatch is
the net current with both on together, as in lock, over the mean of up and down. Idle is the
current into VCTRL with both switches off, less the deck's own 10 Gohm shunt on VCTRL. The
shunts on the pump's inner nodes move it by up to 0.15 nA against a run with 100 Gohm.

=======  ======  ===========  ===========  ==============  ===============
corner   VCTRL   up, code 1   up, code 3   mismatch (%)    idle (nA)
=======  ======  ===========  ===========  ==============  ===============
tt       0.20    24.4 uA      36.2 uA      +0.7 to +1.1    -0.07
tt       0.35    24.0 uA      35.6 uA      +0.2 to +0.5    -0.11
tt       0.50    22.4 uA      33.1 uA      -0.6 to -0.4    -0.16
ss       0.20    23.1 uA      33.9 uA      -0.1            -0.37 to -0.98
ss       0.35    22.3 uA      32.6 uA      -0.1 to +0.1    -0.08 to -0.12
ss       0.50    18.4 uA      25.6 uA      -0.5 to -0.3    +0.17 to +0.81
ff       0.20    29.7 uA      44.1 uA      +2.2 to +2.5    -0.06
ff       0.35    29.3 uA      43.4 uA      +0.7 to +1.3    -0.11
ff       0.50    27.8 uA      41.4 uA      -1.8 to -1.1    -0.16
=======  ======  ===========  ===========  ==============  ===============

Ranges run over trim codes 0 to 3. With the ring's bias current of 12.0 uA at tt (11.5 uA at
ss, 14.6 uA at ff) the up current at code 1 and 0.35 V is 2.0, 1.9 and 2.0 times the bias
current.

The leakage offset e = Ileak Tref / Icp at ss 125 C is at most 0.09 ps at code 1 (0.51 nA
against 23.1 uA at 0.2 V) and 0.13 ps at code 3 (0.81 nA against 25.6 uA at 0.5 V), within the
0.3 ps of the spur budget.

The ff mismatch reaches 2.5 % at 0.2 V. Most of it is not the currents themselves: both dummy
switches turning off kick the dummy node by about 10 mV, and the amplifier starts to move ADJ
during the 300 ps pulse. In lock both switches are on together for only the detector's reset
width (28 to 54 ps), and the charge that reaches VCTRL is what counts, which the detector deck
measures (see the note on the level detector).

With CPEN = 0 and PRESET = 0 the pump leaks 7.8 to 9.5 nA into VCTRL at ss 125 C (0.2 to
0.5 V) and 0.2 to 0.3 nA at tt, through the off switches once SP and SN drift to the rails.
The sequence keeps PRESET on whenever CPEN = 0. PRESET with CPEN = 0 holds VCTRL at 0.359 V at
tt and 0.344 V at ss through 217 and 302 kohm.

In the closed loop on the repaired cells (lock bench, schematic, ``build/signoff/loop-final-<corner>``)
G read from the settling is 0.097 at tt, 0.064 at ss and 0.188 at ff, within 0.058 to 0.195. The
pump's step per picosecond of error times the tuned Kvco gives 0.109, 0.075 and 0.208. The
spread from ss to ff is 2.9 times, against the 2.3 of Rf C1 alone, so the transistor corner does
not cancel fully, and C1 is kept at 0.6 pF to hold tt on its target.

The model bench then found the integral bandwidth at ff over 10 MHz with 0.6 pF, because the
detector's gain near lock adds to the spread of G, so C1 is now 0.65 pF (see the note on the
integral bandwidth at ff). The rebuilt band DAC no longer has the 8-fin diode stack that the unit
sizes above were halves of. Its replica diodes are 32 + 32 fins, and the starve currents, and so
the pump's absolute current, stayed within -3.6 to +4.5 % of the old ones at every corner.
