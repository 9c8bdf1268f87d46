* biasgen alone into the ring's starve gates: VBN, VBP and the starve current over every band
* filled in by brimdll.runner.fill with the corner's header and the cell netlists (biasgen,
* injmux, csinv); prints one line a point: band, VCTRL, VBN, VBP, nfet and pfet probe currents
* and the supply current of biasgen

vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
vctrl vctrl 0 0.35
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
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

.csparam supply={vdd}

* the self-biased reference finds no operating point at ff without a 1 Gohm shunt on every
* node; biasgen_start.sp shows that it starts from a supply ramp without one
.options gminsteps=50 itl1=500 rshunt=1e9

.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vb0 = ($code % 2) * $&supply
  alter vb1 = (floor($code / 2) % 2) * $&supply
  alter vb2 = (floor($code / 4) % 2) * $&supply
  alter vb3 = (floor($code / 8) % 2) * $&supply
  foreach level 0.2 0.35 0.5
    alter vctrl = $level
    op
    let vn = v(vbn)
    let vp = v(vbp)
    let in = i(vpn)
    let ip = i(vpp)
    let ib = -i(vbias)
    echo point $code $level $&vn $&vp $&in $&ip $&ib
    destroy
  end
end
echo RUN_DONE
.endc
.end
