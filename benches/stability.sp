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

* HP mode
sp lin 151 0.5e9 8e9
wrdata sp_hp.txt s_1_1 s_1_2 s_2_1 s_2_2

* LP mode
alter vmode dc = 0
sp lin 151 0.5e9 8e9
wrdata sp_lp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
