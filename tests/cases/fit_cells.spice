* two cells for the fit's port lookup, one with a continued port list
.subckt pumpish VDD VSS UP DN
+ VCTRL
N1 VCTRL UP VDD VDD pmos_lvt l=20n nfin=1
N2 VCTRL DN VSS VSS nmos_lvt l=20n nfin=1
.ends
.subckt bufferish VDD VSS IN OUT wire=1f
N1 OUT IN VDD VDD pmos_lvt l=20n nfin=1
N2 OUT IN VSS VSS nmos_lvt l=20n nfin=1
.ends
