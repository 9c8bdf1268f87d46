* noise budget: the five ring stages held at one point of their cycle

vdd vdd 0 {vdd}
* VBP's small signal in quadrature, so one ac run gives both gains
vvbn vbn 0 dc {vbn} ac 1
vvbp vbp 0 dc {vbp} ac 1 90
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

* deselected reference and select levels of the free-running ring
vsel sel 0 0
vselb selb 0 {vdd}
vref ref 0 0

* every ring node held by its own source, which takes the noise current into the node
vn1 n1 0 {n1}
vn2 n2 0 {n2}
vn3 n3 0 {n3}
vn4 n4 0 {n4}
vfb fb 0 {fb}
x1 vdd 0 fb ref sel selb vbn vbp n1 injmux
x2 vdd 0 n1 n2 vbn vbp csinv
x3 vdd 0 n2 n3 vbn vbp csinv
x4 vdd 0 n3 n4 vbn vbp csinv
x5 vdd 0 n4 fb vbn vbp csinv

* output: each node's current weighted by its timing sensitivity, a rate of timing error
hn1 in1 0 vn1 1
hn2 in2 0 vn2 1
hn3 in3 0 vn3 1
hn4 in4 0 vn4 1
hfb infb 0 vfb 1
ew1 s1 0 in1 0 {w1}
ew2 s2 s1 in2 0 {w2}
ew3 s3 s2 in3 0 {w3}
ew4 s4 s3 in4 0 {w4}
ew5 rate s4 infb 0 {w5}

.options gminsteps=50 itl1=500

.control
set filetype = ascii
noise v(rate) vdummy dec 1 1e6 1e9 1
setplot previous
write point

ac lin 1 1e3 1e3
let vbngain = real(v(rate))
let vbpgain = imag(v(rate))
echo gain 0 $&vbngain $&vbpgain

op
echo current 0 $&vn1#branch $&vn2#branch $&vn3#branch $&vn4#branch $&vfb#branch
echo RUN_DONE
.endc
.end
