RC ramp response for the measurement tests
vsrc in 0 pwl(0 0 100p 0 101p 1.2 10.1n 1.2 10.101n 0)
r1 in out 10k
c1 out 0 100f
.control
* Keep the step at 5 ps so that linear interpolation of the 1 ns exponential stays well inside 0.1%
tran 1p 20.2n 0 5p
wrdata rc_ramp.dat v(in) v(out) i(vsrc)
meas tran ngspice_rise trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
meas tran ngspice_fall trig v(in) val=0.6 fall=1 targ v(out) val=0.6 fall=1
echo rise_delay = $&ngspice_rise
echo fall_delay = $&ngspice_fall
.endc
.end
