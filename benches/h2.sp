Libpa second harmonic in HP mode
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_bench.inc

ven en_drive 0 {vdd}
vmode mode_drive 0 {vdd}

* staircase of available power, 1 dB a level, 24 periods each, from -3 dBm
* (well below the drive for 10 dBm output at every corner) to +12 dBm
.param f0=2.44e9 tlevel='24/f0' levels=16 pstart_dbm=-3 pstep_db=1
benv env 0 v = 'sqrt(8*100*1e-3*pow(10, (pstart_dbm + pstep_db*min(floor(time/tlevel), levels-1))/10))'

.control
set num_threads=1
save v(env) v(out) v(vddpa) v(vdd) i(vpa) i(vdd)
let tstep = 1/(64*2.44e9)
let tstop = 16*24/2.44e9
tran $&tstep $&tstop 0 $&tstep
let env = v(env)
let out = v(out)
let vpa = v(vddpa)
let ipa = -i(vpa)
let vdd = v(vdd)
let idd = -i(vdd)
linearize env out vpa ipa vdd idd
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sweep.txt env out vpa ipa vdd idd
.endc
.end
