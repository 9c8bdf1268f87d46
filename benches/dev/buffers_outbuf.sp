* outbuf delay, edges, duty, input charge and power from the schematic (edit the header line for ss or ff)
.include ../../build/dev/header_tt.spice
.include ../../build/xschem/outbuf.spice

* ring node FB behind a source resistance, about 18 ps from 20 to 80 % as in the duty bench
.param freq=4.8g per={1/freq} edge=30p
Vdd vdd 0 {vdd}
Vring vring 0 {vdd}
Vfb src 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb src in 500
Cfb in 0 {1f*wscale*cspread}

X1 vdd 0 in out outbuf
Cline out 0 100f

.options method=trap
.tran 0.5p 3n 0 0.5p

.control
set wr_singlescale
foreach f 4.8g 4.0g
  alterparam freq=$f
  reset
  run
  let t0 = 8/$f
  let t1 = 10/$f
  let half = 0.5*v(vdd)[0]
  let lo = 0.2*v(vdd)[0]
  let hi = 0.8*v(vdd)[0]
  meas tran in_rise when v(in)=half rise=9
  meas tran in_fall when v(in)=half fall=9
  meas tran in_next when v(in)=half rise=10
  meas tran out_rise when v(out)=half rise=9
  meas tran out_fall when v(out)=half fall=9
  meas tran out_next when v(out)=half rise=10
  meas tran in_r20 when v(in)=lo rise=9
  meas tran in_r80 when v(in)=hi rise=9
  meas tran out_r20 when v(out)=lo rise=9
  meas tran out_r80 when v(out)=hi rise=9
  meas tran out_f80 when v(out)=hi fall=9
  meas tran out_f20 when v(out)=lo fall=9
  meas tran supply avg i(vdd) from=t0 to=t1
  let iin = (v(src)-v(in))/500
  meas tran qin integ iin from={in_rise-40p} to={in_rise+60p}
  let duty_in = 100*(in_fall-in_rise)/(in_next-in_rise)
  let duty_out = 100*(out_fall-out_rise)/(out_next-out_rise)
  let duty_error = duty_out-duty_in
  let delay_rise_ps = 1e12*(out_rise-in_rise)
  let delay_fall_ps = 1e12*(out_fall-in_fall)
  let in_rise_ps = 1e12*(in_r80-in_r20)
  let out_rise_ps = 1e12*(out_r80-out_r20)
  let out_fall_ps = 1e12*(out_f20-out_f80)
  let power_mw = -1e3*supply*v(vdd)[0]
  let cin_ff = 1e15*(qin/v(vdd)[0]-@cfb[capacitance])
  echo "freq $f"
  print duty_in duty_out duty_error delay_rise_ps delay_fall_ps in_rise_ps out_rise_ps out_fall_ps power_mw cin_ff
end
echo "outbuf run complete"
.endc
.end
