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

* Each copy is named by its mode and use (hpcap, lpcap, hpload, lpload),
* and every tap reaches the amplifier through a vt_ source, so one loop
* checks the operating point of all four. The sources hold the taps at the
* supply in the cap copies and sense the tank current in the load copies.

* tap capacitances, taps held at the supply by AC sources
xcap_hp hpp_hpcap hpn_hpcap lpp_hpcap lpn_hpcap sup_hpcap held mode_level={vdd}
vt_hpp_hpcap sup_hpcap hpp_hpcap dc 0 ac 0
vt_hpn_hpcap sup_hpcap hpn_hpcap dc 0 ac 0
vt_lpp_hpcap sup_hpcap lpp_hpcap dc 0 ac 0
vt_lpn_hpcap sup_hpcap lpn_hpcap dc 0 ac 0
xcap_lp hpp_lpcap hpn_lpcap lpp_lpcap lpn_lpcap sup_lpcap held mode_level=0
vt_hpp_lpcap sup_lpcap hpp_lpcap dc 0 ac 0
vt_hpn_lpcap sup_lpcap hpn_lpcap dc 0 ac 0
vt_lpp_lpcap sup_lpcap lpp_lpcap dc 0 ac 0
vt_lpn_lpcap sup_lpcap lpn_lpcap dc 0 ac 0

* tap impedance with the devices on the tank, 1 A differential
xload_hp hpp_hpload hpn_hpload lpp_hpload lpn_hpload sup_hpload held mode_level={vdd}
xtank_hp thpp_hpload thpn_hpload tlpp_hpload tlpn_hpload sup_hpload out_hpload 0 libpa_tank
vt_hpp_hpload thpp_hpload hpp_hpload dc 0
vt_hpn_hpload thpn_hpload hpn_hpload dc 0
vt_lpp_hpload tlpp_hpload lpp_hpload dc 0
vt_lpn_hpload tlpn_hpload lpn_hpload dc 0
rload_hp out_hpload 0 50
itest_hp hpn_hpload hpp_hpload dc 0 ac 1
xload_lp hpp_lpload hpn_lpload lpp_lpload lpn_lpload sup_lpload held mode_level=0
xtank_lp thpp_lpload thpn_lpload tlpp_lpload tlpn_lpload sup_lpload out_lpload 0 libpa_tank
vt_hpp_lpload thpp_lpload hpp_lpload dc 0
vt_hpn_lpload thpn_lpload hpn_lpload dc 0
vt_lpp_lpload tlpp_lpload lpp_lpload dc 0
vt_lpn_lpload tlpn_lpload lpn_lpload dc 0
rload_lp out_lpload 0 50
itest_lp lpn_lpload lpp_lpload dc 0 ac 1

.control
set num_threads=1

* operating point of every copy
* The AC measures come before the transient because an operating point
* searched from the transient's last state once put an HP tap at 93 V.
* windows around 5.5 to 6.9 mA (HP) and 0.57 to 0.84 mA (LP) at the four corners
let ipa_min_hp = 4e-3
let ipa_max_hp = 9e-3
let ipa_min_lp = 0.2e-3
let ipa_max_lp = 1e-3
op
foreach mode hp lp
  foreach use cap load
    let ipa = 0
    let offset = 0
    foreach tap hpp hpn lpp lpn
      let ipa = ipa + i(vt_{$tap}_$mode$use)
      let offset = max(offset, abs(v({$tap}_$mode$use) - v(sup_$mode$use)))
    end
    let ipa_ma = 1e3*ipa
    let offset_mv = 1e3*offset
    echo "operating point of the $mode $use copy: taps draw $&ipa_ma mA, farthest tap $&offset_mv mV from the supply"
    let low = ipa_min_$mode
    let high = ipa_max_$mode
    if offset > 0.05 | ipa < low | ipa > high
      echo "error: the $mode $use copy is off its operating point"
      quit 1
    end
  end
end

* HP taps driven, then LP taps; each copy is its own circuit
alter vt_hpp_hpcap acmag = 1
alter vt_hpp_lpcap acmag = 1
ac lin 1 2.44e9 2.44e9
let c_hp_hpp_ff = -1e15*imag(i(vt_hpp_hpcap))/(2*pi*2.44e9)
let c_lp_hpp_ff = -1e15*imag(i(vt_hpp_lpcap))/(2*pi*2.44e9)
let z_hp = v(hpp_hpload) - v(hpn_hpload)
let r_hp_loaded_ohm = real(z_hp)
let x_hp_loaded_ohm = imag(z_hp)
let eff_hp_loaded_pct = 100*mag(v(out_hpload))^2/(50*real(z_hp))
let z_lp = v(lpp_lpload) - v(lpn_lpload)
let r_lp_loaded_ohm = real(z_lp)
let x_lp_loaded_ohm = imag(z_lp)
let eff_lp_loaded_pct = 100*mag(v(out_lpload))^2/(50*real(z_lp))
echo "c_hp_hpp_ff = $&c_hp_hpp_ff"
echo "c_lp_hpp_ff = $&c_lp_hpp_ff"
echo "r_hp_loaded_ohm = $&r_hp_loaded_ohm"
echo "x_hp_loaded_ohm = $&x_hp_loaded_ohm"
echo "eff_hp_loaded_pct = $&eff_hp_loaded_pct"
echo "r_lp_loaded_ohm = $&r_lp_loaded_ohm"
echo "x_lp_loaded_ohm = $&x_lp_loaded_ohm"
echo "eff_lp_loaded_pct = $&eff_lp_loaded_pct"

alter vt_hpp_hpcap acmag = 0
alter vt_hpp_lpcap acmag = 0
alter vt_lpp_hpcap acmag = 1
alter vt_lpp_lpcap acmag = 1
ac lin 1 2.44e9 2.44e9
let c_hp_lpp_ff = -1e15*imag(i(vt_lpp_hpcap))/(2*pi*2.44e9)
let c_lp_lpp_ff = -1e15*imag(i(vt_lpp_lpcap))/(2*pi*2.44e9)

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
* VDDPA draws only leakage when disabled, of either sign, so its row takes the magnitude
let ipa_off_ua = 1e6*abs(iq_off)
echo "iq_hp_ma = $&iq_hp_ma"
echo "idd_hp_ma = $&idd_hp_ma"
echo "iq_lp_ma = $&iq_lp_ma"
echo "idd_lp_ma = $&idd_lp_ma"
echo "iq_off_ua = $&iq_off_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "ipa_off_ua = $&ipa_off_ua"
.endc
.end
