* selpd into cpump: output widths, net charge and ERR against the phase error e
* filled in by brimdll.runner.fill with the corner's header, the cell netlists and the
* parameters e (REF rise minus FB rise), selclose (SEL fall after FB's rise), fbhigh,
* vctrl, vtune and band; windows open at 3 ns and 7 ns, the second is measured
.options method=trap reltol=1e-3 rshunt=1e10 itl1=500 gminsteps=50
.param t0=3n tref=4n
.csparam half='vdd/2'

vdd vdd 0 {vdd}

* REF, FB and SEL from sources with 15 ps edges, each through 100 ohm and two inverters
vref refs 0 pulse(0 {vdd} {t0+e-7.5p} 15p 15p 1985p {tref})
vfb fbs 0 pulse(0 {vdd} {t0-7.5p} 15p 15p {fbhigh} {tref})
vsel sels 0 pulse(0 {vdd} {t0-62.5p-7.5p} 15p 15p {62.5p+selclose} {tref})
rref refs refr '100*rspread'
Npr1 refm refr vdd vdd pmos_lvt l=20n nfin=3
Nnr1 refm refr 0 0 nmos_lvt l=20n nfin=2
Npr2 ref refm vdd vdd pmos_lvt l=20n nfin=3
Nnr2 ref refm 0 0 nmos_lvt l=20n nfin=2
rfb fbs fbr '100*rspread'
Npf1 fbm fbr vdd vdd pmos_lvt l=20n nfin=3
Nnf1 fbm fbr 0 0 nmos_lvt l=20n nfin=2
Npf2 fb fbm vdd vdd pmos_lvt l=20n nfin=3
Nnf2 fb fbm 0 0 nmos_lvt l=20n nfin=2
rsel sels selr '100*rspread'
Nps1 selm selr vdd vdd pmos_lvt l=20n nfin=3
Nns1 selm selr 0 0 nmos_lvt l=20n nfin=2
Nps2 sel selm vdd vdd pmos_lvt l=20n nfin=3
Nns2 sel selm 0 0 nmos_lvt l=20n nfin=2
cm1 refm 0 '0.15f*wscale*cspread'
cm2 fbm 0 '0.15f*wscale*cspread'
cm3 selm 0 '0.15f*wscale*cspread'

* ring bias near the 4.0 GHz operating point
vtune stune 0 {vtune}
vb0 sb0 0 '(band-2*floor(band/2))*vdd'
vb1 sb1 0 '(floor(band/2)-2*floor(band/4))*vdd'
vb2 sb2 0 '(floor(band/4)-2*floor(band/8))*vdd'
vb3 sb3 0 'floor(band/8)*vdd'
rtune stune tune 10k
rb0 sb0 b0 1k
rb1 sb1 b1 1k
rb2 sb2 b2 1k
rb3 sb3 b3 1k
xbias vdd 0 tune b0 b1 b2 b3 vbn vbp biasgen

* detector into the pump at trim code 1, VCTRL held by a source
Xpd vdd 0 ref fb sel up upb dn dnb err selpd
Xcp vdd 0 up upb dn dnb vdd 0 vdd 0 vbn vbp vctrl cpump
vctrl vctrls 0 {vctrl}
rctrl vctrls vctrl 10
cw1 ref 0 '1f*wscale*cspread'
cw2 fb 0 '1f*wscale*cspread'
cw3 sel 0 '1f*wscale*cspread'
cw4 up 0 '1f*wscale*cspread'
cw5 upb 0 '1f*wscale*cspread'
cw6 dn 0 '1f*wscale*cspread'
cw7 dnb 0 '1f*wscale*cspread'
cw8 err 0 '1f*wscale*cspread'
cw9 vbn 0 '1f*wscale*cspread'
cw10 vbp 0 '1f*wscale*cspread'

.control
tran 1p 8.45n 0 2p
meas tran upw trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran dnw trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
meas tran tref when v(ref)=$&half rise=2
meas tran tfb when v(fb)=$&half rise=2
meas tran tup when v(up)=$&half rise=2
meas tran tdn when v(dn)=$&half rise=2
meas tran charge integ i(vctrl) from=6.8n to=7.8n
meas tran idle avg i(vctrl) from=7.6n to=7.8n
meas tran errv find v(err) at=8.4n
meas tran err1 find v(err) at=4.4n
let skew = (tup-tref)-(tdn-tfb)
echo "upw = $&upw"
echo "dnw = $&dnw"
echo "skew = $&skew"
echo "charge = $&charge"
echo "idle = $&idle"
echo "errv = $&errv"
echo "err1 = $&err1"
echo RUN_DONE
.endc
.end
