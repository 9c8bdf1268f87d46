* a device whose fin count was cut off
.subckt inv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
.ends
