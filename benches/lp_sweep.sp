Libpa LP power sweep
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_bench.inc

* LP mode
ven en_drive 0 {vdd}
vmode mode_drive 0 0

* staircase of available power, 1 dB a level
* Each level lasts 24 periods and starts on a zero crossing of the carrier.
.param f0=2.44e9 tlevel='24/f0' levels=34 pstart_dbm=-21 pstep_db=1
benv env 0 v = 'sqrt(8*100*1e-3*pow(10, (pstart_dbm + pstep_db*min(floor(time/tlevel), levels-1))/10))'

.control
set num_threads=1
* The core is simulated as extracted, where the inner net x1/n is x1_n.
save v(env) v(out) v(vddpa) v(vdd) i(vpa) i(vdd) v(xpa.xamp.ghp_p) v(xpa.xamp.ghp_n) v(xpa.xamp.xcore.xlp_csp) v(xpa.xamp.xcore.xlp_csn) l.xpa.xtank.xxfmr.lap#branch l.xpa.xtank.xxfmr.lbp#branch l.xpa.xtank.xxfmr.lan#branch l.xpa.xtank.xxfmr.lbn#branch
let tstep = 1/(64*2.44e9)
let tstop = 34*24/2.44e9
tran $&tstep $&tstop 0 $&tstep
let env = v(env)
let out = v(out)
let vpa = v(vddpa)
let ipa = -i(vpa)
let vdd = v(vdd)
let idd = -i(vdd)
let ghpp = v(xpa.xamp.ghp_p)
let ghpn = v(xpa.xamp.ghp_n)
let csp = v(xpa.xamp.xcore.xlp_csp)
let csn = v(xpa.xamp.xcore.xlp_csn)
* pair currents: an LP drain takes only its B piece, an HP drain its A piece less B
let ionp = -i(l.xpa.xtank.xxfmr.lbp)
let ionn = i(l.xpa.xtank.xxfmr.lbn)
let ion = 0.5*(ionp + ionn)
let ioffp = -i(l.xpa.xtank.xxfmr.lap) - ionp
let ioffn = i(l.xpa.xtank.xxfmr.lan) - ionn
linearize env out vpa ipa vdd idd ghpp ghpn csp csn ion ioffp ioffn
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sweep.txt env out vpa ipa vdd idd ghpp ghpn csp csn ion ioffp ioffn
.endc
.end
