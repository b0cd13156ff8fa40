Libpa core alone: quiescent currents of both pairs through EN and MODE edges

* supply, taps on the supply through one source per pair, 50 uA reference
vdd vdd 0 {vdd}
vtap_hp tap_hp 0 {vdd}
vtap_lp tap_lp 0 {vdd}
iref vdd iref 50u

* disabled, HP from 100 ns, LP from 700 ns, disabled from 1300 ns
* Edges are 1 ns ramps through the 1 kOhm pin resistors.
ven en_drive 0 pwl(0 0 100n 0 101n {vdd} 1300n {vdd} 1301n 0)
vmode mode_drive 0 pwl(0 {vdd} 700n {vdd} 701n 0)
ren en_drive en 1k
rmode mode_drive mode 1k

xcore vdd 0 iref en mode vbdh vbdl ghp_p ghp_n glp_p glp_n tap_hp tap_hp tap_lp tap_lp libpa_core

* gate lines loaded by the driver's output coupling, the driver side on VSS
xchp 0 ghp_p cap_cmim w=72.98e-6 l=72.98e-6
xchn 0 ghp_n cap_cmim w=72.98e-6 l=72.98e-6
xclp 0 glp_p cap_cmim w=22.36e-6 l=22.36e-6
xcln 0 glp_n cap_cmim w=22.36e-6 l=22.36e-6

.control
set num_threads=1
save i(vtap_hp) i(vtap_lp) i(vdd)
tran 0.5n 1500n

* a failed meas keeps the old value, so each starts from a marker
let unset = -1e30
let i_hp_hp = unset
let i_lp_hp = unset
let i_hp_lp = unset
let i_lp_lp = unset
let i_hp_off = unset
let i_lp_off = unset

* last 100 ns of each state
meas tran i_hp_hp avg i(vtap_hp) from=600n to=700n
meas tran i_lp_hp avg i(vtap_lp) from=600n to=700n
meas tran i_hp_lp avg i(vtap_hp) from=1200n to=1300n
meas tran i_lp_lp avg i(vtap_lp) from=1200n to=1300n
meas tran i_hp_off avg i(vtap_hp) from=1400n to=1500n
meas tran i_lp_off avg i(vtap_lp) from=1400n to=1500n
foreach name i_hp_hp i_lp_hp i_hp_lp i_lp_lp i_hp_off i_lp_off
  if $name = unset
    echo "core: measure $name failed"
    quit 1
  end
end

* source currents are negative into the taps
let hp_state_on = -i_hp_hp
let hp_state_off = -i_lp_hp
let lp_state_on = -i_lp_lp
let lp_state_off = -i_hp_lp
echo "hp_state_on $&hp_state_on" > core.txt
echo "hp_state_off $&hp_state_off" >> core.txt
echo "lp_state_on $&lp_state_on" >> core.txt
echo "lp_state_off $&lp_state_off" >> core.txt
let iq_hp_ma = 1e3*hp_state_on
let iq_lp_ma = 1e3*lp_state_on
let ioff_hp_ua = -1e6*i_hp_off
let ioff_lp_ua = -1e6*i_lp_off
echo "iq_hp_ma = $&iq_hp_ma"
echo "iq_lp_ma = $&iq_lp_ma"
echo "ioff_hp_ua = $&ioff_hp_ua"
echo "ioff_lp_ua = $&ioff_lp_ua"
.endc
.end
