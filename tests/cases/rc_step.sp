* RC step for the runner tests
v1 a 0 pulse(0 {level} 0 1p)
r1 a b 1k
c1 b 0 1p
.control
tran 10p $&stop
meas tran settled find v(b) at=$&stop
meas tran crossing when v(b)=0.35 rise=1
echo RUN_DONE
.endc
.end
