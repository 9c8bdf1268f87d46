* lockwindow: the detector alone with ideal REF, FB and SEL edges, ERR after each window
.options method=trap xmu=0.45 reltol=1e-3 rshunt=1e10 itl1=500 gminsteps=50

vdd vdd 0 {vdd}

* ideal edges through 100 ohm, which also keeps the trapezoidal rule from ringing at ff
rref refs ref 100
rfb fbs fb 100
rsel sels sel 100

* detector with the pump's switch gates, the logic's input and the wires between blocks
Xpd vdd 0 ref fb sel up upb dn dnb err selpd
* each switch gate as an inverter input
Nlup lup up vdd vdd pmos_lvt l=20n nfin=6
Nlupn lup up 0 0 nmos_lvt l=20n nfin=1
Nlupb lupb upb vdd vdd pmos_lvt l=20n nfin=6
Nlupbn lupb upb 0 0 nmos_lvt l=20n nfin=1
Nldn ldn dn 0 0 nmos_slvt l=20n nfin=4
Nldnp ldn dn vdd vdd pmos_lvt l=20n nfin=1
Nldnb ldnb dnb 0 0 nmos_slvt l=20n nfin=4
Nldnbp ldnb dnb vdd vdd pmos_lvt l=20n nfin=1
Nlerrp lerr err vdd vdd pmos_lvt l=20n nfin=1
Nlerrn lerr err 0 0 nmos_lvt l=20n nfin=1
cw1 ref 0 '1f*wscale*cspread'
cw2 fb 0 '1f*wscale*cspread'
cw3 sel 0 '1f*wscale*cspread'
cw4 up 0 '1f*wscale*cspread'
cw5 upb 0 '1f*wscale*cspread'
cw6 dn 0 '1f*wscale*cspread'
cw7 dnb 0 '1f*wscale*cspread'
cw8 err 0 '1f*wscale*cspread'

.control
option numdgt=15
* start from zero, because no operating point is found at ss -40 C, and open the first window
* after 600 ps, when every node has settled
tran 1p $&stop 0 $&tmax uic
wrdata lockwindow.txt v(sel) v(err)
echo RUN_DONE
.endc
.end
