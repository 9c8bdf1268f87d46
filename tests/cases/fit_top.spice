* a top level with its loop capacitor and the wire on VCTRL
.subckt topish VDD VSS VCTRL
c1 VCTRL VSS '1.2p*cspread'
cw_vctrl VCTRL VSS '1f*wscale*cspread'
cw_other OTHER VSS '1f*wscale*cspread'
.ends
