Libpa model sweep: one mode's drive staircase
* model/bench.py writes circuit.inc (corner header, extracted core, driver,
* top level, tank and bench surroundings) and staircase.inc (mode_level,
* the env levels as a PWL and tstop) into each run folder.
.include circuit.inc
.include staircase.inc

ven en_drive 0 {vdd}
vmode mode_drive 0 {mode_level*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(env) v(out) v(vddpa) v(vdd) i(vpa) i(vdd)
let tstep = 1/(64*f0)
tran $&tstep $&tstop 0 $&tstep
let env = v(env)
let out = v(out)
let vpa = v(vddpa)
let ipa = -i(vpa)
let vdd = v(vdd)
let idd = -i(vdd)
linearize env out vpa ipa vdd idd
wrdata sweep.txt env out vpa ipa vdd idd
.endc
.end
