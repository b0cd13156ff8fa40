Libpa device voltages at the highest drive into a 2:1 VSWR load
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_unloaded.inc

* HP at +12 dBm available, LP from 200 ns, HP again from 300 ns to 360 ns
* The HP peaks settle with about 30 ns once the drive is up, so the first
* HP state is read settled. The last HP state covers the LP to HP edge only,
* because the HP gate lines take about 250 ns to come back from 0 V and the
* first state has already given the settled peaks. +12 dBm is the top level
* of both power sweeps.
.param f0=2.44e9
venv env 0 pwl(0 0 20n 3.5606)
ven en_drive 0 {vdd}
vmode mode_drive 0 pwl(0 {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd})

* 2:1 VSWR load at the reflection phase in degrees
* The load is exact at f0 only: a series R with an L or a C, or R alone
* where the reactance vanishes (0 and 180 degrees).
.param phase=45
.param gamma=1/3 radian=0.0174532925199433 twopi=6.28318530717959
.param gamma_re='gamma*cos(phase*radian)' gamma_im='gamma*sin(phase*radian)'
.param load_den='(1 - gamma_re)*(1 - gamma_re) + gamma_im*gamma_im'
.param r_load='50*(1 - gamma_re*gamma_re - gamma_im*gamma_im)/load_den'
.param x_load='100*gamma_im/load_den'
.csparam load_r_ohm='r_load' load_x_ohm='x_load'
.if (x_load > 0.001)
rload out load {r_load}
lload load 0 {x_load/(twopi*f0)}
.elseif (x_load < -0.001)
rload out load {r_load}
cload load 0 {-1/(twopi*f0*x_load)}
.else
rload out 0 {r_load}
.endif

.control
set num_threads=1
echo "load_r_ohm = $&load_r_ohm"
echo "load_x_ohm = $&load_x_ohm"
listing e > stress.lst
let tstep = 1/(40*2.44e9)
tran $&tstep 360n 0 $&tstep
set filetype=binary
write stress.raw
.endc
.end
