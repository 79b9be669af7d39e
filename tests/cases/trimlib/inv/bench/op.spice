* trimlib test bench: supply current and output of a small inverter pair at one operating point,
* the input near the pair's threshold (the output then follows the smallest model change).
* PINS: A Y VDD VSS
* CORNERS: tt
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @DUT@
.temp @TEMP@
.options klu
Vdd vdd 0 @VDD@
Va  a   0 0.81
Xdut a y vdd 0 dut
.control
op
let idd = -i(vdd)*1e6
let vy = v(y)
echo "idd	$&idd" >> meas.txt
echo "vy	$&vy" >> meas.txt
quit
.endc
.end
