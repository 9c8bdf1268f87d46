* tuning point settling: the tuning bench's reading against a 10 ns run (edit the header line for ss or ff)
.include ../../build/dev/header_tt.spice
.include ../../build/xschem/injmux.spice
.include ../../build/xschem/csinv.spice
.include ../../build/xschem/biasgen.spice
.include ../../spice/ring.spice

* the 4.0 GHz point of the first cut at tt, and the tuning bench's timing
.param band=5 vctrl=0.318
.csparam kickstart=50p
.csparam kickstop=0.3n
.csparam settle=3.5n
.csparam stop=6n
.csparam long=10n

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
option numdgt=9
op
let bias = v(vbn)
set vbnop = $&bias

* the tuning bench: VBN offset by the kick of the first edges, periods from 3.5 to 6 ns
alterparam vbnstart=$vbnop
reset
tran 1p $&kickstop 0 2p
meas tran kickn avg v(vbn) from=$&kickstart to=$&kickstop
let vbnstart = 2*$vbnop - kickn
alterparam vbnstart=$&vbnstart
reset
tran 1p $&stop 0 2p
let half = 0.5*v(vdd)[0]
meas tran first when v(fb)=$&half rise=1 td=$&settle
meas tran last when v(fb)=$&half rise=last
meas tran second when v(fb)=$&half rise=2 td=$&settle
let periods = floor((last-first)/(second-first)+0.5)
let bench_ps = 1e12*(last-first)/periods
echo bench_ps = $&bench_ps

* plain start from the operating point, 10 ns: periods from 0.8 ns (the first cut's reading),
* from 3.5 ns, and from 8 ns
alterparam vbnstart=$vbnop
reset
tran 1p $&long 0 2p
let half = 0.5*v(vdd)[0]
meas tran a1 when v(fb)=$&half rise=1 td=0.8n
meas tran a2 when v(fb)=$&half rise=4 td=0.8n
meas tran b1 when v(fb)=$&half rise=1 td=3.5n
meas tran b2 when v(fb)=$&half rise=5 td=3.5n
meas tran c1 when v(fb)=$&half rise=1 td=8n
meas tran c2 when v(fb)=$&half rise=last
meas tran c3 when v(fb)=$&half rise=2 td=8n
let early_ps = 1e12*(a2-a1)/3
let middle_ps = 1e12*(b2-b1)/4
let cycles = floor((c2-c1)/(c3-c1)+0.5)
let late_ps = 1e12*(c2-c1)/cycles
meas tran vbnlate avg v(vbn) from=8n to=10n
echo early_ps = $&early_ps
echo middle_ps = $&middle_ps
echo late_ps = $&late_ps
echo vbn_op = $vbnop
echo vbn_late = $&vbnlate
echo RUN_DONE
.endc
.end
