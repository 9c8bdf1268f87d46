* brimdll model fit: ring, injection counter, reference buffer, detector and pump with injection on and VCTRL held

* blocks on their own supply, bench drivers and loads on another
vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* band code, N = 16 and INJEN through the logic's drivers
vb0 sb0 0 {vdd*(band-2*floor(band/2))}
vb1 sb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 sb2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 sb3 0 {vdd*floor(band/8)}
rb0 sb0 b0 1k
rb1 sb1 b1 1k
rb2 sb2 b2 1k
rb3 sb3 b3 1k
vnsel0 snsel0 0 0
vnsel1 snsel1 0 0
rnsel0 snsel0 nsel0 1k
rnsel1 snsel1 nsel1 1k
vinjen sinjen 0 pwl(0 0 {enable} 0 {enable+25p} {vdd})
rinjen sinjen injen 1k

* VCTRL held through the loop filter's source resistance, at the lock point
vctrl sctrl 0 {vtune}
rctrl sctrl vctrl 10k

* reference through 50 ohm with 25 ps edges; the fit script gives source vrefin, a piecewise
* line with each rising edge placed on its own
rrefin srefin refin 50

* the pump into a second held VCTRL, so its current is the window's charge
vpump spump 0 {vtune}
rsense spump vpump 1
vtrim0 strim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 strim1 0 {vdd*floor(trim/2)}
rtrim0 strim0 trim0 1k
rtrim1 strim1 trim1 1k
vcpen scpen 0 {vdd}
rcpen scpen cpen 1k
vpreset spreset 0 0
rpreset spreset preset 1k

xband vdd 0 vctrl b0 b1 b2 b3 vbn vbp biasgen
xring vdd 0 ref sel selb vbn vbp n1 n2 n3 n4 fb ring
xdiv vdd 0 n3 n4 n2 injen vbn vbp nsel0 nsel1 sel selb divclk divider

* next stages: output buffer into the line load on FB, the detector (given by the fit script)
* on REF, FB and SEL, the logic on REFCLK, DIVCLK and ERR
xout vdd 0 fb clkout outbuf
cload clkout 0 100f
xload4 vddl 0 refclk lrefclk loadinv
xload5 vddl 0 divclk ldivclk loadinv
xload6 vddl 0 err lerr loadinv

.subckt loadinv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
c1 OUT VSS '0.15f*wscale*cspread'
.ends

* wires between blocks
cwref ref 0 '1f*wscale*cspread'
cwrefclk refclk 0 '1f*wscale*cspread'
cwclkout clkout 0 '1f*wscale*cspread'
cwrefin refin 0 '1f*wscale*cspread'
cwsel sel 0 '1f*wscale*cspread'
cwselb selb 0 '1f*wscale*cspread'
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'
cwvctrl vctrl 0 '1f*wscale*cspread'
cwdivclk divclk 0 '1f*wscale*cspread'
cwup up 0 '1f*wscale*cspread'
cwupb upb 0 '1f*wscale*cspread'
cwdn dn 0 '1f*wscale*cspread'
cwdnb dnb 0 '1f*wscale*cspread'
cwerr err 0 '1f*wscale*cspread'
cwvpump vpump 0 '1f*wscale*cspread'
cwinjen injen 0 '1f*wscale*cspread'
cwnsel0 nsel0 0 '1f*wscale*cspread'
cwnsel1 nsel1 0 '1f*wscale*cspread'
cwb0 b0 0 '1f*wscale*cspread'
cwb1 b1 0 '1f*wscale*cspread'
cwb2 b2 0 '1f*wscale*cspread'
cwb3 b3 0 '1f*wscale*cspread'

* kick the ring out of its balanced operating point
.ic v(n1)=0 v(n2)={vdd} v(n3)=0 v(n4)={vdd} v(fb)=0

.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e9 itl1=500 gminsteps=50

.control
option numdgt=15
tran 1p $&stop 0 $&tmax
wrdata window_{$&tag}.txt v(refin) v(ref) v(refclk) v(fb) v(sel) v(divclk) v(n1) v(up) v(dn) v(err) i(vpump)
echo RUN_DONE
.endc
.end
