* noise budget: the five ring stages driven through the free-running ring's last cycles

vdd vdd 0 {vdd}

* deselected reference and select levels of the free-running ring
vsel sel 0 0
vselb selb 0 {vdd}
vref ref 0 0

* N1 to FB, VBN and VBP replay the ring's waveforms through sources the script adds
x1 vdd 0 fb ref sel selb vbn vbp n1 injmux
x2 vdd 0 n1 n2 vbn vbp csinv
x3 vdd 0 n2 n3 vbn vbp csinv
x4 vdd 0 n3 n4 vbn vbp csinv
x5 vdd 0 n4 fb vbn vbp csinv

.options method=trap reltol=1e-4

* start from 0 V with uic, so no operating point is solved here: the replayed nets rise to
* their first values in the script's ramp and the inner nets settle in the cycles before the
* sampled one
.control
set filetype=ascii
tran 1p $&stop 0 $&maxstep uic
write trace.raw
echo RUN_DONE
.endc
.end
