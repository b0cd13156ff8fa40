Libpa drain efficiency of both modes at 0 dBm
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_bench.inc

ven en_drive 0 {vdd}
* MODE follows mode_level, 1 for HP and 0 for LP
.param mode_level=1
vmode mode_drive 0 {mode_level*vdd}

* staircase of available power, 1 dB a level, 24 periods each
.param f0=2.44e9 tlevel='24/f0' levels=31 pstart_dbm=-21 pstep_db=1
benv env 0 v = 'sqrt(8*100*1e-3*pow(10, (pstart_dbm + pstep_db*min(floor(time/tlevel), levels-1))/10))'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(env) v(out) v(vddpa) v(vdd) i(vpa) i(vdd)
let tstep = 1/(64*2.44e9)
let tstop = 31*24/2.44e9

* HP mode
tran $&tstep $&tstop 0 $&tstep
let env = v(env)
let out = v(out)
let vpa = v(vddpa)
let ipa = -i(vpa)
let vdd = v(vdd)
let idd = -i(vdd)
linearize env out vpa ipa vdd idd
wrdata hp.txt env out vpa ipa vdd idd

* LP mode
alterparam mode_level=0
reset
tran $&tstep $&tstop 0 $&tstep
let env = v(env)
let out = v(out)
let vpa = v(vddpa)
let ipa = -i(vpa)
let vdd = v(vdd)
let idd = -i(vdd)
linearize env out vpa ipa vdd idd
wrdata lp.txt env out vpa ipa vdd idd
.endc
.end
