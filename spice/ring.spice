* five-stage starved ring: injection mux and four inverters
.subckt ring VDD VSS REF SEL SELB VBN VBP N1 N2 N3 N4 FB
xmux VDD VSS FB REF SEL SELB VBN VBP N1 injmux
xinv2 VDD VSS N1 N2 VBN VBP csinv
xinv3 VDD VSS N2 N3 VBN VBP csinv
xinv4 VDD VSS N3 N4 VBN VBP csinv
xinv5 VDD VSS N4 FB VBN VBP csinv

* wires between stages
cn1 N1 VSS '1f*wscale*cspread'
cn2 N2 VSS '1f*wscale*cspread'
cn3 N3 VSS '1f*wscale*cspread'
cn4 N4 VSS '1f*wscale*cspread'
cfb FB VSS '1f*wscale*cspread'
.ends ring
