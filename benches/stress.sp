Libpa device voltages at the highest drive
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_bench.inc

* HP staircase to +12 dBm available, then LP from 105 ns and its staircase
* from 205 ns, then at +12 dBm: HP from 320 ns, LP from 470 ns, disabled
* from 620 ns, HP from 700 ns and disabled from 800 ns. +12 dBm is the top
* level of both power sweeps. After the enable the HP CG gates rise from
* 0 V, so the swing grows toward the state that 320 ns to 470 ns holds.
.param f0=2.44e9
venv env 0 pwl(0n 0.2247 15n 0.2247 15.2n 0.4483 30n 0.4483 30.2n 0.6332 45n 0.6332
+ 45.2n 0.8944 60n 0.8944 60.2n 1.2634 75n 1.2634 75.2n 2.5208 90n 2.5208 90.2n 3.5606
+ 105n 3.5606 105.2n 0.2247 205n 0.2247 220n 0.2247 220.2n 0.4483 235n 0.4483
+ 235.2n 0.6332 250n 0.6332 250.2n 0.8944 265n 0.8944 265.2n 1.2634 280n 1.2634
+ 280.2n 2.5208 295n 2.5208 295.2n 3.5606 310n 3.5606)
ven en_drive 0 pwl(0 {vdd} 620n {vdd} 621n 0 700n 0 701n {vdd} 800n {vdd} 801n 0)
vmode mode_drive 0 pwl(0 {vdd} 105n {vdd} 106n 0 320n 0 321n {vdd} 470n {vdd} 471n 0
+ 650n 0 651n {vdd})

.control
set num_threads=1
listing e > stress.lst
let tstep = 1/(40*2.44e9)
tran $&tstep 860n 0 $&tstep
set filetype=binary
write stress.raw
.endc
.end
