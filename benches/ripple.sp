* brimdll ripple bench: whole transistor top at 4.0 GHz from the window, sine ripple on the
* supply after the locked lead-in; the script fills in the includes and parameters

.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e9 itl1=500 itl4=40 gminsteps=50

* Supply through 1 ohm and 1 nH of package and bond wire to the top's VDD, which carries 100 pF
* of on-die decap. At 10 MHz the decap is nearly open, so the source's ripple reaches the top
* whole, while the 4 GHz switching current is held by the decap.
vsup source 0 sin({vdd} {ripple} {fripple} {ripple_at})
rsup source feed 1
lsup feed vdd 1n
cdecap vdd 0 100p
vaux aux 0 {vdd}

* control pins through 1 kohm, as the logic drives them: N = 16, the band, trim, pump on
vnsel0 snsel0 0 0
vnsel1 snsel1 0 0
vb0 sb0 0 {vdd*(band-2*floor(band/2))}
vb1 sb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 sb2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 sb3 0 {vdd*floor(band/8)}
vtrim0 strim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 strim1 0 {vdd*floor(trim/2)}
vcpen scpen 0 {vdd}
vpreset spreset 0 0
vinjen sinjen 0 pwl(0 0 {enable} 0 {enable+25p} {vdd})
rnsel0 snsel0 nsel0 1k
rnsel1 snsel1 nsel1 1k
rb0 sb0 b0 1k
rb1 sb1 b1 1k
rb2 sb2 b2 1k
rb3 sb3 b3 1k
rtrim0 strim0 trim0 1k
rtrim1 strim1 trim1 1k
rcpen scpen cpen 1k
rpreset spreset preset 1k
rinjen sinjen injen 1k

* reference through 50 ohm with 25 ps edges, off until its first edge
vref srefin 0 pulse(0 {vdd} {first} 25p 25p {tref/2-25p} {tref})
rrefin srefin refin 50

xtop vdd 0 refin clkout refclk divclk err nsel0 nsel1 b0 b1 b2 b3 trim0 trim1 injen cpen preset brimdll
cload clkout 0 100f

* the logic's inputs: one small inverter on each digital output
Nlp1 lrefclk refclk aux aux pmos_lvt l=20n nfin=1
Nln1 lrefclk refclk 0 0 nmos_lvt l=20n nfin=1
Nlp2 ldivclk divclk aux aux pmos_lvt l=20n nfin=1
Nln2 ldivclk divclk 0 0 nmos_lvt l=20n nfin=1
Nlp3 lerr err aux aux pmos_lvt l=20n nfin=1
Nln3 lerr err 0 0 nmos_lvt l=20n nfin=1

* the ring kicked out of its balanced point, VCTRL at its start
.ic v(xtop.vctrl)={vstart} v(xtop.n1)=0 v(xtop.n2)={vdd} v(xtop.n3)=0 v(xtop.n4)={vdd} v(xtop.fb)=0

.control
option numdgt=15
save v(refin) v(xtop.ref) v(xtop.fb) v(xtop.sel) v(clkout) v(vdd) i(vsup)
tran 1p $&stop 0 $&tmax
meas tran isup avg i(vsup) from=$&settled to=$&quiet
wrdata ripple_{$&tag}.txt v(refin) v(xtop.ref) v(xtop.fb) v(xtop.sel) v(clkout) v(vdd)
echo RUN_DONE
.endc
.end
