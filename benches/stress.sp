Libpa device voltages at the highest drive
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_bench.inc

* HP staircase to +6 dBm available, then LP from 90 ns and its staircase
* from 190 ns, then at +6 dBm: HP from 300 ns, LP from 450 ns, disabled
* from 600 ns. +6 dBm is the top level of both power sweeps.
.param f0=2.44e9
venv env 0 pwl(0n 0.2247 15n 0.2247 15.2n 0.4483 30n 0.4483 30.2n 0.6332 45n 0.6332
+ 45.2n 0.8944 60n 0.8944 60.2n 1.2634 75n 1.2634 75.2n 1.7846 90n 1.7846 90.2n 0.2247
+ 190n 0.2247 190.2n 0.4483 205n 0.4483 205.2n 0.6332 220n 0.6332 220.2n 0.8944
+ 235n 0.8944 235.2n 1.2634 250n 1.2634 250.2n 1.7846)
ven en_drive 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vmode mode_drive 0 pwl(0 {vdd} 90n {vdd} 91n 0 300n 0 301n {vdd} 450n {vdd} 451n 0)

.control
set num_threads=1
listing e > stress.lst
let tstep = 1/(40*2.44e9)
tran $&tstep 700n 0 $&tstep
set filetype=binary
write stress.raw
.endc
.end
