* noise budget: reference buffer edges, kicks on its nets

vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vvbn vbn 0 {vbn}
vvbp vbp 0 {vbp}

* 50 ohm source with 25 ps edges
vrefin source 0 pulse(0 {vdd} {delay} 25p 25p {width} {cycle})
rrefin source refin 50

* the buffer itself comes flattened in an include, so that its inner nets can be kicked

* loads: the multiplexer's reference input while selected, into a ring stage, the detector's
* input and the logic's clock input
vsel sel 0 {vdd}
vselb selb 0 0
vfb fb 0 0
xmux vdd 0 fb ref sel selb vbn vbp n1 injmux
xnext vdd 0 n1 n2 vbn vbp csinv
xdet aux 0 ref refdet drive
Nlp refclkb refclk aux aux pmos_lvt l=20n nfin=1
Nln refclkb refclk 0 0 nmos_lvt l=20n nfin=1
cwrefin refin 0 '1f*wscale*cspread'
cwref ref 0 '1f*wscale*cspread'
cwrefclk refclk 0 '1f*wscale*cspread'
cwn1 n1 0 '1f*wscale*cspread'

.subckt drive VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
c1 OUT VSS '0.15f*wscale*cspread'
.ends

* stacks that are off at the start leave nodes without a DC path at ff: shunt them
.options method=trap reltol=1e-4 rshunt=1e9 gminsteps=50 itl1=500

.control
option numdgt=15
tran 1p $&stop 0 1p
set filetype = ascii
write buffer
echo RUN_DONE
.endc
.end
