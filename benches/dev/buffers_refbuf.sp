* refbuf REF edges against the ring's FB edges, delay, REFCLK and power from the schematic (edit the header line for ss or ff)
.include ../../build/dev/header_tt.spice
.include ../../build/xschem/refbuf.spice
.include ../../build/xschem/injmux.spice
.include ../../build/xschem/csinv.spice
.include ../../build/xschem/biasgen.spice
.include ../../build/xschem/outbuf.spice
.include ../../spice/ring.spice

* band and VCTRL of the ring's frequency from the tuning bench at this corner (4.0 GHz at tt)
.param band=4 vctrl=0.368

* reference through 50 ohm with 25 ps edges, REFIN rising at 1, 5 and 9 ns
.param freq=250meg per={1/freq} edge=25p
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vref src 0 pulse(0 {vdd} 1n {edge} {edge} {per/2-edge} {per})
rref src in '50*rspread'
cref in 0 '1f*wscale*cspread'

* band code and VCTRL as the logic and the loop filter drive them
vb0 sb0 0 {vdd*(band-2*floor(band/2))}
vb1 sb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 sb2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 sb3 0 {vdd*floor(band/8)}
rb0 sb0 b0 '1k*rspread'
rb1 sb1 b1 '1k*rspread'
rb2 sb2 b2 '1k*rspread'
rb3 sb3 b3 '1k*rspread'
vctrl sctrl 0 {vctrl}
rctrl sctrl vctrl '10k*rspread'

* The ring runs free with FB selected. REF drives a second mux with REF selected, loaded like
* stage 1, because REF's rising edge reaches the ring's mux while it is selected.
vsel ssel 0 0
vselb sselb 0 {vdd}
rsel ssel sel '1k*rspread'
rselb sselb selb '1k*rspread'
xbias vdd 0 vctrl b0 b1 b2 b3 vbn vbp biasgen
xring vdd 0 0 sel selb vbn vbp n1 n2 n3 n4 fb ring
vbuffer vbuffer 0 {vdd}
x1 vbuffer 0 in vbn vbp ref refclk refbuf
xmuxref vload 0 0 ref selb sel vbn vbp lmux injmux
xstage vload 0 lmux lstage vbn vbp csinv
cwlmux lmux 0 '1f*wscale*cspread'

* next stages: detector on REF and FB, output buffer into 100 fF on FB, window gate on N2,
* divider on N3, retiming on N4, logic on REFCLK
xpdref vload 0 ref lpdref loadinv
xpdfb vload 0 fb lpdfb loadinv
xout vload 0 fb clkout outbuf
cout clkout 0 100f
xwin vload 0 n2 ln2 loadinv
xdiv vload 0 n3 ln3 loadinv
xret vload 0 n4 ln4 loadinv
nclkp lclk refclk vload vload pmos_lvt l=20n nfin=1
nclkn lclk refclk 0 0 nmos_lvt l=20n nfin=1

.subckt loadinv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
c1 OUT VSS '0.15f*wscale*cspread'
.ends

* wires between blocks
cwref ref 0 '1f*wscale*cspread'
cwrefclk refclk 0 '1f*wscale*cspread'
cwsel sel 0 '1f*wscale*cspread'
cwselb selb 0 '1f*wscale*cspread'
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'
cwvctrl vctrl 0 '1f*wscale*cspread'
cwclkout clkout 0 '1f*wscale*cspread'

.ic v(n1)=0 v(n2)={vdd} v(n3)=0 v(n4)={vdd} v(fb)=0
.options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9

.control
option numdgt=9
save v(in) v(ref) v(refclk) v(fb) v(vdd) v(vbn) v(vbp) i(vbuffer)
tran 0.5p 9.5n 0 0.5p
let half = 0.5*v(vdd)[0]
let lo = 0.2*v(vdd)[0]
let hi = 0.8*v(vdd)[0]

* REF and REFCLK after the second REFIN edges (5 and 7 ns)
meas tran in_rise when v(in)=$&half rise=2
meas tran in_fall when v(in)=$&half fall=2
meas tran ref_rise when v(ref)=$&half rise=2
meas tran ref_fall when v(ref)=$&half fall=2
meas tran clk_rise when v(refclk)=$&half rise=2
meas tran clk_fall when v(refclk)=$&half fall=2
meas tran ref_r20 when v(ref)=$&lo rise=2
meas tran ref_r80 when v(ref)=$&hi rise=1 td=$&ref_r20
meas tran ref_f80 when v(ref)=$&hi fall=2
meas tran ref_f20 when v(ref)=$&lo fall=1 td=$&ref_f80
meas tran clk_r20 when v(refclk)=$&lo rise=2
meas tran clk_r80 when v(refclk)=$&hi rise=1 td=$&clk_r20
meas tran clk_f80 when v(refclk)=$&hi fall=2
meas tran clk_f20 when v(refclk)=$&lo fall=1 td=$&clk_f80

* FB edges (20-80 %), averaged over eight of each from 5 ns
let fb_rise = 0
let fb_fall = 0
let k = 1
while k <= 8
  meas tran r20 when v(fb)=$&lo rise=$&k td=5n
  meas tran r80 when v(fb)=$&hi rise=1 td=$&r20
  meas tran f80 when v(fb)=$&hi fall=$&k td=5n
  meas tran f20 when v(fb)=$&lo fall=1 td=$&f80
  let fb_rise = fb_rise+(r80-r20)/8
  let fb_fall = fb_fall+(f20-f80)/8
  let k = k+1
end
meas tran fb_first when v(fb)=$&half rise=1 td=5n
meas tran fb_ninth when v(fb)=$&half rise=9 td=5n
meas tran supply avg i(vbuffer) from=1n to=9n

let ref_delay_rise_ps = 1e12*(ref_rise-in_rise)
let ref_delay_fall_ps = 1e12*(ref_fall-in_fall)
let clk_delay_rise_ps = 1e12*(clk_rise-in_rise)
let clk_delay_fall_ps = 1e12*(clk_fall-in_fall)
let ref_rise_ps = 1e12*(ref_r80-ref_r20)
let ref_fall_ps = 1e12*(ref_f20-ref_f80)
let fb_rise_ps = 1e12*fb_rise
let fb_fall_ps = 1e12*fb_fall
let rise_match_pct = 100*(ref_rise_ps-fb_rise_ps)/fb_rise_ps
let fall_match_pct = 100*(ref_fall_ps-fb_fall_ps)/fb_fall_ps
let clk_rise_ps = 1e12*(clk_r80-clk_r20)
let clk_fall_ps = 1e12*(clk_f20-clk_f80)
let ring_ghz = 8e-9/(fb_ninth-fb_first)
let refbuf_power_uw = -1e6*supply*v(vdd)[0]
echo ring_ghz = $&ring_ghz
echo ref_rise_ps = $&ref_rise_ps
echo fb_rise_ps = $&fb_rise_ps
echo rise_match_pct = $&rise_match_pct
echo ref_fall_ps = $&ref_fall_ps
echo fb_fall_ps = $&fb_fall_ps
echo fall_match_pct = $&fall_match_pct
echo ref_delay_rise_ps = $&ref_delay_rise_ps
echo ref_delay_fall_ps = $&ref_delay_fall_ps
echo clk_delay_rise_ps = $&clk_delay_rise_ps
echo clk_delay_fall_ps = $&clk_delay_fall_ps
echo clk_rise_ps = $&clk_rise_ps
echo clk_fall_ps = $&clk_fall_ps
echo refbuf_power_uw = $&refbuf_power_uw
echo RUN_DONE
.endc
.end
