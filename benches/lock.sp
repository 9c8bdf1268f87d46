* brimdll whole transistor top in the closed loop
* The lock bench fills in the corner's header and netlists and the parameters band, trim,
* vctrl0, refamp, refdelay, injen_at, tref, nsel, rcontrol, tstop, tmax, hold_from.
* The operating point of the top converges only with a shunt on every node; 10 Gohm leaks
* 0.05 nA from VCTRL, a static error of 0.01 ps.
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e10 itl1=500 gminsteps=50

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* controls through rcontrol
vnsel0 snsel0 0 '(nsel-2*floor(nsel/2))*vdd'
vnsel1 snsel1 0 'floor(nsel/2)*vdd'
vb0 sb0 0 '(band-2*floor(band/2))*vdd'
vb1 sb1 0 '(floor(band/2)-2*floor(band/4))*vdd'
vb2 sb2 0 '(floor(band/4)-2*floor(band/8))*vdd'
vb3 sb3 0 'floor(band/8)*vdd'
vtrim0 strim0 0 '(trim-2*floor(trim/2))*vdd'
vtrim1 strim1 0 'floor(trim/2)*vdd'
vcpen scpen 0 {vdd}
vpreset spreset 0 0
vinjen sinjen 0 pwl(0 0 {injen_at} 0 {injen_at+25p} {vdd})
rnsel0 snsel0 nsel0 {rcontrol}
rnsel1 snsel1 nsel1 {rcontrol}
rb0 sb0 b0 {rcontrol}
rb1 sb1 b1 {rcontrol}
rb2 sb2 b2 {rcontrol}
rb3 sb3 b3 {rcontrol}
rtrim0 strim0 trim0 {rcontrol}
rtrim1 strim1 trim1 {rcontrol}
rcpen scpen cpen {rcontrol}
rpreset spreset preset {rcontrol}
rinjen sinjen injen {rcontrol}

* 250 MHz reference through 50 ohm with 25 ps edges; refamp = 0 holds it low
vref srefin 0 pulse(0 {refamp} {refdelay} 25p 25p {tref/2-25p} {tref})
rref srefin refin 50

xtop vdd 0 refin clkout refclk divclk err nsel0 nsel1 b0 b1 b2 b3 trim0 trim1 injen cpen preset brimdll
cload clkout 0 100f

* the logic's inputs: one small inverter on each digital output
nlp1 refclk_b refclk aux aux pmos_lvt l=20n nfin=1
nln1 refclk_b refclk 0 0 nmos_lvt l=20n nfin=1
nlp2 divclk_b divclk aux aux pmos_lvt l=20n nfin=1
nln2 divclk_b divclk 0 0 nmos_lvt l=20n nfin=1
nlp3 err_b err aux aux pmos_lvt l=20n nfin=1
nln3 err_b err 0 0 nmos_lvt l=20n nfin=1

* ring kicked out of its balanced point, VCTRL at its start value
.ic v(xtop.vctrl)={vctrl0} v(xtop.n1)=0 v(xtop.n2)={vdd} v(xtop.n3)=0 v(xtop.n4)={vdd} v(xtop.fb)=0

.control
option numdgt=15
save v(refin) v(xtop.ref) v(xtop.fb) v(xtop.sel) v(xtop.vctrl) v(clkout) v(err) i(vdd)
tran 1p $&tstop 0 $&tmax
meas tran ivdd avg i(vdd) from=$&hold_from to=$&tstop
echo "ivdd = $&ivdd"
wrdata lock.txt v(refin) v(xtop.ref) v(xtop.fb) v(xtop.sel) v(xtop.vctrl) v(clkout) v(err)
echo RUN_DONE
.endc
.end
