* refbuf delay, edges, input charge and power at 250 MHz from the schematic (edit the header line for ss or ff)
.include ../../build/dev/header_tt.spice
.include ../../build/xschem/refbuf.spice

* reference through 50 ohm with 25 ps edges
.param freq=250meg per={1/freq} edge=25p
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vref src 0 pulse(0 {vdd} 1n {edge} {edge} {per/2-edge} {per})
Rref src in 50
Cref in 0 {1f*wscale*cspread}

X1 vdd 0 in ref refclk refbuf

* injection mux, phase detector and logic inputs, each behind 1 fF of wire
Cmux ref 0 {1f*wscale*cspread}
Cpd ref 0 {1f*wscale*cspread}
Cclk refclk 0 {1f*wscale*cspread}
N1 muxb ref vload vload pmos_lvt l=20n nfin=2
N2 muxb ref 0 0 nmos_lvt l=20n nfin=2
N3 pdb ref vload vload pmos_lvt l=20n nfin=2
N4 pdb ref 0 0 nmos_lvt l=20n nfin=2
N5 clkb refclk vload vload pmos_lvt l=20n nfin=1
N6 clkb refclk 0 0 nmos_lvt l=20n nfin=1

.options method=trap
.tran 0.5p 10n 0 0.5p

.control
run
let half = 0.5*v(vdd)[0]
let lo = 0.2*v(vdd)[0]
let hi = 0.8*v(vdd)[0]
meas tran in_rise when v(in)=half rise=2
meas tran in_fall when v(in)=half fall=2
meas tran ref_rise when v(ref)=half rise=2
meas tran ref_fall when v(ref)=half fall=2
meas tran clk_rise when v(refclk)=half rise=2
meas tran clk_fall when v(refclk)=half fall=2
meas tran ref_r20 when v(ref)=lo rise=2
meas tran ref_r80 when v(ref)=hi rise=2
meas tran ref_f80 when v(ref)=hi fall=2
meas tran ref_f20 when v(ref)=lo fall=2
meas tran clk_r20 when v(refclk)=lo rise=2
meas tran clk_r80 when v(refclk)=hi rise=2
meas tran clk_f80 when v(refclk)=hi fall=2
meas tran clk_f20 when v(refclk)=lo fall=2
meas tran supply avg i(vdd) from=5n to=9n
let iin = (v(src)-v(in))/50
meas tran qin integ iin from={in_rise-50p} to={in_rise+200p}
let ref_delay_rise_ps = 1e12*(ref_rise-in_rise)
let ref_delay_fall_ps = 1e12*(ref_fall-in_fall)
let clk_delay_rise_ps = 1e12*(clk_rise-in_rise)
let clk_delay_fall_ps = 1e12*(clk_fall-in_fall)
let ref_rise_ps = 1e12*(ref_r80-ref_r20)
let ref_fall_ps = 1e12*(ref_f20-ref_f80)
let clk_rise_ps = 1e12*(clk_r80-clk_r20)
let clk_fall_ps = 1e12*(clk_f20-clk_f80)
let power_uw = -1e6*supply*v(vdd)[0]
let cin_ff = 1e15*(qin/v(vdd)[0]-@cref[capacitance])
print ref_delay_rise_ps ref_delay_fall_ps clk_delay_rise_ps clk_delay_fall_ps ref_rise_ps ref_fall_ps clk_rise_ps clk_fall_ps power_uw cin_ff
echo "refbuf run complete"
.endc
.end
