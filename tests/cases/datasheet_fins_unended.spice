* a subcircuit cut short before its .ends
.subckt inv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=3
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
