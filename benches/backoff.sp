Libpa drain efficiency of both modes at 0 dBm
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_bench.inc

ven en_drive 0 {vdd}
* MODE follows mode_level, 1 for HP and 0 for LP
.param mode_level=1
vmode mode_drive 0 {mode_level*vdd}

* staircase of available power, 1 dB a level, 24 periods each
* Over the corners and crossings, HP reaches 0 dBm output between -9 and -4 dBm
* available and LP between +1 and +9, so each mode starts 3 dB or more below its
* range and stops 3 dB above it. The first level holds 48 periods longer so that
* the bias lines settle from the DC start. On its first three levels LP still
* reads up to 0.2 dB above a staircase from -21 dBm, so it starts four levels
* below its range.
.param f0=2.44e9 tlevel='24/f0' thold='48/f0' pstep_db=1
.param pstart_dbm=-12 levels=12
benv env 0 v = 'sqrt(8*100*1e-3*pow(10, (pstart_dbm + pstep_db*min(max(floor((time - thold)/tlevel), 0), levels-1))/10))'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(env) v(out) v(vddpa) v(vdd) i(vpa) i(vdd)
let tstep = 1/(64*2.44e9)

* HP mode, -12 to -1 dBm available
let tstop = (48 + 12*24)/2.44e9
tran $&tstep $&tstop 0 $&tstep
let env = v(env)
let out = v(out)
let vpa = v(vddpa)
let ipa = -i(vpa)
let vdd = v(vdd)
let idd = -i(vdd)
linearize env out vpa ipa vdd idd
wrdata hp.txt env out vpa ipa vdd idd

* LP mode, -3 to +12 dBm available
alterparam mode_level=0
alterparam pstart_dbm=-3
alterparam levels=16
reset
let tstop = (48 + 16*24)/2.44e9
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
