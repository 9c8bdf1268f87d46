* two-level hierarchy with known fin counts: inv 2+3, pair 2 inv + 4, top 3 pairs + inv
.subckt inv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=3
Nn OUT IN VSS VSS nmos_lvt
+ l=20n nfin=2
C1 OUT VSS '0.15f*wscale*cspread' m=1
.ends

.subckt pair VDD VSS IN OUT
x1 VDD VSS IN mid inv
x2 VDD VSS mid OUT inv
Nk mid OUT VSS VSS nmos_lvt l=20n nfin=4
Chold mid VSS '0.5p*cspread'
.ends pair

.subckt top VDD VSS A B
xa VDD VSS A n1 pair
xb VDD VSS n1 n2 pair
xc VDD VSS n2 n3 pair
xd VDD VSS n3 B inv
c1 n3 VSS '0.65p*cspread'
cw n1 VSS '1f*wscale*cspread'
r1 A VSS 10k
.ends top
