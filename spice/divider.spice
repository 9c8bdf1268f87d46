* brimdll injection counter: four tspc23 cells and the retiming flop

.subckt divider VDD VSS CKI CKR WIN INJEN VBN VBP NSEL0 NSEL1 SEL SELB DIVCLK

* Vaucher chain, N = 16 + NSEL0 + 2*NSEL1
Xcell0 VDD VSS CKI MOD1 NSEL0 CK1 MOD0 tspc23
Xcell1 VDD VSS CK1 MOD2 NSEL1 CK2 MOD1 tspc23
Xcell2 VDD VSS CK2 MOD3 VSS CK3 MOD2 tspc23
Xcell3 VDD VSS CK3 VDD VSS DIVCLK MOD3 tspc23

* retime's D buffer, so the 2-fin D stage and its wire stay off the first cell's MOD0
nbufp1 MOD0B MOD0 VDD VDD pmos_lvt l=20n nfin=1
nbufn1 MOD0B MOD0 VSS VSS nmos_lvt l=20n nfin=1
nbufp2 MOD0D MOD0B VDD VDD pmos_lvt l=20n nfin=2
nbufn2 MOD0D MOD0B VSS VSS nmos_lvt l=20n nfin=2
Cmod0b MOD0B VSS '0.15f*wscale*cspread'

* MOD0 is one CKI period wide, so a single flop on the ring tap picks the cycle
Xretime VDD VSS CKR MOD0D WIN INJEN VBN VBP SEL SELB retime

* wires between the cells
Cck1 CK1 VSS '1f*wscale*cspread'
Cck2 CK2 VSS '1f*wscale*cspread'
Cck3 CK3 VSS '1f*wscale*cspread'
Cmod0 MOD0 VSS '1f*wscale*cspread'
Cmod0d MOD0D VSS '1f*wscale*cspread'
Cmod1 MOD1 VSS '1f*wscale*cspread'
Cmod2 MOD2 VSS '1f*wscale*cspread'
Cmod3 MOD3 VSS '1f*wscale*cspread'

.ends divider
