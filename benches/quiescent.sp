Libpa quiescent currents and tap capacitances
.include spice/libpa_xfmr.spice
.include spice/libpa.spice
.include benches/libpa_bench.inc

* HP, then LP from 200 ns, then disabled from 400 ns, no drive
ven en_drive 0 pwl(0 {vdd} 400n {vdd} 401n 0)
vmode mode_drive 0 pwl(0 {vdd} 200n {vdd} 201n 0)
.param f0=2.44e9
venv env 0 0

* second copy, up to the taps, for the tap capacitances
vdd2 vdd2 0 {vdd}
iref2 vdd2 iref2 50u
ven2 en2 0 {vdd}
vmode2 mode2 0 {vdd}
rinp2 inp2 0 50
rinn2 inn2 0 50
vthpp vdd2 hpp2 dc 0 ac 0
vthpn vdd2 hpn2 dc 0 ac 0
vtlpp vdd2 lpp2 dc 0 ac 0
vtlpn vdd2 lpn2 dc 0 ac 0
xamp2 vdd2 0 inp2 inn2 en2 mode2 iref2 hpp2 hpn2 lpp2 lpn2 libpa_amp

.control
set num_threads=1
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

* tap capacitances, one tap driven at a time, others at AC ground
alter vthpp acmag = 1
ac lin 1 2.44e9 2.44e9
let c_hp_hpp_ff = -1e15*imag(i(vthpp))/(2*pi*2.44e9)
echo "c_hp_hpp_ff = $&c_hp_hpp_ff"
alter vthpp acmag = 0
alter vtlpp acmag = 1
ac lin 1 2.44e9 2.44e9
let c_hp_lpp_ff = -1e15*imag(i(vtlpp))/(2*pi*2.44e9)
echo "c_hp_lpp_ff = $&c_hp_lpp_ff"
alter vmode2 dc = 0
ac lin 1 2.44e9 2.44e9
let c_lp_lpp_ff = -1e15*imag(i(vtlpp))/(2*pi*2.44e9)
echo "c_lp_lpp_ff = $&c_lp_lpp_ff"
alter vtlpp acmag = 0
alter vthpp acmag = 1
ac lin 1 2.44e9 2.44e9
let c_lp_hpp_ff = -1e15*imag(i(vthpp))/(2*pi*2.44e9)
echo "c_lp_hpp_ff = $&c_lp_hpp_ff"
.endc
.end
