Libpa step responses of the HP cascode gate line
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_bench.inc

* One step a run, chosen by event, so that the six runs go side by side:
*   1 drive +8 to +12 dBm (HP)   2 HP to LP          3 LP to HP
*   4 HP to disabled             5 disabled to HP    6 drive +12 to +8 dBm (HP)
* Every step but the drive steps is taken at +12 dBm available, the top level
* of the power sweeps. Each run holds the state before the step for 520 ns from
* power-up and the state after it for 520 ns, so a settling time up to the
* 500 ns of the settling row can be seen before the last 20 ns, which set the
* final value.
.param event=1
.param f0=2.44e9 hold=520e-9 edge=1e-9 pnominal_dbm=8 ptop_dbm=12
.param env_nominal='sqrt(8*100*1e-3*pow(10, pnominal_dbm/10))'
.param env_top='sqrt(8*100*1e-3*pow(10, ptop_dbm/10))'
* each pin before (_a) and after (_b) the step
.param env_a='event==1 ? env_nominal : env_top' env_b='event==6 ? env_nominal : env_top'
.param mode_a='event==3 ? 0 : vdd' mode_b='event==2 ? 0 : vdd'
.param en_a='event==5 ? 0 : vdd' en_b='event==4 ? 0 : vdd'
venv env 0 pwl(0 {env_a} {hold} {env_a} {hold + edge} {env_b})
vmode mode_drive 0 pwl(0 {mode_a} {hold} {mode_a} {hold + edge} {mode_b})
ven en_drive 0 pwl(0 {en_a} {hold} {en_a} {hold + edge} {en_b})
.csparam tstop='2*hold'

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
