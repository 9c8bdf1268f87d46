* noise budget: free-running ring with its band DAC and next stages

* ring and band DAC on their own supply, drivers and loads on another
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* control voltage through the loop filter's source resistance
vctrl ctrlsrc 0 {vctrl}
rctrl ctrlsrc vctrl 10k

* band code and reference through inverting drivers
vb0 b0s 0 {vdd*(1-band0)}
rb0 b0s b0i 1k
xb0 aux 0 b0i b0 drive
vb1 b1s 0 {vdd*(1-band1)}
rb1 b1s b1i 1k
xb1 aux 0 b1i b1 drive
vb2 b2s 0 {vdd*(1-band2)}
rb2 b2s b2i 1k
xb2 aux 0 b2i b2 drive
vb3 b3s 0 {vdd*(1-band3)}
rb3 b3s b3i 1k
xb3 aux 0 b3i b3 drive
vref refs 0 {vdd}
rref refs refi 1k
xref aux 0 refi ref drive

xbias vdd 0 vctrl b0 b1 b2 b3 vbn vbp biasgen
xring vdd 0 ref sel selb vbn vbp n1 n2 n3 n4 fb ring

* next stages: first divider cell on N3, retiming flop on N4 and its window gate on N2 (injection
* off, so it holds SEL low), output buffer into the line and the detector's input on FB
vmod modsrc 0 0
rmod modsrc mod1 100k
vinjen injens 0 0
rinjen injens injen 1k
xcell0 aux 0 n3 mod1 0 ck1 mod0 tspc23
xretime aux 0 n4 mod0 n2 injen vbn vbp sel selb retime
xout aux 0 fb clkout outbuf
cload clkout 0 100f
xdet aux 0 fb fbdet drive

* wires between blocks
cwvctrl vctrl 0 '1f*wscale*cspread'
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'
cwref ref 0 '1f*wscale*cspread'
cwsel sel 0 '1f*wscale*cspread'
cwselb selb 0 '1f*wscale*cspread'
cwck1 ck1 0 '1f*wscale*cspread'
cwmod0 mod0 0 '1f*wscale*cspread'
cwmod1 mod1 0 '1f*wscale*cspread'
cwclkout clkout 0 '1f*wscale*cspread'

.subckt drive VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
c1 OUT VSS '0.15f*wscale*cspread'
.ends

* start away from the balanced operating point
.ic v(n1)=0 v(n2)={vdd} v(n3)=0 v(n4)={vdd} v(fb)=0

* the dynamic divider cell leaves nodes without a DC path: shunt them for the operating point
.options method=trap reltol=1e-4 rshunt=1e9 itl1=500 gminsteps=50

.control
option numdgt=15
save v(n1) v(n2) v(n3) v(n4) v(fb) v(vbn) v(vbp) v(sel) v(selb) v(ref)
tran 1p $&stop 0 $&maxstep
wrdata ring.txt v(n1) v(n2) v(n3) v(n4) v(fb) v(vbn) v(vbp) v(sel) v(selb) v(ref)
echo RUN_DONE
.endc
.end
