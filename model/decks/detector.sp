* brimdll model fit: detector into the pump, windows with a reference edge that moves a step a window

* ring bias at the lock point, which also starves the edge drivers
vdd vdd 0 {vdd}
vtune tune 0 {vtune}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
xband vdd 0 tune b0 b1 b2 b3 vbn vbp biasgen

* REF through the reference buffer, placed by the fit script, from 50 ohm with 25 ps edges, and
* FB from a ring stage, so both edges are the top's; SEL and SELB from inverters like the
* retiming gate's drivers. FB rises every window; REF runs {step} faster, so FB - REF grows by
* that much a window.
vfb sfb 0 pulse({vdd} 0 {first} 15p 15p {half} {window})
vref srefin 0 pulse(0 {vdd} {first-offset} 25p 25p {ref_high} {window-step})
vsel ssel 0 pulse(0 {vdd} {first-lead} 15p 15p {sel_high} {window})
rfb sfb fbin 100
rrefin srefin refin 50
rsel ssel selr 100
xfb vdd 0 fbin fb vbn vbp csinv
Nps1 selm selr vdd vdd pmos_lvt l=20n nfin=3
Nns1 selm selr 0 0 nmos_lvt l=20n nfin=2
Nps2 sel selm vdd vdd pmos_lvt l=20n nfin=6
Nns2 sel selm 0 0 nmos_lvt l=20n nfin=6
Nps3 selb sel vdd vdd pmos_lvt l=20n nfin=6
Nns3 selb sel 0 0 nmos_lvt l=20n nfin=6

* the mux on REF and FB with the next ring stage on its output, the logic on ERR and REFCLK
xmuxload vdd 0 fb ref sel selb vbn vbp muxout injmux
xnext vdd 0 muxout nextout vbn vbp csinv
Nlp lerr err vdd vdd pmos_lvt l=20n nfin=1
Nln lerr err 0 0 nmos_lvt l=20n nfin=1
Nlcp lrefclk refclk vdd vdd pmos_lvt l=20n nfin=1
Nlcn lrefclk refclk 0 0 nmos_lvt l=20n nfin=1

* the pump into a held VCTRL
vctrl sctrl 0 {vlock}
rsense sctrl vctrl 1
vtrim0 strim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 strim1 0 {vdd*floor(trim/2)}
rtrim0 strim0 trim0 1k
rtrim1 strim1 trim1 1k
vcpen scpen 0 {vdd}
rcpen scpen cpen 1k
vpreset spreset 0 0
rpreset spreset preset 1k

* wires between blocks
cwref ref 0 '1f*wscale*cspread'
cwrefin refin 0 '1f*wscale*cspread'
cwrefclk refclk 0 '1f*wscale*cspread'
cwmuxout muxout 0 '1f*wscale*cspread'
cwfb fb 0 '1f*wscale*cspread'
cwsel sel 0 '1f*wscale*cspread'
cwselb selb 0 '1f*wscale*cspread'
cwup up 0 '1f*wscale*cspread'
cwupb upb 0 '1f*wscale*cspread'
cwdn dn 0 '1f*wscale*cspread'
cwdnb dnb 0 '1f*wscale*cspread'
cwerr err 0 '1f*wscale*cspread'
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'
cwvctrl vctrl 0 '1f*wscale*cspread'
cm1 selm 0 '0.15f*wscale*cspread'

.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e9 itl1=500 gminsteps=50

.control
option numdgt=15
tran 1p $&stop 0 $&tmax
wrdata detector_{$&tag}.txt v(refin) v(ref) v(fb) v(sel) v(up) v(dn) v(err) i(vctrl)
echo RUN_DONE
.endc
.end
