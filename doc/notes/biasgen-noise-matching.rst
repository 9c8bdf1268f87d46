Band DAC rebuilt for noise and matching
======================================

The first band DAC set the random jitter and the ring's frequency under mismatch. Its noise gave
7.2 to 7.6 ps rms of the jitter (``noise-bias-mirror.rst``), and one sigma of threshold mismatch
on its devices moved the starve current by about 37 % rms, so 7 or 8 of the 30 duty seeds could
not be placed at 4.8 GHz (``duty-band-reach.rst``). Both came from small devices at low current
and from a long chain of copies: a 2-fin reference, a 2-fin copy into a 4-fin diode, 1-fin DAC
units, a 16:16 mirror of the sum and an 8-fin replica copied 1:30 into the ring.

The new band DAC keeps its ports and its function, I = Iu (k0 + code) + (VCTRL - Vgs) / Rf, and
sets the starve currents within -3.6 to +4.5 % of the old ones at bands 0, 4, 8 and 15 and
VCTRL 0.20, 0.35 and 0.50 V at every corner (``dc`` deck), so the ring, the pump and the other
starved cells see nearly the same bias.

How it works
------------

The reference is the same Vgs / R loop at the same current density, four times wider: Nr1 has 8
fins and Rref is 19.75 k, so it runs at 13.6 uA at tt and spreads over the corners as before.
Its pfet mirror (Npr2, Npr1, 32 fins each) stands on 7.35 k source resistors that drop 0.1 V.

The DAC units are pfets that copy Npr2 and source their current straight into the VBN diode, so
the old nfet units, the summing diode and its copy are gone. Each unit has 8 fins over 23.3 k
(3.4 uA at tt), and a cell of n units has 8n fins over 23.3 k / n. With 0.1 V across every
source resistor the cells copy the resistor ratio far more than the threshold. k0 is five units,
and the bits switch their cells through pfets driven by four small inverters of B0 to B3.

Npr2's gate reaches the cells through a 25 ns low-pass (Rflt 50 k, Cflt 0.5 pF to VDD), which
takes out the reference's own noise above about 6 MHz. The code switches the cells and not this
gate, so a band step does not wait for the filter.

VCTRL's part is the old transconductor scaled by four (Ngm 16 fins slvt, Rf 27.4 k), copied 1:1
into the VBN diode by a 32:32 pfet mirror. The VBN diode, the VBN-to-VBP copy and the VBP diode
are stacks of two 32-fin devices, 1:7.5 replicas of the ring's 240-fin starve devices. VBN and
VBP are each held by a 0.6 pF capacitor (times cspread) to their own rail.

Results
-------

Schematic. Tuning rows from ``signoff sim`` of the tuning bench on the cells of commit aa35637,
with the injection mux of the spur repair (run folders ``build/signoff/bias-tuning2-CORNER``,
3.4 to 3.6 minutes a corner). DC levels, steps, the VCTRL path and start-up from the
development decks through ``benches/dev/biasgen.py`` (``dc``, ``ac``, ``start``, ``match``,
``sensitivity``; run folders ``build/bias/dev-DECK-CORNER``). Biasgen power is read at band 4,
VCTRL 0.35 V, near the 4.0 GHz point.

=========================================================  ==========  ==========  ==========
figure                                                     tt          ss          ff
=========================================================  ==========  ==========  ==========
lowest frequency, band 0 at 0.20 V (GHz)                   2.138       1.923       2.325
highest frequency, band 15 at 0.50 V (GHz)                 7.044       5.754       8.162
least overlap of adjacent bands (%)                        58.6        63.3        58.7
fine range, least over the bands (band steps)              2.40        2.68        2.40
Kvco at 4.0 GHz (GHz/V)                                    2.67        1.96        3.17
band step of the nfet starve current (uA)                  29.9-30.9   22.3-23.2   39.7-41.0
-3 dB of VCTRL to VBP, band 0 at 0.20 V (MHz)              73          42          127
-3 dB of VCTRL to VBP, band 5 at 0.35 V (MHz)              112         65          191
starve current within 1 % after the supply ramp (ns)       176         241         119
starve current within 1 % after a band step (ns)           2.5-3.1     4.3-5.3     1.4-1.8
biasgen power, band 4 at 0.35 V (uW)                       95          71          131
=========================================================  ==========  ==========  ==========

The ring with its band DAC draws 0.386 mW at 4.0 GHz at tt (tuning bench), against about
0.34 mW before. With the first injection mux (commit 24e5cb5, run folders
``build/signoff/bias-tuning-CORNER``) the same rows were 2.067, 1.848 and 2.247 GHz at the low
end, 6.895, 5.584 and 8.036 GHz at the high end and 59.5, 63.3 and 58.7 % of overlap.

Under the specification's mismatch on the band DAC's devices alone (30 seeds, ``match``), the
nfet starve current moves by 5.2 to 7.2 % rms over the four points of the deck at tt, 5.1 to
6.3 % at ss and 5.4 to 7.9 % at ff, largest at band 0, where the replica diodes run at their
lowest current. The mean of the nfet and pfet currents moves by 4.7 to 7.8 % rms. All 30 seeds
of the duty bench are placed at 4.8 GHz at every corner (``duty-band-reach.rst``). One sigma on one
device at a time (``sensitivity``, band 10 at 0.35 V, tt) gives 5.6 % on the nfet current. The
largest parts are the VBN diode (Nnd2 -3.2 %, Nnd1 -2.0 %), the reference mirror Npr2
(-2.5 %) and Nr1's threshold in the Vgs / R loop (-2.5 %). The VBN-to-VBP copy (Nnm2 +3.2 %,
Nnm1 +2.0 %) and the VBP diode (Npd2 -2.5 %, Npd1 -1.5 %) move the pfet current alone. The
same kind of run on the first band DAC (band 8 at 0.316 V) gave 40 % on each current.

The noise budget (``model/noise.py``, an estimate from simulated sensitivities and device
noise) gives the band DAC path 1.72 ps rms at tt, 1.49 ps at ss and 1.88 ps at ff, and the
totals 1.83, 1.63 and 1.98 ps, on the cells of commit aa35637 (``doc/noise.rst``). Above the
loop's bandwidth the density of ring frequency is about 400 Hz/sqrt(Hz) at tt against
1.5 kHz/sqrt(Hz) before, and the hold capacitors roll it off above about 100 MHz. The error at
the detector is 3.4 to 4.4 ps rms, against about 15 ps before.

The VCTRL path's pole stays above 40 MHz at every corner down to band 0 at 0.20 V, which is
four times the 10 MHz bound on the loop's bandwidth. The band step is monotonic at every carry
(the smallest step is within 4 % of the largest at every corner).

Drafts that were changed
------------------------

- The first sizing (units of 4 fins over 29.4 k, a 16-fin Npr2 and k0 of four units) gave 16
  to 25 % less starve current than the first band DAC at tt. The unit resistor went to 23.3 k,
  the units to 8 fins under a 32-fin Npr2, k0 to five units and Rf from 25 k to 27.4 k, which
  brought the currents within -3.6 to +4.5 % of the old ones and the fine range back to 2.4
  band steps at tt.
- A 16-fin Nr1 at the same current took its threshold error from 2.5 to 1.9 %, but its lower
  current density moved Vgs / R with temperature, and the current at ss fell 6 to 9 % against
  tt and ff. Nr1 stays at 8 fins and the old density.
- A 100 k, 0.5 pF filter took the starve current 309 ns (tt) and 422 ns (ss) to come within
  1 % after the supply ramp, against the 0.25 us that the lock-time budget gives the bias. With
  50 k it takes 176 and 241 ns, and the jitter of the band DAC path rose from 1.55 to 1.66 ps at
  tt.
- Hold capacitors of 0.8 pF put the VCTRL-to-VBP pole at 33 MHz at ss in band 0. With 0.6 pF it
  is 42 MHz.
- Without the filter the band DAC path gave 1.95 ps at tt against 1.47 ps with it (development
  runs with the same hold capacitors), most of the difference being the noise of Rsa and Rref.
- The 32-fin diodes cost power: the band DAC draws about 95 uW at tt against 37 uW before, and
  230 uW at ff in band 15 at 0.5 V, above the plan's 0.2 mW at that one point.
