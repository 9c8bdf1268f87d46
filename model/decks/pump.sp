* brimdll model fit: pump currents into a held VCTRL, with the ring bias at one band and VCTRL

* ring bias from the band DAC
vdd vdd 0 {vdd}
vtune tune 0 {vtune}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
xband vdd 0 tune b0 b1 b2 b3 vbn vbp biasgen

* static controls through 1 kohm
vtrim0 strim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 strim1 0 {vdd*floor(trim/2)}
vcpen scpen 0 {vdd}
vpreset spreset 0 0
rtrim0 strim0 trim0 1k
rtrim1 strim1 trim1 1k
rcpen scpen cpen 1k
rpreset spreset preset 1k

* switch drive through 100 ohm: UP alone, then DN alone, then idle until the next cycle
vup sup 0 pulse(0 {vdd} {up_at} 15p 15p {pulse} {cycle})
vupb supb 0 pulse({vdd} 0 {up_at} 15p 15p {pulse} {cycle})
vdn sdn 0 pulse(0 {vdd} {dn_at} 15p 15p {pulse} {cycle})
vdnb sdnb 0 pulse({vdd} 0 {dn_at} 15p 15p {pulse} {cycle})
rup sup up 100
rupb supb upb 100
rdn sdn dn 100
rdnb sdnb dnb 100

* VCTRL held by a source, so its current is the pump's; the compliance run moves it down and
* then slowly up
vctrl sctrl 0 {vlock}
vramp sramp sctrl pwl(0 0 1n 0 {ramp_start} {ramp_from} {stop} {ramp_to})
rsense sramp vctrl 1

* wires between blocks
cwvbn vbn 0 '1f*wscale*cspread'
cwvbp vbp 0 '1f*wscale*cspread'
cwvctrl vctrl 0 '1f*wscale*cspread'
cwup up 0 '1f*wscale*cspread'
cwupb upb 0 '1f*wscale*cspread'
cwdn dn 0 '1f*wscale*cspread'
cwdnb dnb 0 '1f*wscale*cspread'

.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e11 itl1=500 gminsteps=50

.csparam supply={vdd}

.control
option numdgt=15
let code = $&first_trim

* idle, with every switch off at time 0
op
let idle = i(vctrl)
echo "idle_a = $&idle"

* pulses at each trim code asked for
while code <= $&last_trim
  let bit0 = $&supply * (code - 2 * floor(code / 2))
  let bit1 = $&supply * floor(code / 2)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  tran 1p $&stop 0 $&tmax
  set name = "$&code"
  wrdata pump_{$&tag}_t{$name}.txt i(vctrl) v(vctrl)
  let code = code + 1
end

echo RUN_DONE
.endc
.end
