Libpa step responses of the HP cascode gate line
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_bench.inc

* HP at +8 dBm available, then one step every hold: drive up to +12 dBm,
* HP to LP, LP to HP, HP to disabled, disabled to HP, drive down to +8 dBm
* Each state holds 520 ns, so a settling time up to the 500 ns of the
* settling row can be seen before the last 20 ns, which set the final value.
.param f0=2.44e9 hold=520e-9 edge=1e-9 pnominal_dbm=8 ptop_dbm=12
.param env_nominal='sqrt(8*100*1e-3*pow(10, pnominal_dbm/10))'
.param env_top='sqrt(8*100*1e-3*pow(10, ptop_dbm/10))'
venv env 0 pwl(0 {env_nominal} {hold} {env_nominal} {hold + edge} {env_top}
+ {6*hold} {env_top} {6*hold + edge} {env_nominal})
vmode mode_drive 0 pwl(0 {vdd} {2*hold} {vdd} {2*hold + edge} 0 {3*hold} 0 {3*hold + edge} {vdd})
ven en_drive 0 pwl(0 {vdd} {4*hold} {vdd} {4*hold + edge} 0 {5*hold} 0 {5*hold + edge} {vdd})
.csparam tstop='7*hold'

.control
set num_threads=1
* The core is simulated as extracted, where CGH is a net of its own.
save v(xpa.xamp.xcore.cgh) v(out) v(env) v(en) v(mode)
let tstep = 1/(24*2.44e9)
let tmax = 1/(48*2.44e9)
tran $&tstep $&tstop 0 $&tmax
let cgh = v(xpa.xamp.xcore.cgh)
let out = v(out)
let env = v(env)
let en = v(en)
let mode = v(mode)
linearize cgh out env en mode
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata steps.txt cgh out env en mode
.endc
.end
