* noise budget: detector pulses at zero error and the pump's current noise into C1

vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vvbn vbn 0 {vbn}
vvbp vbp 0 {vbp}
* pump trim code 1, as in the lock bench
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vcpen cpen 0 {vdd}
vpreset preset 0 0
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

* reference and ring edges at the same instant, inside a quarter-period select window
vrefs refs 0 pulse(0 {vdd} 1000p 25p 25p 1975p 4000p)
vfbs fbs 0 pulse(0 {vdd} 1000p 25p 25p 1975p 4000p)
vsels sels 0 pulse(0 {vdd} 937.5p 25p 25p 100p 4000p)
rref refs refi 100
xref1 aux 0 refi refm drive
xref2 aux 0 refm ref drive
rfb fbs fbi 100
xfb1 aux 0 fbi fbm drive
xfb2 aux 0 fbm fb drive
rsel sels seli 100
xsel1 aux 0 seli selm drive
xsel2 aux 0 selm sel drive

xpd vdd 0 ref fb sel up upb dn dnb err selpd
xcp vdd 0 up upb dn dnb trim0 trim1 cpen preset vbn vbp vctrl cpump_bench
vctrl vctrl 0 {vctrl}
cwup up 0 '1f*wscale*cspread'
cwupb upb 0 '1f*wscale*cspread'
cwdn dn 0 '1f*wscale*cspread'
cwdnb dnb 0 '1f*wscale*cspread'
cwerr err 0 '1f*wscale*cspread'

* a second pump with static switch levels, its output held at VCTRL through a current probe
vsup sup 0 0
vsupb supb 0 {vdd}
vsdn sdn 0 0
vsdnb sdnb 0 {vdd}
xstatic vdd 0 sup supb sdn sdnb trim0 trim1 cpen preset vbn vbp out cpump_bench
vout out 0 {vctrl}
hprobe probe 0 vout 1

.subckt drive VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=3
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
c1 OUT VSS '0.15f*wscale*cspread'
.ends

* the detector's latches leave nodes without a DC path: shunt them for the operating point
.options method=trap rshunt=1e9 gminsteps=50 itl1=500

.control
tran 1p 1.3n 0 2p
meas tran upwidth trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dnwidth trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
echo width 0 $&upwidth $&dnwidth

* pump current with no switch, UP alone, both, and DN alone on
op
let value = v(probe)
echo current 0 $&value
alter vsup dc = $&supply
alter vsupb dc = 0
op
let value = v(probe)
echo current 1 $&value
alter vsdn dc = $&supply
alter vsdnb dc = 0
op
let value = v(probe)
echo current 2 $&value
alter vsup dc = 0
alter vsupb dc = $&supply
op
let value = v(probe)
echo current 3 $&value

alter vsup dc = $&supply
alter vsupb dc = 0
noise v(probe) vdummy dec 1 1e5 1e9 1
setplot previous
set filetype = ascii
write pump
echo RUN_DONE
.endc
.end
