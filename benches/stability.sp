Libpa stability at quiescent bias
.include spice/libpa_xfmr.spice
.include spice/libpa.spice

vdd vdd 0 {vdd}
vpa vddpa 0 {vdd}
iref vdd iref 50u
ven en_drive 0 {vdd}
ren en_drive en 1k
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* ports: floating 100 ohm across the inputs, 50 ohm at the load
* The inputs need a DC path, so each has 1 MEG to ground.
v1 inp inn dc 0 ac 1 portnum 1 z0 100
rdcp inp 0 1meg
rdcn inn 0 1meg
v2 out 0 dc 0 ac 0 portnum 2 z0 50

xpa vdd vddpa 0 inp inn en mode iref out libpa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* HP from the netlist, then LP by alter
* The LP point is searched from the HP solution, which once gave a false
* operating point in the quiescent bench, so each mode's point is checked
* before its S-parameters are taken.
* windows around 5.5 to 6.9 mA (HP) and 0.57 to 0.84 mA (LP) at the four corners
let ipa_min_hp = 4e-3
let ipa_max_hp = 9e-3
let ipa_min_lp = 0.2e-3
let ipa_max_lp = 1e-3
foreach mode hp lp
  op
  let ipa = -i(vpa)
  let offset = 0
  foreach tap hpp hpn lpp lpn
    let offset = max(offset, abs(v(xpa.$tap) - v(vddpa)))
  end
  let ipa_ma = 1e3*ipa
  let offset_mv = 1e3*offset
  echo "operating point in $mode mode: VDDPA draws $&ipa_ma mA, farthest tap $&offset_mv mV from the supply"
  let low = ipa_min_$mode
  let high = ipa_max_$mode
  if offset > 0.05 | ipa < low | ipa > high
    echo "error: the amplifier is off its $mode operating point"
    quit 1
  end
  sp lin 151 0.5e9 8e9
  wrdata sp_{$mode}.txt s_1_1 s_1_2 s_2_1 s_2_2
  alter vmode dc = 0
end
.endc
.end
