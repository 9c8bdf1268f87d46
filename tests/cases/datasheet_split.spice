* two levels above a leaf cell inv, which is defined elsewhere
.subckt pair VDD VSS IN OUT
x1 VDD VSS IN mid inv
x2 VDD VSS mid OUT inv
cmid mid VSS '1f*wscale*cspread'
.ends pair

.subckt top VSS VDD A
+ B
xa VDD VSS A n1 pair
xb VDD VSS n1 B inv
xtie VDD VSS VDD tie inv
.ends top
