* biasgen small-signal path from VCTRL to VBN and VBP: low-frequency gain and pole
* filled in by brimdll.runner.fill with the corner's header, biasgen, injmux and csinv, and the
* parameters band and vctrl; prints the gains at 1 kHz and the -3 dB frequency of each node

vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
vctrl vctrl 0 dc {vctrl} ac 1
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8))}
xbias vddb 0 vctrl b0 b1 b2 b3 vbn vbp biasgen

* the five ring stages held alternately high and low, as their starve gates load VBN and VBP
vlow low 0 0
vhigh high 0 {vdd}
x1 vdd 0 low low low high vbn vbp high injmux
x2 vdd 0 high low vbn vbp csinv
x3 vdd 0 low high vbn vbp csinv
x4 vdd 0 high low vbn vbp csinv
x5 vdd 0 low high vbn vbp csinv
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'

* probes: one starve stack of each kind with its drain at mid supply
vmid mid 0 {vdd/2}
vpn mid pn 0
Npn2 pn vbn pn1 0 nmos_lvt l=20n nfin=240
Npn1 pn1 vbn 0 0 nmos_lvt l=20n nfin=240
vpp pp mid 0
Npp2 pp vbp pp1 vdd pmos_lvt l=20n nfin=240
Npp1 pp1 vbp vdd vdd pmos_lvt l=20n nfin=240


* the self-biased reference finds no operating point at ff without a 1 Gohm shunt on every
* node; biasgen_start.sp shows that it starts from a supply ramp without one
.options gminsteps=50 itl1=500 rshunt=1e9

.control
op
ac dec 40 1e3 1e10
let gn = abs(v(vbn))
let gp = abs(v(vbp))
let gn0 = gn[0]
let gp0 = gp[0]
let hn = gn0/sqrt(2)
let hp = gp0/sqrt(2)
meas ac polen when gn=$&hn fall=1
meas ac polep when gp=$&hp fall=1
echo gain_vbn = $&gn0
echo gain_vbp = $&gp0
echo pole_vbn = $&polen
echo pole_vbp = $&polep
echo RUN_DONE
.endc
.end
