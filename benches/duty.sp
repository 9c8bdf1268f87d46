* duty bench: free-running ring with its band DAC and the output buffer into the line load

* the IP's supply, and another for the bench's drivers and loads
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* control voltage through 10 kohm onto C1
vctrl sctrl 0 {vctrl}
rctrl sctrl vctrl 10k
c1 vctrl 0 '1.2p*cspread'

* band code, select and reference pins through 1 kohm as the logic drives them
vb0 sb0 0 {vdd*bit0}
rb0 sb0 b0 1k
vb1 sb1 0 {vdd*bit1}
rb1 sb1 b1 1k
vb2 sb2 0 {vdd*bit2}
rb2 sb2 b2 1k
vb3 sb3 0 {vdd*bit3}
rb3 sb3 b3 1k
vsel ssel 0 0
rsel ssel sel 1k
vselb sselb 0 {vdd}
rselb sselb selb 1k
vref sref 0 {vdd}
rref sref ref 1k

xbias vdd 0 vctrl b0 b1 b2 b3 vbn vbp biasgen
xring vdd 0 ref sel selb vbn vbp n1 n2 n3 n4 fb ring
xout vdd 0 fb clkout outbuf
cline clkout 0 100f

* wires between blocks
cwctrl vctrl 0 '1f*wscale*cspread'
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'
cwref ref 0 '1f*wscale*cspread'
cwsel sel 0 '1f*wscale*cspread'
cwselb selb 0 '1f*wscale*cspread'
cwb0 b0 0 '1f*wscale*cspread'
cwb1 b1 0 '1f*wscale*cspread'
cwb2 b2 0 '1f*wscale*cspread'
cwb3 b3 0 '1f*wscale*cspread'
cwout clkout 0 '1f*wscale*cspread'

* next stages as inverters of their input fins: detector on FB, window gate on N2,
* first divider cell on N3, retiming flop on N4
npfb lfb fb aux aux pmos_lvt l=20n nfin=2
nnfb lfb fb 0 0 nmos_lvt l=20n nfin=2
npn2 ln2 n2 aux aux pmos_lvt l=20n nfin=8
nnn2 ln2 n2 0 0 nmos_lvt l=20n nfin=6
npn3 ln3 n3 aux aux pmos_lvt l=20n nfin=4
nnn3 ln3 n3 0 0 nmos_lvt l=20n nfin=4
npn4 ln4 n4 aux aux pmos_lvt l=20n nfin=2
nnn4 ln4 n4 0 0 nmos_lvt l=20n nfin=2
clfb lfb 0 '0.15f*wscale*cspread'
cln2 ln2 0 '0.15f*wscale*cspread'
cln3 ln3 0 '0.15f*wscale*cspread'
cln4 ln4 0 '0.15f*wscale*cspread'

* kick the ring out of its balanced operating point
.ic v(n1)=0 v(n2)={vdd} v(n3)=0 v(n4)={vdd} v(fb)=0

* a 1 Gohm shunt on every node lets the operating point converge for every seed, and at ff
* seed 24 in band 5 also needs the longer gmin stepping
.options method=trap rshunt=1e9 gminsteps=50 itl1=500

.control
option numdgt=15
* Every run of the duty bench at tt, ss and ff failed the plain iterations and the gmin stepping
* of its operating point and converged by source stepping, so quickop goes there at once
if $&quickop
  option noopiter gminsteps=0
end
save v(fb) v(clkout)
tran 1p $&stop $&settle 2p
wrdata duty.txt v(fb) v(clkout)
echo RUN_DONE
.endc
.end
