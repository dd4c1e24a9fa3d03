* model: one canary bank alone asleep, a source on its VSL pin
* FOOT low; VSL from 0 to 1.1 V from the cells' state that the run's .nodeset sets (held, Q at
* VDD, or flipped). The held sweep gives the failure level, where FAIL crosses half the supply.
* BANK and STATE are written in by the bench: one bank a deck, since a sweep through one bank's
* fold can carry the other's cells over with it.
Xbank VDD VSL 0 FAIL 0 canary_BANK
VDD VDD 0 {vdd}
VSL VSL 0 0
.option reltol=1e-4
.control
set filetype=ascii
dc vsl 0 1.1 0.005
write model_bank_BANK_STATE.raw v(vsl) i(vsl) v(fail)
.endc
