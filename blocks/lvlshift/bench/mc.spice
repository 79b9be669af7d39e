* lvlshift Monte Carlo (device mismatch, <model>_mm): duty distortion at 160 MHz, corner VDDH.
* PINS: VDDH VDD VSS CLK_IN EN CLK_OUT
* CORNERS: tt
* MC: 1
* @NMC@ runs from seed @SEED@ (setseed once, mc_source between runs: repeatable).
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vdd  vdd  0 @VDD@
Vddh vddh 0 @VDDH@
Ven  en   0 @VDD@
Vin  src   0 pulse(0 @VDDH@ 1n @TRIN@ @TRIN@ '3.125n-@TRIN@' 6.25n)
* the board driver: source behind @RSRC@ ohm
Rsrc src  in   @RSRC@
Xdut vddh vdd 0 in en out dut
Cl   out  0 @CLOAD@
.control
setseed @SEED@
let per = 6.25n
let vmi = @VDDH@/2
let vmo = @VDD@/2
let run = 1
while run <= @NMC@
  mc_source
  tran 1p 26n 0 @STEP@
  meas tran tir WHEN v(in)=vmi RISE=3
  meas tran tif WHEN v(in)=vmi FALL=3
  meas tran tor WHEN v(out)=vmo RISE=3
  meas tran tof WHEN v(out)=vmo FALL=3
  let dd = ((tof - tor) - (tif - tir))/per*100
  set r = "$&run"
  echo "dd@mc$r	$&dd" >> meas.txt
  let run = run + 1
end
quit
.endc
.end
