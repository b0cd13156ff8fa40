* Libpa bench surroundings with the 50 ohm load
.include libpa_unloaded.inc
rload out 0 50
