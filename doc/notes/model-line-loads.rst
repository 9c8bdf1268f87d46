Band tables against the ring in the whole top
=============================================

The first compare run at tt started the top at the VCTRL that the fitted table gave for
4.0 GHz (0.3183 V, band 5), and the top's second window showed 20 ps of error: its ring ran
0.35 % slow (251.1 ps against 250.2 ps, free-running in the top before the first window). The
VCTRL then moved by 5.6 mV over the 32 cycles after the step, against about 0.6 mV for the step
itself. Three causes were found with the line deck against a free-running top at the same
VCTRL: the development runs had used a cell netlist from before the output buffer's input stage
grew to 6 + 6 fins, the deck loaded N3 with a small inverter where the injection counter's first
cell has 9 fins of clock gates (0.14 %), and the output buffer itself was missing from FB. With
the current netlist, the counter's first cell on N3 and the buffer into its 100 fF on FB, the
line deck gives 251.2 ps against the top's 251.1 ps. The compare bench now also starts the
model from the top's own first two window errors (see doc/model.rst).

Two more effects showed on the way, and both stay in the fit. The select devices' gates couple
to SEL and SELB, so the ring's speed depends on how they are driven: band 15 at 0.50 V runs at
6.66 GHz with the retiming gate's own 6-fin drivers and at 6.93 GHz with 2-fin inverters as in
the tuning bench (tt, schematic, development runs), so the tuning bench reads the top of the
range about 4 % high. A deselected REF also moves the ring, by 0.13 % at band 5 and 0.3 % at
band 15 between REF low and REF high, so each table point is the mean of the two.
