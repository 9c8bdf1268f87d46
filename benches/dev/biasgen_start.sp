* biasgen start-up from a supply ramp and a band step, with no shunt on any node
* filled in by brimdll.runner.fill with the corner's header, biasgen, injmux and csinv, and the
* parameters vctrl, first (band before the step), second (band after it) and the csparams ramp,
* step and stop; prints the starve current's settling times and levels

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbias vddb 0 pwl(0 0 {ramp} {vdd})
vctrl ctrlsrc 0 pwl(0 0 {ramp} {vctrl})
rctrl ctrlsrc vctrl 10k

* band code from the logic: it follows the supply up, then steps once
.param b0a={vdd*(first-2*floor(first/2))} b0b={vdd*(second-2*floor(second/2))}
.param b1a={vdd*(floor(first/2)-2*floor(first/4))} b1b={vdd*(floor(second/2)-2*floor(second/4))}
.param b2a={vdd*(floor(first/4)-2*floor(first/8))} b2b={vdd*(floor(second/4)-2*floor(second/8))}
.param b3a={vdd*floor(first/8)} b3b={vdd*floor(second/8)}
vb0 b0src 0 pwl(0 0 {ramp} {b0a} {step} {b0a} {step+20p} {b0b})
vb1 b1src 0 pwl(0 0 {ramp} {b1a} {step} {b1a} {step+20p} {b1b})
vb2 b2src 0 pwl(0 0 {ramp} {b2a} {step} {b2a} {step+20p} {b2b})
vb3 b3src 0 pwl(0 0 {ramp} {b3a} {step} {b3a} {step+20p} {b3b})
rb0 b0src b0 1k
rb1 b1src b1 1k
rb2 b2src b2 1k
rb3 b3src b3 1k
xbias vddb 0 vctrl b0 b1 b2 b3 vbn vbp biasgen

* the five ring stages held alternately high and low, as their starve gates load VBN and VBP
vlow low 0 0
x1 vdd 0 low low low vdd vbn vbp vdd injmux
x2 vdd 0 vdd low vbn vbp csinv
x3 vdd 0 low vdd vbn vbp csinv
x4 vdd 0 vdd low vbn vbp csinv
x5 vdd 0 low vdd vbn vbp csinv
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'

* probes: one starve stack of each kind with its drain at mid supply
vmid mid 0 pwl(0 0 {ramp} {vdd/2})
vpn mid pn 0
Npn2 pn vbn pn1 0 nmos_lvt l=20n nfin=240
Npn1 pn1 vbn 0 0 nmos_lvt l=20n nfin=240
vpp pp mid 0
Npp2 pp vbp pp1 vdd pmos_lvt l=20n nfin=240
Npp1 pp1 vbp vdd vdd pmos_lvt l=20n nfin=240

* every node starts at 0 V with the supply
.options method=trap xmu=0.45
.control
tran 0.1n $&stop uic
let in = i(vpn)
let ip = i(vpp)
let early = step-20e-9
let late = stop-20e-9
meas tran first avg in from=$&early to=$&step
meas tran second avg in from=$&late to=$&stop
meas tran pfirst avg ip from=$&early to=$&step
let lowband = 0.99*first
let highband = 1.01*first
meas tran started when in=lowband rise=1
let step2 = second-first
let near = second-0.01*abs(step2)
let far = second+0.01*abs(step2)
if step2 > 0
  meas tran settled when in=near rise=last
else
  meas tran settled when in=far fall=last
end
let start_ns = started*1e9
let settle_ns = (settled-step)*1e9
let before_ua = first*1e6
let after_ua = second*1e6
let pbefore_ua = pfirst*1e6
echo start_ns = $&start_ns
echo settle_ns = $&settle_ns
echo before_ua = $&before_ua
echo after_ua = $&after_ua
echo pbefore_ua = $&pbefore_ua
echo RUN_DONE
.endc
.end
