* xfmr: output transformer and tuning capacitors, tap load and efficiency at 2.44 GHz

.include spice/libpa_xfmr.spice

* device and wire capacitance per tap to VSS, as quiescent prints them on the extracted core
.param ctap_hp=0.49p
.param ctap_lp=0.164p

* ideal optimum with no devices, solved from the same model
.param c2_ideal=1.9330p
.param chp_ideal=0.9353p

Vct ct 0 {vdd}

* HP mode
Xhp h_hpp h_hpn h_lpp h_lpn ct h_out 0 libpa_tank
Rhp h_out 0 50
Ihp h_hpn h_hpp dc 0 ac 1
Chp1 h_hpp 0 {ctap_hp}
Chp2 h_hpn 0 {ctap_hp}
Chp3 h_lpp 0 {ctap_lp}
Chp4 h_lpn 0 {ctap_lp}

* LP mode
Xlp l_hpp l_hpn l_lpp l_lpn ct l_out 0 libpa_tank
Rlp l_out 0 50
Ilp l_lpn l_lpp dc 0 ac 1
Clp1 l_hpp 0 {ctap_hp}
Clp2 l_hpn 0 {ctap_hp}
Clp3 l_lpp 0 {ctap_lp}
Clp4 l_lpn 0 {ctap_lp}

* known answer
Xopt o_hpp o_hpn o_lpp o_lpn ct o_out 0 libpa_xfmr
Ropt o_out 0 50
Iopt o_hpn o_hpp dc 0 ac 1
Copt1 o_hpp o_hpn {chp_ideal}
Copt2 o_out 0 {c2_ideal}

.control
set num_threads=1
ac lin 2001 1.5G 3.5G

* tap impedance and efficiency, 1 A drive
let z_hp = v(h_hpp) - v(h_hpn)
let z_lp = v(l_lpp) - v(l_lpn)
let z_opt = v(o_hpp) - v(o_hpn)
let rz_hp = real(z_hp)
let xz_hp = imag(z_hp)
let rz_lp = real(z_lp)
let xz_lp = imag(z_lp)
let eta_hp = 100 * mag(v(h_out))^2 / (50 * real(z_hp))
let eta_lp = 100 * mag(v(l_out))^2 / (50 * real(z_lp))
let eta_opt = 100 * mag(v(o_out))^2 / (50 * real(z_opt))

* A failed meas keeps the value it had, so every result starts from a sentinel.
let r_hp_ohm = -1e30
let x_hp_ohm = -1e30
let eff_hp_pct = -1e30
let r_lp_ohm = -1e30
let x_lp_ohm = -1e30
let eff_lp_pct = -1e30
let eff_opt_pct = -1e30

meas ac r_hp_ohm find rz_hp at=2.44e9
meas ac x_hp_ohm find xz_hp at=2.44e9
meas ac eff_hp_pct find eta_hp at=2.44e9
meas ac r_lp_ohm find rz_lp at=2.44e9
meas ac x_lp_ohm find xz_lp at=2.44e9
meas ac eff_lp_pct find eta_lp at=2.44e9
meas ac eff_opt_pct find eta_opt at=2.44e9

foreach name r_hp_ohm x_hp_ohm eff_hp_pct r_lp_ohm x_lp_ohm eff_lp_pct eff_opt_pct
  if $name < -1e29
    echo "error: measure $name failed"
    quit 1
  end
end

* zero crossing of the tap reactance nearest 2.44 GHz
* This is searched by hand because a meas that finds no crossing on one side
* would count as a failed measure.
let f = real(frequency)
let fres_hp_ghz = -1e30
let fres_lp_ghz = -1e30
let i = 1
while i < length(f)
  if xz_hp[i-1] * xz_hp[i] <= 0
    let fz = (f[i-1] - xz_hp[i-1] * (f[i] - f[i-1]) / (xz_hp[i] - xz_hp[i-1])) / 1e9
    if abs(fz - 2.44) < abs(fres_hp_ghz - 2.44)
      let fres_hp_ghz = fz
    end
  end
  if xz_lp[i-1] * xz_lp[i] <= 0
    let fz = (f[i-1] - xz_lp[i-1] * (f[i] - f[i-1]) / (xz_lp[i] - xz_lp[i-1])) / 1e9
    if abs(fz - 2.44) < abs(fres_lp_ghz - 2.44)
      let fres_lp_ghz = fz
    end
  end
  let i = i + 1
end
if fres_hp_ghz < 0
  echo "error: no HP tap resonance between 1.5 and 3.5 GHz"
  quit 1
end
if fres_lp_ghz < 0
  echo "error: no LP tap resonance between 1.5 and 3.5 GHz"
  quit 1
end

echo "r_hp_ohm = $&r_hp_ohm"
echo "x_hp_ohm = $&x_hp_ohm"
echo "eff_hp_pct = $&eff_hp_pct"
echo "fres_hp_ghz = $&fres_hp_ghz"
echo "r_lp_ohm = $&r_lp_ohm"
echo "x_lp_ohm = $&x_lp_ohm"
echo "eff_lp_pct = $&eff_lp_pct"
echo "fres_lp_ghz = $&fres_lp_ghz"
echo "eff_opt_pct = $&eff_opt_pct"
.endc

.end
