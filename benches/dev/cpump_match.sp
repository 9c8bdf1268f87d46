* cpump alone: up, down and net current into a held VCTRL, idle leakage
* filled in by brimdll.runner.fill with the corner's header, the cell netlists and the
* parameters vctrl, vtune, band, trim0, trim1, cpen, preset
.options method=trap reltol=1e-3 rshunt=1e10 itl1=500 gminsteps=50

vdd vdd 0 {vdd}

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
cvbn vbn 0 '2f*wscale*cspread'
cvbp vbp 0 '2f*wscale*cspread'

* static controls through 1 kohm
vtrim0 strim0 0 'trim0*vdd'
vtrim1 strim1 0 'trim1*vdd'
vcpen scpen 0 'cpen*vdd'
vpre spreset 0 'preset*vdd'
rtrim0 strim0 trim0 1k
rtrim1 strim1 trim1 1k
rcpen scpen cpen 1k
rpre spreset preset 1k

* switch drive: both at 30 ns, UP alone at 40 ns, DN alone at 50 ns, 300 ps each
vup sup 0 pwl(0 0 30n 0 30.015n {vdd} 30.3n {vdd} 30.315n 0 40n 0 40.015n {vdd} 40.3n {vdd} 40.315n 0)
vupb supb 0 pwl(0 {vdd} 30n {vdd} 30.015n 0 30.3n 0 30.315n {vdd} 40n {vdd} 40.015n 0 40.3n 0 40.315n {vdd})
vdn sdn 0 pwl(0 0 30n 0 30.015n {vdd} 30.3n {vdd} 30.315n 0 50n 0 50.015n {vdd} 50.3n {vdd} 50.315n 0)
vdnb sdnb 0 pwl(0 {vdd} 30n {vdd} 30.015n 0 30.3n 0 30.315n {vdd} 50n {vdd} 50.015n 0 50.3n 0 50.315n {vdd})
rup sup up 100
rupb supb upb 100
rdn sdn dn 100
rdnb sdnb dnb 100

* VCTRL held by a source, so its current is the pump's
vctrl vctrl 0 {vctrl}
xcp vdd 0 up upb dn dnb trim0 trim1 cpen preset vbn vbp vctrl cpump

.control
tran 2p 51n
meas tran idle avg i(vctrl) from=28n to=29.9n
meas tran iup avg i(vctrl) from=40.05n to=40.25n
meas tran idn avg i(vctrl) from=50.05n to=50.25n
meas tran inet avg i(vctrl) from=30.05n to=30.25n
meas tran adj find v(xcp.adj) at=29.9n
meas tran dum find v(xcp.dum) at=29.9n
meas tran ibias avg i(vdd) from=28n to=29.9n
echo "iup = $&iup"
echo "idn = $&idn"
echo "inet = $&inet"
echo "idle = $&idle"
echo "adj = $&adj"
echo "dum = $&dum"
echo "supply = $&ibias"
echo RUN_DONE
.endc
.end
