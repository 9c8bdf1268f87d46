* ring, band DAC, refbuf and injection counter with injection on and VCTRL held (edit the header line for ss or ff)
.include ../../build/dev/header_tt.spice
.include ../../build/xschem/refbuf.spice
.include ../../build/xschem/injmux.spice
.include ../../build/xschem/csinv.spice
.include ../../build/xschem/biasgen.spice
.include ../../build/xschem/tspc23.spice
.include ../../build/xschem/retime.spice
.include ../../build/xschem/outbuf.spice
.include ../../spice/ring.spice
.include ../../spice/divider.spice

* operating point: band and VCTRL from the tuning bench, then VCTRL trimmed until error_ps is
* within a few ps, as the loop holds it in lock (tt: band 4, 0.3706 V; ss: band 7, 0.2877 V;
* ff: band 3, 0.3520 V)
.param band=4 vctrl=0.3706 fref=250meg refon=1 refdelay=20n
.csparam fref=250meg
.csparam cycles=14
.csparam held=8
.csparam enable=2n
.param tref={1/fref} enable=2n

.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e9 itl1=500 gminsteps=50

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* control pins through 1 kohm, as the logic drives them
vb0 sb0 0 {vdd*(band-2*floor(band/2))}
vb1 sb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 sb2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 sb3 0 {vdd*floor(band/8)}
rb0 sb0 b0 1k
rb1 sb1 b1 1k
rb2 sb2 b2 1k
rb3 sb3 b3 1k
rnsel0 0 nsel0 1k
rnsel1 0 nsel1 1k
vinjen sinjen 0 pwl(0 0 {enable} 0 {enable+25p} {vdd})
rinjen sinjen injen 1k

* VCTRL held through the loop filter's source resistance
vctrl sctrl 0 {vctrl}
rctrl sctrl vctrl 10k

* reference through 50 ohm with 25 ps edges
vref srefin 0 pulse(0 {vdd*refon} {refdelay} 25p 25p {tref/2-25p} {tref})
rref srefin refin 50

xrefbuf vdd 0 refin vbn vbp ref refclk refbuf
xbias vdd 0 vctrl b0 b1 b2 b3 vbn vbp biasgen
xring vdd 0 ref sel selb vbn vbp n1 n2 n3 n4 fb ring
xdiv vdd 0 n3 n4 n2 injen vbn vbp nsel0 nsel1 sel selb divclk divider

* detector inputs on REF and FB, output buffer into 100 fF on FB, logic on REFCLK and DIVCLK
xlref aux 0 ref lref loadinv
xlfb aux 0 fb lfb loadinv
xout aux 0 fb clkout outbuf
cout clkout 0 100f
nlp1 lclk refclk aux aux pmos_lvt l=20n nfin=1
nln1 lclk refclk 0 0 nmos_lvt l=20n nfin=1
nlp2 ldiv divclk aux aux pmos_lvt l=20n nfin=1
nln2 ldiv divclk 0 0 nmos_lvt l=20n nfin=1

.subckt loadinv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
c1 OUT VSS '0.15f*wscale*cspread'
.ends

* wires between blocks
cwref ref 0 '1f*wscale*cspread'
cwrefclk refclk 0 '1f*wscale*cspread'
cwrefin refin 0 '1f*wscale*cspread'
cwsel sel 0 '1f*wscale*cspread'
cwselb selb 0 '1f*wscale*cspread'
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'
cwvctrl vctrl 0 '1f*wscale*cspread'
cwdivclk divclk 0 '1f*wscale*cspread'
cwb0 b0 0 '1f*wscale*cspread'
cwb1 b1 0 '1f*wscale*cspread'
cwb2 b2 0 '1f*wscale*cspread'
cwb3 b3 0 '1f*wscale*cspread'
cwnsel0 nsel0 0 '1f*wscale*cspread'
cwnsel1 nsel1 0 '1f*wscale*cspread'
cwinjen injen 0 '1f*wscale*cspread'

.ic v(n1)=0 v(n2)={vdd} v(n3)=0 v(n4)={vdd} v(fb)=0

.control
option numdgt=12
save v(fb) v(ref) v(sel) v(n1) v(n2) v(n3) v(n4) v(vdd) i(vdd)
let tref = 1/fref

* first pass with the reference held low: the ring halts in its first window
alterparam refon=0
reset
let stop = enable+6n
tran 1p $&stop 0 1p
let half = 0.5*v(vdd)[0]
meas tran topen when v(sel)=$&half rise=1 td=$&enable

* second pass: REFIN rises 100 ps after that window opened, so the ring waits for it
let delay = topen+100p
alterparam refon=1
alterparam refdelay=$&delay
reset
let stop = delay+(cycles-0.5)*tref
tran 1p $&stop 0 1p
let half = 0.5*v(vdd)[0]
let lo = 0.2*v(vdd)[0]
let hi = 0.8*v(vdd)[0]

* 16 FB periods after each of the last held windows, averaged
let periods = vector(16)*0
let error = 0
let window = cycles-held
meas tran from when v(sel)=$&half rise=$&window
while window < cycles
  meas tran tsel when v(sel)=$&half rise=$&window
  meas tran trefedge when v(ref)=$&half rise=1 td=$&tsel
  meas tran tedge when v(fb)=$&half rise=1 td=$&tsel
  let error = error+(tedge-trefedge)/held
  let previous = tedge
  let k = 0
  while k < 16
    let next = k+2
    meas tran tedge when v(fb)=$&half rise=$&next td=$&tsel
    let periods[k] = periods[k]+(tedge-previous)/held
    let previous = tedge
    let k = k+1
  end
  let window = window+1
end
let deviation_ps = 1e12*(periods-mean(periods))
let free = (16*mean(periods)-periods[0]-periods[8])/14
let step_ps = 1e12*(tref-16*free)
let error_ps = 1e12*error
let skew_ps = error_ps+step_ps
echo deviation_ps $&deviation_ps
echo step_ps = $&step_ps
echo error_ps = $&error_ps
echo skew_ps = $&skew_ps

* mux delays in the last held window: REF to N1 at the injected edge, FB to N1 over the eight
* ring edges that follow, and the ninth period's deviation, where REF falls
let window = cycles-1
meas tran tsel when v(sel)=$&half rise=$&window
meas tran tin when v(ref)=$&half rise=1 td=$&tsel
meas tran tout when v(n1)=$&half fall=1 td=$&tsel
let ref_mux_ps = 1e12*(tout-tin)
let fb_mux = 0
let k = 2
while k < 10
  meas tran tin when v(fb)=$&half rise=$&k td=$&tsel
  meas tran tout when v(n1)=$&half fall=$&k td=$&tsel
  let fb_mux = fb_mux+(tout-tin)/8
  let k = k+1
end
let fb_mux_ps = 1e12*fb_mux
let mux_skew_ps = ref_mux_ps-fb_mux_ps
let ninth_ps = deviation_ps[8]
let others = (16*mean(periods)-periods[0]-periods[8])/14
let rest = abs(1e12*(periods-others))
let rest[0] = 0
let rest[8] = 0
let worst_ps = vecmax(rest)
let ninth_vs_others_ps = 1e12*(periods[8]-others)

* stage delays of the injected wave (REF rising) against the ring's next wave (FB rising),
* each over one whole period, and N1's glitches when SEL rises and falls
meas tran start when v(ref)=$&half rise=1 td=$&tsel
let injected_ps = vector(10)
let ring_ps = vector(10)
let previous = start
let k = 0
while k < 20
  let stage = k%5
  if stage = 0
    meas tran next when v(n1)=$&half cross=1 td=$&previous
  end
  if stage = 1
    meas tran next when v(n2)=$&half cross=1 td=$&previous
  end
  if stage = 2
    meas tran next when v(n3)=$&half cross=1 td=$&previous
  end
  if stage = 3
    meas tran next when v(n4)=$&half cross=1 td=$&previous
  end
  if stage = 4
    meas tran next when v(fb)=$&half cross=1 td=$&previous
  end
  if k < 10
    let injected_ps[k] = 1e12*(next-previous)
  else
    let ring_ps[k-10] = 1e12*(next-previous)
  end
  let previous = next
  let k = k+1
end
let stage_difference_ps = injected_ps-ring_ps
echo stage_injected_ps $&injected_ps
echo stage_ring_ps $&ring_ps
echo stage_difference_ps $&stage_difference_ps
meas tran selfall when v(sel)=$&half fall=1 td=$&tsel
let until = selfall+30p
meas tran n1_glitch_fall max v(n1) from=$&selfall to=$&until
let before = tsel-1p
let until = tsel+30p
meas tran n1_glitch_rise min v(n1) from=$&before to=$&until
echo ref_mux_ps = $&ref_mux_ps
echo fb_mux_ps = $&fb_mux_ps
echo mux_skew_ps = $&mux_skew_ps
echo ninth_vs_others_ps = $&ninth_vs_others_ps
echo other_worst_ps = $&worst_ps

* REF and FB edges (20-80 %) at the mux inputs in the last held window
let window = cycles-1
meas tran tsel when v(sel)=$&half rise=$&window
meas tran ref_r20 when v(ref)=$&lo rise=1 td=$&tsel
meas tran ref_r80 when v(ref)=$&hi rise=1 td=$&tsel
meas tran ref_f80 when v(ref)=$&hi fall=1 td=$&tsel
meas tran ref_f20 when v(ref)=$&lo fall=1 td=$&tsel
meas tran fb_r20 when v(fb)=$&lo rise=4 td=$&tsel
meas tran fb_r80 when v(fb)=$&hi rise=4 td=$&tsel
meas tran fb_f80 when v(fb)=$&hi fall=4 td=$&tsel
meas tran fb_f20 when v(fb)=$&lo fall=4 td=$&tsel
let until = from+held*tref
meas tran supply avg i(vdd) from=$&from to=$&until
let ref_rise_ps = 1e12*(ref_r80-ref_r20)
let ref_fall_ps = 1e12*(ref_f20-ref_f80)
let fb_rise_ps = 1e12*(fb_r80-fb_r20)
let fb_fall_ps = 1e12*(fb_f20-fb_f80)
let power_mw = -1e3*supply*v(vdd)[0]
echo ref_rise_ps = $&ref_rise_ps
echo ref_fall_ps = $&ref_fall_ps
echo fb_rise_ps = $&fb_rise_ps
echo fb_fall_ps = $&fb_fall_ps
echo power_mw = $&power_mw

* spur of FB over the held cycles, from the project's spur measure
wrdata ring_injection.txt v(fb)
shell PYTHONPATH=../../src python3 -c "import sys; from brimdll import spur, waveform; start, fref, held = float(sys.argv[2]), float(sys.argv[3]), int(sys.argv[4]); t, v = waveform.load_wrdata(sys.argv[1], [0])[0]; keep = (t > start - 1e-10) & (t < start + held / fref); print(sys.argv[5], chr(61), round(spur.spur_dbc(t[keep], v[keep], fref, 16 * fref, held), 2))" ring_injection.txt $&from $&fref $&held spur_dbc
echo RUN_DONE
.endc
.end
