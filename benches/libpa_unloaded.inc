* Libpa bench surroundings without the load
* The deck gives the drive envelope v(env), the pin drives en_drive and
* mode_drive, and the parameter f0.

* supplies and reference
vdd vdd 0 {vdd}
vpa vddpa 0 {vdd}
iref vdd iref 50u

* pins through a source resistance
ren en_drive en 1k
rmode mode_drive mode 1k

* 100 ohm differential source, open-circuit amplitude v(env)
bsp sp 0 v = '0.5*v(env)*sin(2*pi*f0*time)'
bsn sn 0 v = '-0.5*v(env)*sin(2*pi*f0*time)'
rsp sp inp 50
rsn sn inn 50

xpa vdd vddpa 0 inp inn en mode iref out libpa
