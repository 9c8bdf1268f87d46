* brimdll injection counter and retime from a clock source
* The divider bench fills in the corner's header and netlists and the parameters period,
* nsel0, nsel1, the start levels a0..a3 and m0..m3 (0 or 1), tstop.
.options method=trap

vsupply vdd 0 {vdd}

* clock source with real edges and its own two-inverter driver
vclock src 0 pulse(0 {vdd} {period/2} {period/5} {period/5} {period*3/10} {period})
rclock src drive 50
npdrv1 n1 drive vdd vdd pmos_lvt l=20n nfin=2
nndrv1 n1 drive 0 0 nmos_lvt l=20n nfin=2
npdrv2 cki n1 vdd vdd pmos_lvt l=20n nfin=4
nndrv2 cki n1 0 0 nmos_lvt l=20n nfin=4

* CKR one stage after CKI and WIN one stage after the source, like N4 and N2 in the ring
npdrv3 ckr cki vdd vdd pmos_lvt l=20n nfin=2
nndrv3 ckr cki 0 0 nmos_lvt l=20n nfin=2
npdrvw win drive vdd vdd pmos_lvt l=20n nfin=2
nndrvw win drive 0 0 nmos_lvt l=20n nfin=2

* starve biases from diode-connected pairs
npbn vbn vbn vdd vdd pmos_lvt l=20n nfin=8
nnbn vbn vbn 0 0 nmos_rvt l=20n nfin=1
npbp vbp vbp vdd vdd pmos_rvt l=20n nfin=1
nnbp vbp vbp 0 0 nmos_lvt l=20n nfin=8

* ratio and enable through resistors
vnsel0 snsel0 0 {nsel0*vdd}
vnsel1 snsel1 0 {nsel1*vdd}
rnsel0 snsel0 nsel0 '1k*rspread'
rnsel1 snsel1 nsel1 '1k*rspread'
rinjen vdd injen '1k*rspread'

xdiv vdd 0 cki ckr win injen vbn vbp nsel0 nsel1 sel selb divclk divider

* loads: the mux select inputs and the logic clock
npsel lsel sel vdd vdd pmos_lvt l=20n nfin=2
nnsel lsel sel 0 0 nmos_lvt l=20n nfin=2
npselb lselb selb vdd vdd pmos_lvt l=20n nfin=2
nnselb lselb selb 0 0 nmos_lvt l=20n nfin=2
npclk ldiv divclk vdd vdd pmos_lvt l=20n nfin=2
nnclk ldiv divclk 0 0 nmos_lvt l=20n nfin=2
cwcki cki 0 '1f*wscale*cspread'
cwckr ckr 0 '1f*wscale*cspread'
cwwin win 0 '1f*wscale*cspread'
cwsel sel 0 '1f*wscale*cspread'
cwselb selb 0 '1f*wscale*cspread'
cwdiv divclk 0 '1f*wscale*cspread'

* start state of each cell's A and MOD nets; every other node starts at 0 V
.ic v(xdiv.xcell0.a)={a0*vdd} v(xdiv.xcell1.a)={a1*vdd} v(xdiv.xcell2.a)={a2*vdd}
+ v(xdiv.xcell3.a)={a3*vdd} v(xdiv.mod0)={m0*vdd} v(xdiv.mod1)={m1*vdd}
+ v(xdiv.mod2)={m2*vdd} v(xdiv.mod3)={m3*vdd}

.control
option numdgt=15
save v(cki) v(sel) v(divclk)
tran 1p $&tstop 0 1p uic
wrdata divider.txt v(cki) v(sel) v(divclk)
echo RUN_DONE
.endc
.end
