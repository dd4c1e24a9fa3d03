* model: the source-bias generator alone, a source on its VSL pin
* Footer off (FOOT = 0): VSL from 0 to 0.6 V, footer and clamp currents by device. Footer on
* (FOOT = VDD): VSL from 0 to 50 mV, the footer's resistance.
Xsb VSL FOOT 0 sbgen
VDD VDD 0 {vdd}
VSL VSL 0 0
VFOOT FOOT 0 0
.option reltol=1e-4
.control
set filetype=ascii
dc vsl 0 0.6 0.02
write model_sbgen_off.raw
let vddv = v(vdd)
alter vfoot dc = $&vddv
dc vsl 0 0.05 0.005
write model_sbgen_on.raw
.endc
