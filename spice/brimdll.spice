* brimdll top level

.subckt brimdll VDD VSS REFIN CLKOUT REFCLK DIVCLK ERR NSEL0 NSEL1 B0 B1 B2 B3
+ TRIM0 TRIM1 INJEN CPEN PRESET

* reference in
xrefbuf VDD VSS REFIN VBN VBP REF REFCLK refbuf

* ring: injection mux and four starved stages
xring VDD VSS REF SEL SELB VBN VBP N1 N2 N3 N4 FB ring
xbias VDD VSS VCTRL B0 B1 B2 B3 VBN VBP biasgen

* injection counter and select window
xdiv VDD VSS N3 N4 N2 INJEN VBN VBP NSEL0 NSEL1 SEL SELB DIVCLK divider

* integral path
xpd VDD VSS REF FB SEL UP UPB DN DNB ERR selpd
xcp VDD VSS UP UPB DN DNB TRIM0 TRIM1 CPEN PRESET VBN VBP VCTRL cpump
* C1 is the specification's ideal capacitor; a MOS capacitor loses two thirds below threshold
c1 VCTRL VSS '0.65p*cspread'

* forwarded clock
xout VDD VSS FB CLKOUT outbuf

* wires between blocks
cw_ref REF VSS '1f*wscale*cspread'
cw_refclk REFCLK VSS '1f*wscale*cspread'
cw_sel SEL VSS '1f*wscale*cspread'
cw_selb SELB VSS '1f*wscale*cspread'
cw_vbn VBN VSS '1f*wscale*cspread'
cw_vbp VBP VSS '1f*wscale*cspread'
cw_vctrl VCTRL VSS '1f*wscale*cspread'
cw_up UP VSS '1f*wscale*cspread'
cw_upb UPB VSS '1f*wscale*cspread'
cw_dn DN VSS '1f*wscale*cspread'
cw_dnb DNB VSS '1f*wscale*cspread'
cw_err ERR VSS '1f*wscale*cspread'
cw_divclk DIVCLK VSS '1f*wscale*cspread'
cw_clkout CLKOUT VSS '1f*wscale*cspread'
cw_refin REFIN VSS '1f*wscale*cspread'
cw_nsel0 NSEL0 VSS '1f*wscale*cspread'
cw_nsel1 NSEL1 VSS '1f*wscale*cspread'
cw_b0 B0 VSS '1f*wscale*cspread'
cw_b1 B1 VSS '1f*wscale*cspread'
cw_b2 B2 VSS '1f*wscale*cspread'
cw_b3 B3 VSS '1f*wscale*cspread'
cw_trim0 TRIM0 VSS '1f*wscale*cspread'
cw_trim1 TRIM1 VSS '1f*wscale*cspread'
cw_injen INJEN VSS '1f*wscale*cspread'
cw_cpen CPEN VSS '1f*wscale*cspread'
cw_preset PRESET VSS '1f*wscale*cspread'

.ends brimdll
