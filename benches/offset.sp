* offset bench: injection mux skew, REF through the mux in a held window against FB outside it

* ring bias at the lock point
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vtune tune 0 {vtune}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
xband vdd 0 tune b0 b1 b2 b3 vbn vbp biasgen

* FB from a ring stage running at the output period, REF through the reference buffer from
* 50 ohm with 25 ps edges, SEL and SELB from inverters like the retiming gate's drivers. The
* window holds the FB edge that follows {inject}. REF is low for {ref_low} before its rise, as
* in lock, and the script places that rise on FB's edge.
vfb sfb 0 pulse({vdd} 0 {fb_first} 15p 15p {tout/2-15p} {tout})
vref srefin 0 pulse({vdd} 0 {ref_at-ref_low} 25p 25p {ref_low-25p} 4n)
vsel ssel 0 pulse(0 {vdd} {inject-lead} 15p 15p {sel_high} 4n)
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

* the mux with the next ring stage on its output; the detector and the output buffer load
* REF and FB as in the top
xmux vdd 0 fb ref sel selb vbn vbp muxout injmux
xnext vdd 0 muxout nextout vbn vbp csinv
xout vdd 0 fb clkout outbuf
cline clkout 0 100f
Nlp lrefclk refclk aux aux pmos_lvt l=20n nfin=1
Nln lrefclk refclk 0 0 nmos_lvt l=20n nfin=1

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
cwout clkout 0 '1f*wscale*cspread'
cm1 selm 0 '0.15f*wscale*cspread'

.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e9 itl1=500 gminsteps=50

.control
option numdgt=15
tran 1p $&stop 0 $&tmax
wrdata skew.txt v(ref) v(fb) v(sel) v(muxout)
echo RUN_DONE
.endc
.end
