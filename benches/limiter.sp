Libpa CGH limiter alone: off LP cascode voltage at which the limiter acts

* supply, HP taps on the supply, 50 uA reference, HP mode
vdd vdd 0 {vdd}
vtap_hp tap_hp 0 {vdd}
iref vdd iref 50u
ven en_drive 0 {vdd}
vmode mode_drive 0 {vdd}
ren en_drive en 1k
rmode mode_drive mode 1k

* LP taps swung in antiphase about the supply, the amplitude rising from
* 1.8 V to 2.4 V over 120 ns (5 mV/ns), through 10 ohm each; the start
* holds the off LP cascode near 2.6 V, below every trip seen over the
* mismatch samples, and the end near 3.1 V, above them (fast_cold)
.param f0=2.44e9 a0=1.8 a1=2.4 tramp=120n
blpp lpp_drive 0 v = 'vdd + (a0 + (a1 - a0)*min(time, tramp)/tramp)*sin(2*pi*f0*time)'
blpn lpn_drive 0 v = 'vdd - (a0 + (a1 - a0)*min(time, tramp)/tramp)*sin(2*pi*f0*time)'
rlpp lpp_drive lpp 10
rlpn lpn_drive lpn 10

xcore vdd 0 iref en mode vbdh vbdl ghp_p ghp_n glp_p glp_n tap_hp tap_hp lpp lpn libpa_core

* gate lines loaded by the driver's output coupling, the driver side on VSS
xchp 0 ghp_p cap_cmim w=72.98e-6 l=72.98e-6
xchn 0 ghp_n cap_cmim w=72.98e-6 l=72.98e-6
xclp 0 glp_p cap_cmim w=22.36e-6 l=22.36e-6
xcln 0 glp_n cap_cmim w=22.36e-6 l=22.36e-6

.control
set num_threads=1
* The core is simulated as extracted, where the inner net x1/n is x1_n.
save v(lpp) v(lpn) v(xcore.cgh) v(xcore.xlp_csp) v(xcore.xlp_csn)
let tstep = 1/(40*2.44e9)
tran $&tstep 125n 0 $&tstep

* the limiter acts where CGH has fallen 50 mV below its value at the start
let unset = -1e30
let cgh_start = unset
let t_trip = unset
meas tran cgh_start avg v(xcore.cgh) from=5n to=15n
if cgh_start = unset
  echo "limiter: no CGH level at the start"
  quit 1
end
let cgh_trip = cgh_start - 0.05
meas tran t_trip when v(xcore.cgh)=$&cgh_trip fall=1
if t_trip = unset
  echo "limiter: CGH never fell 50 mV within the amplitude ramp"
  quit 1
end

* off LP cascode voltage over the two periods before that point
let stress_p = v(lpp) - v(xcore.xlp_csp)
let stress_n = v(lpn) - v(xcore.xlp_csn)
let t_from = t_trip - 2/2.44e9
let trip_p = unset
let trip_n = unset
meas tran trip_p max stress_p from=$&t_from to=$&t_trip
meas tran trip_n max stress_n from=$&t_from to=$&t_trip
if trip_p = unset | trip_n = unset
  echo "limiter: no cascode voltage before the trip"
  quit 1
end
let trip_v = max(trip_p, trip_n)
echo "trip_v = $&trip_v"
echo "cgh_start_v = $&cgh_start"
.endc
.end
