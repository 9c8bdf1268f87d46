* outbuf duty under threshold mismatch at 4.8 GHz, seeds 1 to 30, from the schematic (edit the header line for ss or ff)
.include ../../build/dev/header_tt.spice
.include ../../build/xschem/outbuf.spice

* one buffer per seed, each behind its own copy of the ring node
.param per={1/4.8g} edge=30p
Rsigma nsigma 0 {sigvt1}
Vdd vdd 0 {vdd}
Vfb1 src1 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb1 src1 in1 500
Cfb1 in1 0 {1f*wscale*cspread}
X1 vdd 0 in1 out1 outbuf
Cline1 out1 0 100f
Vfb2 src2 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb2 src2 in2 500
Cfb2 in2 0 {1f*wscale*cspread}
X2 vdd 0 in2 out2 outbuf
Cline2 out2 0 100f
Vfb3 src3 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb3 src3 in3 500
Cfb3 in3 0 {1f*wscale*cspread}
X3 vdd 0 in3 out3 outbuf
Cline3 out3 0 100f
Vfb4 src4 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb4 src4 in4 500
Cfb4 in4 0 {1f*wscale*cspread}
X4 vdd 0 in4 out4 outbuf
Cline4 out4 0 100f
Vfb5 src5 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb5 src5 in5 500
Cfb5 in5 0 {1f*wscale*cspread}
X5 vdd 0 in5 out5 outbuf
Cline5 out5 0 100f
Vfb6 src6 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb6 src6 in6 500
Cfb6 in6 0 {1f*wscale*cspread}
X6 vdd 0 in6 out6 outbuf
Cline6 out6 0 100f
Vfb7 src7 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb7 src7 in7 500
Cfb7 in7 0 {1f*wscale*cspread}
X7 vdd 0 in7 out7 outbuf
Cline7 out7 0 100f
Vfb8 src8 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb8 src8 in8 500
Cfb8 in8 0 {1f*wscale*cspread}
X8 vdd 0 in8 out8 outbuf
Cline8 out8 0 100f
Vfb9 src9 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb9 src9 in9 500
Cfb9 in9 0 {1f*wscale*cspread}
X9 vdd 0 in9 out9 outbuf
Cline9 out9 0 100f
Vfb10 src10 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb10 src10 in10 500
Cfb10 in10 0 {1f*wscale*cspread}
X10 vdd 0 in10 out10 outbuf
Cline10 out10 0 100f
Vfb11 src11 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb11 src11 in11 500
Cfb11 in11 0 {1f*wscale*cspread}
X11 vdd 0 in11 out11 outbuf
Cline11 out11 0 100f
Vfb12 src12 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb12 src12 in12 500
Cfb12 in12 0 {1f*wscale*cspread}
X12 vdd 0 in12 out12 outbuf
Cline12 out12 0 100f
Vfb13 src13 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb13 src13 in13 500
Cfb13 in13 0 {1f*wscale*cspread}
X13 vdd 0 in13 out13 outbuf
Cline13 out13 0 100f
Vfb14 src14 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb14 src14 in14 500
Cfb14 in14 0 {1f*wscale*cspread}
X14 vdd 0 in14 out14 outbuf
Cline14 out14 0 100f
Vfb15 src15 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb15 src15 in15 500
Cfb15 in15 0 {1f*wscale*cspread}
X15 vdd 0 in15 out15 outbuf
Cline15 out15 0 100f
Vfb16 src16 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb16 src16 in16 500
Cfb16 in16 0 {1f*wscale*cspread}
X16 vdd 0 in16 out16 outbuf
Cline16 out16 0 100f
Vfb17 src17 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb17 src17 in17 500
Cfb17 in17 0 {1f*wscale*cspread}
X17 vdd 0 in17 out17 outbuf
Cline17 out17 0 100f
Vfb18 src18 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb18 src18 in18 500
Cfb18 in18 0 {1f*wscale*cspread}
X18 vdd 0 in18 out18 outbuf
Cline18 out18 0 100f
Vfb19 src19 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb19 src19 in19 500
Cfb19 in19 0 {1f*wscale*cspread}
X19 vdd 0 in19 out19 outbuf
Cline19 out19 0 100f
Vfb20 src20 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb20 src20 in20 500
Cfb20 in20 0 {1f*wscale*cspread}
X20 vdd 0 in20 out20 outbuf
Cline20 out20 0 100f
Vfb21 src21 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb21 src21 in21 500
Cfb21 in21 0 {1f*wscale*cspread}
X21 vdd 0 in21 out21 outbuf
Cline21 out21 0 100f
Vfb22 src22 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb22 src22 in22 500
Cfb22 in22 0 {1f*wscale*cspread}
X22 vdd 0 in22 out22 outbuf
Cline22 out22 0 100f
Vfb23 src23 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb23 src23 in23 500
Cfb23 in23 0 {1f*wscale*cspread}
X23 vdd 0 in23 out23 outbuf
Cline23 out23 0 100f
Vfb24 src24 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb24 src24 in24 500
Cfb24 in24 0 {1f*wscale*cspread}
X24 vdd 0 in24 out24 outbuf
Cline24 out24 0 100f
Vfb25 src25 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb25 src25 in25 500
Cfb25 in25 0 {1f*wscale*cspread}
X25 vdd 0 in25 out25 outbuf
Cline25 out25 0 100f
Vfb26 src26 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb26 src26 in26 500
Cfb26 in26 0 {1f*wscale*cspread}
X26 vdd 0 in26 out26 outbuf
Cline26 out26 0 100f
Vfb27 src27 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb27 src27 in27 500
Cfb27 in27 0 {1f*wscale*cspread}
X27 vdd 0 in27 out27 outbuf
Cline27 out27 0 100f
Vfb28 src28 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb28 src28 in28 500
Cfb28 in28 0 {1f*wscale*cspread}
X28 vdd 0 in28 out28 outbuf
Cline28 out28 0 100f
Vfb29 src29 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb29 src29 in29 500
Cfb29 in29 0 {1f*wscale*cspread}
X29 vdd 0 in29 out29 outbuf
Cline29 out29 0 100f
Vfb30 src30 0 pulse(0 {vdd} 100p {edge} {edge} {per/2-edge} {per})
Rfb30 src30 in30 500
Cfb30 in30 0 {1f*wscale*cspread}
X30 vdd 0 in30 out30 outbuf
Cline30 out30 0 100f

.options method=trap
.tran 0.5p 2.6n 0 0.5p

.control
let sigvt = @rsigma[resistance]
let duty_error = vector(30)

* delvtrand drawn in device order from seed k
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  setseed $k
  foreach j 1 2 3 4 5 6 7 8
    let shift = sgauss(0)*sigvt/sqrt(@n.x{$k}.n{$j}[nfin])
    alter @n.x{$k}.n{$j}[delvtrand] = $&shift
  end
end
run

let half = 0.5*v(vdd)[0]
let index = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran in_rise when v(in$k)=half rise=9
  meas tran in_fall when v(in$k)=half fall=9
  meas tran in_next when v(in$k)=half rise=10
  meas tran out_rise when v(out$k)=half rise=9
  meas tran out_fall when v(out$k)=half fall=9
  meas tran out_next when v(out$k)=half rise=10
  let duty_error[index] = 100*((out_fall-out_rise)/(out_next-out_rise)-(in_fall-in_rise)/(in_next-in_rise))
  let index = index+1
end

let duty_mean = mean(duty_error)
let duty_low = vecmin(duty_error)
let duty_high = vecmax(duty_error)
let duty_spread = sqrt(mean((duty_error-duty_mean)^2))
print duty_error
print duty_mean duty_spread duty_low duty_high
echo "outbuf duty run complete"
.endc
.end
