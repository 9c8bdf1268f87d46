* selpd and cpump at zero phase error, tt
.include ../../build/dev/header_tt.spice
.include ../../build/xschem/selpd.spice
.include ../../build/xschem/cpump.spice
.options method=trap

vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 3000p 15p 15p 1985p 4000p)
vfb fbs 0 pulse(0 {vdd} 0p 15p 15p 110p 250p)
vsel sels 0 pulse(0 {vdd} 2950p 15p 15p 110p 4000p)

* drivers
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

* detector into the pump, C1 at the top level
Xpd vdd 0 ref fb sel up upb dn dnb err selpd
Xcp vdd 0 up upb dn dnb 0 vdd vdd 0 vctrl cpump
c1 vctrl 0 '0.5p*cspread'
.ic v(vctrl)=0.35
cw1 ref 0 '1f*wscale*cspread'
cw2 fb 0 '1f*wscale*cspread'
cw3 sel 0 '1f*wscale*cspread'
cw4 up 0 '1f*wscale*cspread'
cw5 upb 0 '1f*wscale*cspread'
cw6 dn 0 '1f*wscale*cspread'
cw7 dnb 0 '1f*wscale*cspread'
cw8 err 0 '1f*wscale*cspread'
cw9 vctrl 0 '1f*wscale*cspread'

.tran 1p 7600p uic
.meas tran tref when v(ref)='vdd/2' rise=1 td=6900p
.meas tran tup when v(up)='vdd/2' rise=1 td=6900p
.meas tran tfb when v(fb)='vdd/2' rise=1 td=6950p
.meas tran tdn when v(dn)='vdd/2' rise=1 td=6900p
.meas tran upw trig v(up) val=0.35 rise=1 td=6900p targ v(up) val=0.35 fall=1 td=6900p
.meas tran dnw trig v(dn) val=0.35 rise=1 td=6900p targ v(dn) val=0.35 fall=1 td=6900p
.meas tran err find v(err) at=7500p
.meas tran vend find v(vctrl) at=7500p
.meas tran skew param='(tup-tref)-(tdn-tfb)'
.end
