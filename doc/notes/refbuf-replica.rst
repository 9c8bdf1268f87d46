Reference buffer: REF's edge against FB's
=========================================

In the first cut REF came from an unstarved inverter of 7 and 6 fins, with an edge of about
12 ps, while FB's starved edge was about 40 ps at 4.0 GHz. The mux output moves by about a
quarter of the difference, so the first period after injection was 7.3 ps long at tt, and the
unstarved edge would follow the device corner while FB's follows the starve current.

REF now comes from two starved stages that copy ring stages 4 and 5 (2 x 240-fin starve devices
on VBN and VBP, 160-fin data devices). A 3-fin inverter takes the 50 ohm input, a 12-fin inverter
drives the first replica, and the first replica gives the second an input edge like N4's. REF
carries a 6-fin inverter as a dummy of the output buffer's input, which loads FB but not REF, so
both nets carry a mux input, a detector input and the same wire. REFCLK still comes from the
first inverter through a 2-fin inverter, so the logic keeps a sharp clock.

The development deck ``benches/dev/buffers_refbuf.sp`` runs the ring free at the band and VCTRL
that the tuning bench found for 3.2, 4.0 and 4.8 GHz at each corner, with REF driving a second
mux whose REF input is selected and loaded like stage 1, because REF rises into a selected mux
at injection. Edges are 20 to 80 %, FB's averaged over eight edges (run folders
``build/ring/F1-*``, schematic with the bias generator's hold capacitors):

=======  ========  ===========  ===========  =========  ===========  ===========  =========
corner   ring      REF rise     FB rise      rise       REF fall     FB fall      fall
=======  ========  ===========  ===========  =========  ===========  ===========  =========
tt       3.20 GHz  35.78 ps     36.21 ps     -1.2 %     36.13 ps     36.77 ps     -1.8 %
tt       4.01 GHz  28.76 ps     29.20 ps     -1.5 %     28.71 ps     29.23 ps     -1.8 %
tt       4.82 GHz  24.17 ps     24.32 ps     -0.6 %     23.53 ps     23.81 ps     -1.2 %
ss       3.22 GHz  35.93 ps     36.55 ps     -1.7 %     35.46 ps     36.25 ps     -2.2 %
ss       4.03 GHz  28.86 ps     29.21 ps     -1.2 %     27.65 ps     28.04 ps     -1.4 %
ss       4.86 GHz  23.60 ps     23.79 ps     -0.8 %     21.63 ps     21.98 ps     -1.6 %
ff       3.19 GHz  34.64 ps     35.29 ps     -1.9 %     35.61 ps     36.68 ps     -2.9 %
ff       3.99 GHz  28.03 ps     28.55 ps     -1.9 %     28.51 ps     29.33 ps     -2.8 %
ff       4.80 GHz  23.47 ps     23.93 ps     -1.9 %     24.06 ps     24.31 ps     -1.0 %
=======  ========  ===========  ===========  =========  ===========  ===========  =========

REF to IN is 59 to 87 ps and REFCLK to IN 14 to 26 ps. The buffer draws 9.7 uW at tt, 9.4 uW at
ss and 11.9 uW at ff at the 4.0 GHz points (runs ``build/ring/pw-*``). REFCLK's 20 to 80 % edges
are 8.4 to 9.8 ps at tt, 13.4 to 16.8 ps at ss and 5.5 to 6.0 ps at ff.

First draft
-----------

The first runs of this deck had two faults. With REF on the ring's own mux, where it is
deselected, REF saw no Miller load from a switching mux output and read 4 to 5 % faster than FB
at tt and ss. REF now drives a selected mux in the deck. Without hold capacitors on VBN and VBP
the first replica's edge kicked VBN just before the second replica switched, and REF's rise read
up to 12 % faster than FB's in the ring with injection (``benches/dev/ring_injection.sp``, tt).
With hold capacitors on VBN and VBP (1 pF stand-ins at first, now the bias generator's own
0.6 pF) the match is the table above.

In the ring with injection, where REF rises into the selected mux and falls 2 ns later while
deselected, REF's rise is 3.8 % (tt), 3.8 % (ss) and 4.7 % (ff) faster than FB's (runs
``build/ring/k4-tt``, ``k5-ss``, ``k5-ff``, near lock). Its fall there is 4.3 % faster to 7.8 %
slower than FB's, because in lock it falls together with a ring edge and the replicas share VBN
and VBP with the ring. Only the rising edge is injected and compared by the detector.
