* trimlib test bench: the same operating point under device mismatch (<model>_mm), 2 draws.
* PINS: A Y VDD VSS
* CORNERS: tt
* MC: 1
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @DUT@
.temp @TEMP@
.options klu
Vdd vdd 0 @VDD@
Va  a   0 0.81
Xdut a y vdd 0 dut
.control
setseed @SEED@
let run = 1
while run <= 2
  mc_source
  op
  let idd = -i(vdd)*1e6
  let vy = v(y)
  set r = "$&run"
  echo "idd@mc$r	$&idd" >> meas.txt
  echo "vy@mc$r	$&vy" >> meas.txt
  let run = run + 1
end
quit
.endc
.end
