* biasgen under threshold mismatch: the starve current at four band and VCTRL points
* filled in by brimdll.runner.fill with the corner's header, injmux and csinv, and a biasgen
* netlist whose devices carry delvtrand from brimdll.mismatch.with_draws (tops biasgen, one
* netlist a seed); prints the same point lines as biasgen_dc.sp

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
* band 0, VCTRL 0.2 V
alter vb0 = 0*$&supply
alter vb1 = 0*$&supply
alter vb2 = 0*$&supply
alter vb3 = 0*$&supply
alter vctrl = 0.2
op
let vn = v(vbn)
let vp = v(vbp)
let in = i(vpn)
let ip = i(vpp)
let ib = -i(vbias)
echo point 0 0.2 $&vn $&vp $&in $&ip $&ib
destroy
* band 4, VCTRL 0.35 V
alter vb0 = 0*$&supply
alter vb1 = 0*$&supply
alter vb2 = 1*$&supply
alter vb3 = 0*$&supply
alter vctrl = 0.35
op
let vn = v(vbn)
let vp = v(vbp)
let in = i(vpn)
let ip = i(vpp)
let ib = -i(vbias)
echo point 4 0.35 $&vn $&vp $&in $&ip $&ib
destroy
* band 10, VCTRL 0.35 V
alter vb0 = 0*$&supply
alter vb1 = 1*$&supply
alter vb2 = 0*$&supply
alter vb3 = 1*$&supply
alter vctrl = 0.35
op
let vn = v(vbn)
let vp = v(vbp)
let in = i(vpn)
let ip = i(vpp)
let ib = -i(vbias)
echo point 10 0.35 $&vn $&vp $&in $&ip $&ib
destroy
* band 15, VCTRL 0.5 V
alter vb0 = 1*$&supply
alter vb1 = 1*$&supply
alter vb2 = 1*$&supply
alter vb3 = 1*$&supply
alter vctrl = 0.5
op
let vn = v(vbn)
let vp = v(vbp)
let in = i(vpn)
let ip = i(vpp)
let ib = -i(vbias)
echo point 15 0.5 $&vn $&vp $&in $&ip $&ib
destroy

echo RUN_DONE
.endc
.end
