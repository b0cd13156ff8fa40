Libpa sequence of states at the nominal drive
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_bench.inc

* disabled, HP from 20 ns, LP from 540 ns, disabled from 1060 ns to 1210 ns
* Edges are 1 ns ramps through the 1 kOhm pin resistors. HP and LP last
* 520 ns each, so a settling time up to the 500 ns limit can be seen. The
* disabled state counts as held only below -30 dBm, so 150 ns is enough: a
* slower fall shows as a missed level.
ven en_drive 0 pwl(0 0 20n 0 21n {vdd} 1060n {vdd} 1061n 0)
vmode mode_drive 0 pwl(0 {vdd} 540n {vdd} 541n 0)

* nominal drive
.param f0=2.44e9 pnominal_dbm=8
benv env 0 v = 'sqrt(8*100*1e-3*pow(10, pnominal_dbm/10))'

.control
set num_threads=1
* 3e-4 here instead of 1e-4 moved the levels at typical by 0.02 dB and
* the settling by 1 ns, and saves a quarter of one of the longest runs
option reltol=3e-4
save v(out) v(en) v(mode)
let tstep = 1/(48*2.44e9)
tran $&tstep 1210n 0 $&tstep
let out = v(out)
let en = v(en)
let mode = v(mode)
linearize out en mode
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sequence.txt out en mode
.endc
.end
