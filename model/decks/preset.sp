* brimdll model fit: PRESET settling C1 from a start voltage, with the pump off

* ring bias from the band DAC
vdd vdd 0 {vdd}
vtune tune 0 {vtune}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
xband vdd 0 tune b0 b1 b2 b3 vbn vbp biasgen

* static controls through 1 kohm, pump off and its switches idle
vtrim0 strim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 strim1 0 {vdd*floor(trim/2)}
vcpen scpen 0 0
vup sup 0 0
vupb supb 0 {vdd}
vdn sdn 0 0
vdnb sdnb 0 {vdd}
rtrim0 strim0 trim0 1k
rtrim1 strim1 trim1 1k
rcpen scpen cpen 1k
rup sup up 1k
rupb supb upb 1k
rdn sdn dn 1k
rdnb sdnb dnb 1k

* PRESET rises at preset_at in the transient; the held level takes it high from the start
vheld sheld 0 0
vpreset spreset sheld pulse(0 {vdd} {preset_at} 20p 20p 1 2)
rpreset spreset preset 1k

* C1 as the top has it, from the start voltage
c1 vctrl 0 {c1}
.ic v(vctrl)={vstart}

* wires between blocks
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'
cwvctrl vctrl 0 '1f*wscale*cspread'
cwpreset preset 0 '1f*wscale*cspread'

.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e11 itl1=500 gminsteps=50

.csparam supply={vdd}

.control
option numdgt=15

* the level PRESET holds, with C1 open
alter vheld dc = $&supply
op
let held = v(vctrl)
echo "preset_v = $&held"
alter vheld dc = 0

* settling from the start voltage
tran 10p $&stop 0 $&tmax
wrdata preset_{$&tag}.txt v(vctrl)
echo RUN_DONE
.endc
.end
