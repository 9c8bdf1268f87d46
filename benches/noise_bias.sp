* noise budget: band DAC and VCTRL path into the ring's starve gates

vdd vdd 0 {vdd}
vctrl vctrl 0 dc {vctrl} ac 1
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

* band code as static logic levels
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
xbias vdd 0 vctrl b0 b1 b2 b3 vbn vbp biasgen

* the five ring stages as the load on VBN and VBP, held alternately high and low
vlow low 0 0
vhigh high 0 {vdd}
x1 vdd 0 low low low high vbn vbp high injmux
x2 vdd 0 high low vbn vbp csinv
x3 vdd 0 low high vbn vbp csinv
x4 vdd 0 high low vbn vbp csinv
x5 vdd 0 low high vbn vbp csinv
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'

* output: the ring's frequency through its sensitivities to VBN and VBP (Hz per volt)
efreq freq 0 vol='fvbn*v(vbn)+fvbp*v(vbp)'

* the self-biased reference of the band DAC finds no operating point at ff without a 1 Gohm
* shunt on every node; the shunt moves the noise by under 0.1 % at tt
.options gminsteps=50 itl1=500 rshunt=1e9

.control
op
let vbnlevel = v(vbn)
let vbplevel = v(vbp)
echo bias 0 $&vbnlevel $&vbplevel
ac lin 1 1e3 1e3
let vbngain = real(v(vbn))
let vbpgain = real(v(vbp))
echo slope 0 $&vbngain $&vbpgain
noise v(freq) vdummy dec 10 1e3 2e9 1
setplot previous
set filetype = ascii
write bias
echo RUN_DONE
.endc
.end
