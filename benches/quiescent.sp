Libpa quiescent currents and tap capacitances
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_bench.inc

* HP, then LP from 200 ns, then disabled from 400 ns, no drive
ven en_drive 0 pwl(0 {vdd} 400n {vdd} 401n 0)
vmode mode_drive 0 pwl(0 {vdd} 200n {vdd} 201n 0)
.param f0=2.44e9
venv env 0 0

* copies held in one state for the AC measures
* Each copy keeps its own supply and mode for the whole run, because
* switching a copy's mode by alter once left ngspice on a false operating
* point with an LP tap at -1.5 V.
.subckt held hpp hpn lpp lpn sup mode_level={vdd}
vsup sup 0 {vdd}
iref sup iref 50u
ven en 0 {vdd}
vmode mode 0 {mode_level}
rinp inp 0 50
rinn inn 0 50
xamp sup 0 inp inn en mode iref hpp hpn lpp lpn libpa_amp
.ends

* tap capacitances, taps held at the supply by AC sources
xcap_hp hpp2 hpn2 lpp2 lpn2 sup2 held mode_level={vdd}
vh_hpp sup2 hpp2 dc 0 ac 0
vh_hpn sup2 hpn2 dc 0 ac 0
vh_lpp sup2 lpp2 dc 0 ac 0
vh_lpn sup2 lpn2 dc 0 ac 0
xcap_lp hpp3 hpn3 lpp3 lpn3 sup3 held mode_level=0
vl_hpp sup3 hpp3 dc 0 ac 0
vl_hpn sup3 hpn3 dc 0 ac 0
vl_lpp sup3 lpp3 dc 0 ac 0
vl_lpn sup3 lpn3 dc 0 ac 0

* tap impedance with the devices on the tank, 1 A differential
xload_hp hpp4 hpn4 lpp4 lpn4 sup4 held mode_level={vdd}
xtank_hp hpp4 hpn4 lpp4 lpn4 sup4 out4 0 libpa_tank
rload_hp out4 0 50
itest_hp hpn4 hpp4 dc 0 ac 1
xload_lp hpp5 hpn5 lpp5 lpn5 sup5 held mode_level=0
xtank_lp hpp5 hpn5 lpp5 lpn5 sup5 out5 0 libpa_tank
rload_lp out5 0 50
itest_lp lpn5 lpp5 dc 0 ac 1

.control
set num_threads=1

* operating point of the held copies
* The AC measures come before the transient because an operating point
* searched from the transient's last state once put an HP tap at 93 V.
op
foreach tap hpp4 hpn4 lpp4 lpn4
  let offset = abs(v($tap) - v(sup4))
  if offset > 0.05
    echo "error: tap $tap of the HP copy sits $&offset V from its supply"
    quit 1
  end
end
foreach tap hpp5 hpn5 lpp5 lpn5
  let offset = abs(v($tap) - v(sup5))
  if offset > 0.05
    echo "error: tap $tap of the LP copy sits $&offset V from its supply"
    quit 1
  end
end

* HP taps driven, then LP taps; each copy is its own circuit
alter vh_hpp acmag = 1
alter vl_hpp acmag = 1
ac lin 1 2.44e9 2.44e9
let c_hp_hpp_ff = -1e15*imag(i(vh_hpp))/(2*pi*2.44e9)
let c_lp_hpp_ff = -1e15*imag(i(vl_hpp))/(2*pi*2.44e9)
let z_hp = v(hpp4) - v(hpn4)
let r_hp_loaded_ohm = real(z_hp)
let x_hp_loaded_ohm = imag(z_hp)
let eff_hp_loaded_pct = 100*mag(v(out4))^2/(50*real(z_hp))
let z_lp = v(lpp5) - v(lpn5)
let r_lp_loaded_ohm = real(z_lp)
let x_lp_loaded_ohm = imag(z_lp)
let eff_lp_loaded_pct = 100*mag(v(out5))^2/(50*real(z_lp))
echo "c_hp_hpp_ff = $&c_hp_hpp_ff"
echo "c_lp_hpp_ff = $&c_lp_hpp_ff"
echo "r_hp_loaded_ohm = $&r_hp_loaded_ohm"
echo "x_hp_loaded_ohm = $&x_hp_loaded_ohm"
echo "eff_hp_loaded_pct = $&eff_hp_loaded_pct"
echo "r_lp_loaded_ohm = $&r_lp_loaded_ohm"
echo "x_lp_loaded_ohm = $&x_lp_loaded_ohm"
echo "eff_lp_loaded_pct = $&eff_lp_loaded_pct"

alter vh_hpp acmag = 0
alter vl_hpp acmag = 0
alter vh_lpp acmag = 1
alter vl_lpp acmag = 1
ac lin 1 2.44e9 2.44e9
let c_hp_lpp_ff = -1e15*imag(i(vh_lpp))/(2*pi*2.44e9)
let c_lp_lpp_ff = -1e15*imag(i(vl_lpp))/(2*pi*2.44e9)

echo "c_hp_lpp_ff = $&c_hp_lpp_ff"
echo "c_lp_lpp_ff = $&c_lp_lpp_ff"

tran 0.1n 600n

* quiescent currents over the last 50 ns of each state
meas tran iq_hp avg i(vpa) from=150n to=200n
meas tran idd_hp avg i(vdd) from=150n to=200n
meas tran iq_lp avg i(vpa) from=350n to=400n
meas tran idd_lp avg i(vdd) from=350n to=400n
meas tran iq_off avg i(vpa) from=550n to=600n
meas tran idd_off avg i(vdd) from=550n to=600n
if iq_hp = 0 | idd_hp = 0 | iq_lp = 0 | idd_lp = 0 | iq_off = 0 | idd_off = 0
  echo "quiescent: a current measure failed"
  quit 1
end
let iq_hp_ma = -1e3*iq_hp
let idd_hp_ma = -1e3*idd_hp
let iq_lp_ma = -1e3*iq_lp
let idd_lp_ma = -1e3*idd_lp
let iq_off_ua = -1e6*iq_off
let idd_off_ua = -1e6*idd_off
echo "iq_hp_ma = $&iq_hp_ma"
echo "idd_hp_ma = $&idd_hp_ma"
echo "iq_lp_ma = $&iq_lp_ma"
echo "idd_lp_ma = $&idd_lp_ma"
echo "iq_off_ua = $&iq_off_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
