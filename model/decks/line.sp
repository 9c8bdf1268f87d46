* brimdll model fit: ring and band DAC free-running at one band, at each VCTRL point in turn;
* the reference buffer is placed by the fit script from its port list

* ring and band DAC on their own supply, bench drivers and loads on another
vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* band code through the logic's drivers, INJEN low
vb0 sb0 0 {vdd*(band-2*floor(band/2))}
vb1 sb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 sb2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 sb3 0 {vdd*floor(band/8)}
rb0 sb0 b0 1k
rb1 sb1 b1 1k
rb2 sb2 b2 1k
rb3 sb3 b3 1k
vinjen sinjen 0 0
rinjen sinjen injen 1k

* The reference is low through most of the run and high at its end, since the deselected REF
* still moves the ring a little.
vrefin srefin 0 pwl(0 0 {ref_rise} 0 {ref_rise+25p} {vdd})
rrefin srefin refin 50

* VCTRL through the loop filter's source resistance, with a step for the bias lag
vctrl sctrl 0 0.35
vstep sstep sctrl pwl(0 0 {tstep} 0 {tstep+10p} {dstep})
rctrl sstep vctrl 10k

xband vdd 0 vctrl b0 b1 b2 b3 vbn vbp biasgen
xring vdd 0 ref sel selb vbn vbp n1 n2 n3 n4 fb ring

* the injection counter's first cell on N3 and the retiming gate, which holds SEL low and SELB
* high with INJEN low
xcell0 vdd 0 n3 mod1 0 ck1 mod0 tspc23
vmod1 mod1 0 0
xretime vdd 0 n4 mod0 n2 injen vbn vbp sel selb retime

* next stages: output buffer into the line load and detector on FB, detector on REF, the
* counter's second cell on CK1, the logic on REFCLK
xout vdd 0 fb clkout outbuf
cload clkout 0 100f
xload1 vddl 0 fb lfb1 loadinv
xload3 vddl 0 ref lref loadinv
xload4 vddl 0 ck1 lck1 loadinv
xload5 vddl 0 refclk lrefclk loadinv

.subckt loadinv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
c1 OUT VSS '0.15f*wscale*cspread'
.ends

* wires between blocks
cwvctrl vctrl 0 '1f*wscale*cspread'
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'
cwref ref 0 '1f*wscale*cspread'
cwrefin refin 0 '1f*wscale*cspread'
cwrefclk refclk 0 '1f*wscale*cspread'
cwclkout clkout 0 '1f*wscale*cspread'
cwinjen injen 0 '1f*wscale*cspread'
cwck1 ck1 0 '1f*wscale*cspread'
cwmod0 mod0 0 '1f*wscale*cspread'
cwmod1 mod1 0 '1f*wscale*cspread'
cwsel sel 0 '1f*wscale*cspread'
cwselb selb 0 '1f*wscale*cspread'
cwb0 b0 0 '1f*wscale*cspread'
cwb1 b1 0 '1f*wscale*cspread'
cwb2 b2 0 '1f*wscale*cspread'
cwb3 b3 0 '1f*wscale*cspread'

* kick the ring out of its balanced operating point; the bias starts from its own
.ic v(n1)=0 v(n2)=0 v(n3)={vdd} v(n4)=0 v(fb)={vdd}

.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e9 itl1=500 gminsteps=50

.control
option numdgt=15
let k = 0
while k < $&points
  let level = $&vfirst + k * $&vstep
  alter vctrl dc = $&level
  tran 1p $&stop 0 $&tmax
  set point = "$&k"
  wrdata line_r{$&run}_b{$&band}_p{$point}.txt v(fb)
  let k = k + 1
end
echo RUN_DONE
.endc
.end
