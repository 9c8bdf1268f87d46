* noise budget: output buffer edges into the line, kicks on its nets

vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vvbn vbn 0 {vbn}
vvbp vbp 0 {vbp}

* FB from a ring stage, itself driven by a pulse through two inverters
vstart source 0 pulse({vdd} 0 {delay} 25p 25p {width} {cycle})
rstart source start 1k
xstart1 aux 0 start startb drive
xstart2 aux 0 startb n4 drive
xlast vdd 0 n4 fb vbn vbp csinv

* the buffer itself comes flattened in an include, so that its inner nets can be kicked

* the other loads on FB: the multiplexer's FB input while selected and the detector's input
vsel sel 0 0
vselb selb 0 {vdd}
vref ref 0 0
xmux vdd 0 fb ref sel selb vbn vbp n1 injmux
xnext vdd 0 n1 n2 vbn vbp csinv
xdet aux 0 fb fbdet drive
cload clkout 0 100f
cwfb fb 0 '1f*wscale*cspread'
cwn4 n4 0 '1f*wscale*cspread'
cwn1 n1 0 '1f*wscale*cspread'
cwclkout clkout 0 '1f*wscale*cspread'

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
