Time step of the closed-loop runs
=================================

Eight nanoseconds of the whole top at tt took 68 s with a 1 ps step and 33 s with 2 ps. Against
the 1 ps run, FB's rising edges moved by under 1 ps over 25 periods with 2 ps. With 3 ps they
moved by 5 ps and then a select window fell one cycle differently, 27 ps away, so 2 ps is the
largest step used in the closed loop. KLU gave no speed-up at this size.

At ff the tuning points stop with "Timestep too small" on a control input of the divider, the
trapezoidal rule ringing on a stiff node. In a development run a 1 ps step, ``xmu=0.45``
(slightly damped trapezoidal steps) or a 100 ohm drive on the control inputs each cured it, and
``xmu=0.45`` moved the free-running frequency at tt by 0.24 %. The lock bench does not use any of
them yet, so it still stops at ff; the cure goes in with the work that closes the other corners.
