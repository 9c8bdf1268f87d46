Reference spur from the static offset under mismatch
====================================================

The offset bench draws threshold mismatch on every device of the detector, the pump and the
injection mux over 32 fixed seeds and turns each seed's static offset into the reference spur
that it gives. The stretch row spur_mismatch (at most -35 dBc) is missed at every corner
(schematic, development runs dev-offset-tt, dev-offset-ss and dev-offset-ff, and chk-offset-tt
with the bench's own netlist at tt):

======  ===============  =======================  ===========  ===========
corner  worst seed       offset mean and sigma    e0 sigma     skew mean
======  ===============  =======================  ===========  ===========
tt      -32.79 dBc (26)  0.97 ps, 2.31 ps         1.95 ps      -0.68 ps
ss      -29.04 dBc (22)  -2.00 ps, 2.98 ps        2.78 ps      -2.25 ps
ff      -30.88 dBc (17)  1.52 ps, 2.33 ps         1.78 ps      -0.24 ps
======  ===============  =======================  ===========  ===========

The offset is the detector and pump's zero of net charge (e0) plus the mux skew, the REF-to-OUT
delay less the FB-to-OUT delay. About 3.9 ps of offset gives -35 dBc, so over 32 seeds the
offset's sigma would have to stay under about 1.8 ps with no mean. Two causes stand out. The
spread of e0 comes from the detector's and the pump's small devices, with no single device
dominating. The mux passes REF about 2.25 ps faster than FB at ss even without mismatch, which is
the same skew that makes the first period after injection 2.75 ps short in the lock bench at ss.
Over the seeds the skew follows the mux's large starving devices (nnb2, nna1 and nna2), with a
correlation of about 0.65.

Not mended. Halving the sigma of e0 needs about four times the fins in the detector's input and
reset devices and in the pump's switches, which raises the detector's load on REF and FB and the
pump's charge injection, and moves every fitted figure of the model. The mean skew at ss needs the
mux's REF path matched to its FB path over the corners. Neither was tried yet, so the row stands
on the pending list with its best figures.
