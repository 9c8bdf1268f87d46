Band DAC mismatch keeps seeds away from 4.8 GHz
================================================

The duty bench first ran every seed at the band and VCTRL that its nominal tuning found for
4.8 GHz. Under mismatch the ring then ran anywhere from 1.8 to 6.9 GHz at tt (band 8, VCTRL
0.316 V), so the duty was read far from the frequency of the row. The bench now places every
seed as the loop would: a band search at mid VCTRL that starts from the band the seed's speed
predicts and keeps the nearer of the two bands around 4.8 GHz, then Newton and secant steps on
VCTRL until the ring runs within 1 % of 4.8 GHz. If the nearer band can't get there inside
0.2 to 0.5 V, the band on the other side is tried. The output duty moves by about 0.4 % per GHz,
so the 1 % window costs 0.02 % of duty at most.

Even so, 7 or 8 of the 30 seeds can't be placed at any corner (duty bench, ``signoff sim`` at
each corner, schematic):

======  ==============================  ===============================================
corner  too slow at band 15 and 0.5 V   other
======  ==============================  ===============================================
tt      8, 12, 14, 16, 25, 26           6 and 9: a gap between two adjacent bands
ss      1, 8, 12, 14, 16, 20, 25, 26    none
ff      8, 12, 14, 25, 26               3 and 29: too fast at band 0 and 0.2 V
======  ==============================  ===============================================

Seed 8 reaches only 2.94 GHz at tt, and at seed 6 band 6 gives 4.87 GHz at 0.2 V while band 5
gives 4.61 GHz at 0.5 V.

The cause is the band DAC's current. Its mirrors run small currents at low overdrive, so a few
millivolts of threshold move the ring's bias by tens of percent. A DC run of the band DAC alone
(tt, band 8, VCTRL 0.316 V, a development run) gave the change of the starve current for one
sigma of each device:

=======  ====  ===============  ========================================
device   fins  starve current   role
=======  ====  ===============  ========================================
Npr2     2     -18.5 %          reference loop mirror
Npc      2     +18.4 %          copy of the reference current
Nna      4     -17.2 %          unit diode of the DAC
Npm      16    +10.2 %          PD copy into the VBN diode
Nb3      8     +9.7 %           DAC bit 3
Npd      16    -9.1 %           PD diode
Nk0      4     +7.0 %           DAC offset cell
Nnd2     8     -6.0 %           VBN diode
=======  ====  ===============  ========================================

Together they give about 37 % rms, against a fine range of about 2.4 band steps. The same run
showed the VBP branch (Nnm2, Nnm1, Npd2, Npd1) moving the pfet starve current alone by 3 to 7 %
a sigma, which shifts the ring's duty as well.

The duty bench exits with an error while any seed can't be placed. With the band DAC held at its nominal thresholds and
every other device drawn (a development run at ss, the corner with the lowest duty), all 30
seeds were placed and CLKOUT duty was 45.61 to 47.25 %, with a mean of 46.17 % and a sigma of
0.39 %.

The first version of the bench also lost seed 7 at tt, where the operating point converged to a
non-physical state in the buffer and the transient stopped with "Timestep too small". A 1 Gohm
shunt on every node (``rshunt``), as in the lock bench, cured it.

Band DAC rebuilt
----------------

The band DAC was rebuilt for noise and matching (``biasgen-noise-matching.rst``). Over 30 seeds on
its own devices, the nfet starve current now moves by 5.1 to 7.9 % rms depending on band and
corner, and by 5.5 to 6.7 % in bands 4 to 10, where 4.8 GHz falls. The duty bench places all 30
seeds at every corner (``signoff sim`` of the duty bench, run folders
``build/signoff/bias-duty-CORNER``, schematic, with the injection mux and reference buffer of
commit 764b782):

======  ================  ==============  ==================  ===================  ============
corner  nominal band, V   seeds' bands    seeds' VCTRL (V)    CLKOUT duty (%)      run (min)
======  ================  ==============  ==================  ===================  ============
tt      7, 0.326          5 to 9          0.285 to 0.418      48.09 to 50.54       6.3
ss      10, 0.377         8 to 13         0.290 to 0.412      47.07 to 49.04       6.2
ff      5, 0.376          4 to 8          0.286 to 0.407      48.47 to 51.36       6.7
======  ================  ==============  ==================  ===================  ============

Every seed lands within three bands of the nominal one. At ff, seed 24's operating point in band 5 did not converge with the 1 Gohm
shunt alone ("Timestep too small" at the start of the transient), and the deck now also sets
gminsteps=50 and itl1=500.
