* Libpa top level

.subckt libpa VDD VDDPA VSS INP INN EN MODE IREF OUT
xamp VDD VSS INP INN EN MODE IREF HPP HPN LPP LPN libpa_amp
xtank HPP HPN LPP LPN VDDPA OUT VSS libpa_tank
.ends

* driver and core with their wires, up to the transformer taps
.subckt libpa_amp VDD VSS INP INN EN MODE IREF HPP HPN LPP LPN
xdriver VDD VSS INP INN VBDH VBDL GHP_P GHP_N GLP_P GLP_N libpa_driver
xcore VDD VSS IREF EN MODE VBDH VBDL GHP_P GHP_N GLP_P GLP_N HPP HPN LPP LPN libpa_core

* estimated wire loads
* kept: core to transformer on the taps, driver to core on the gate lines; the core's own nets are extracted
cw_hpp HPP VSS 60f
cw_hpn HPN VSS 60f
cw_lpp LPP VSS 40f
cw_lpn LPN VSS 40f
cw_ghpp GHP_P VSS 30f
cw_ghpn GHP_N VSS 30f
cw_glpp GLP_P VSS 30f
cw_glpn GLP_N VSS 30f
cw_inp INP VSS 20f
cw_inn INN VSS 20f
.ends
