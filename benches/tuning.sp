* brimdll tuning point: free-running ring and band DAC at one band code and control voltage

* ring and band DAC on their own supply, bench drivers and loads on another
vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* control voltage through the loop filter's source resistance
vctrl ctrlsrc 0 {vctrl}
rctrl ctrlsrc vctrl 10k

* band code, select and reference through inverters, as the logic and refbuf drive them
vb0 b0src 0 {vdd*(1-band+2*floor(band/2))}
vb1 b1src 0 {vdd*(1-floor(band/2)+2*floor(band/4))}
vb2 b2src 0 {vdd*(1-floor(band/4)+2*floor(band/8))}
vb3 b3src 0 {vdd*(1-floor(band/8))}
vsel selsrc 0 {vdd}
vselb selbsrc 0 0
vref refsrc 0 {vdd}
rb0 b0src b0in 1k
rb1 b1src b1in 1k
rb2 b2src b2in 1k
rb3 b3src b3in 1k
rsel selsrc selin 1k
rselb selbsrc selbin 1k
rref refsrc refin 1k
xb0 vddl 0 b0in b0 loadinv
xb1 vddl 0 b1in b1 loadinv
xb2 vddl 0 b2in b2 loadinv
xb3 vddl 0 b3in b3 loadinv
xsel vddl 0 selin sel loadinv
xselb vddl 0 selbin selb loadinv
xref vddl 0 refin ref loadinv

xband vdd 0 vctrl b0 b1 b2 b3 vbn vbp biasgen
xring vdd 0 ref sel selb vbn vbp n1 n2 n3 n4 fb ring

* wires between blocks
cwvctrl vctrl 0 '1f*wscale*cspread'
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'
cwref ref 0 '1f*wscale*cspread'
cwsel sel 0 '1f*wscale*cspread'
cwselb selb 0 '1f*wscale*cspread'
cwb0 b0 0 '1f*wscale*cspread'
cwb1 b1 0 '1f*wscale*cspread'
cwb2 b2 0 '1f*wscale*cspread'
cwb3 b3 0 '1f*wscale*cspread'

* next stages: detector and output buffer on FB, window gate on N2, divider on N3, retiming on N4
xload1 vddl 0 fb lfb1 loadinv
xload2 vddl 0 fb lfb2 loadinv
xload3 vddl 0 n2 ln2 loadinv
xload4 vddl 0 n3 ln3 loadinv
xload5 vddl 0 n4 ln4 loadinv

.subckt loadinv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
c1 OUT VSS '0.15f*wscale*cspread'
.ends

* The first edges after the start kick VBN by up to 4 mV, which then decays with the bias pole
* (3.5 ns at ss), so VBN starts offset by the kick. An offset start on VBP as well fails at the
* first time point at some codes, and the kick on VBP is smaller.
.param vbnstart=0
.ic v(n1)=0 v(n2)=0 v(n3)={vdd} v(n4)=0 v(fb)={vdd} v(vbn)={vbnstart}

* The offset start fails at the first time point (Timestep too small on VCTRL) without the
* shunt and the looser current and voltage tolerances, which the lock bench uses as well.
* A 2 ps largest step moves the period by under 0.01 % against 1 ps.
.options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9

.control
* settled bias from the operating point, which ignores .ic
op
let bias = v(vbn)
set vbnop = $&bias

* kick of the first edges, measured once from the operating point
alterparam vbnstart=$vbnop
reset
tran 1p $&kickstop 0 2p
meas tran kickn avg v(vbn) from=$&kickstart to=$&kickstop
let vbnstart = 2*$vbnop - kickn
alterparam vbnstart=$&vbnstart
reset

* FB periods from the settle time to the end
tran 1p $&stop 0 2p
let half = 0.5*v(vdd)[0]
meas tran first when v(fb)=$&half rise=1 td=$&settle
meas tran second when v(fb)=$&half rise=2 td=$&settle
meas tran last when v(fb)=$&half rise=last
meas tran fall when v(fb)=$&half fall=1 td=$&first
let periods = floor((last-first)/(second-first)+0.5)
let period = (last-first)/periods
let high = fall-first
meas tran supply avg i(vdd) from=$&first to=$&last
meas tran vbnmean avg v(vbn) from=$&first to=$&last
meas tran vbpmean avg v(vbp) from=$&first to=$&last
echo periods = $&periods
echo period = $&period
echo high = $&high
echo supply = $&supply
echo vbn = $&vbnmean
echo vbp = $&vbpmean
echo RUN_DONE
.endc
.end
