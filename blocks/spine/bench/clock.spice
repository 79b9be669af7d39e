* spine clocked bench: the shifter driving the slice, CLK_IN (0..VDDH) -> CLK_OUT at each code.
* PINS: VDDH VDD VSS CLK_IN EN CODE[1] CODE[0] CLK_OUT
* CORNERS: short
* Delays at the 2nd cycle per code; the tap seen through the whole path (spine.tap) and the
* path's duty distortion (reported; the selector's constant stretch is the corrector's to cancel).
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vdd  vdd  0 @VDD@
Vddh vddh 0 @VDDH@
Ven  en   0 @VDD@
Vc0  c0   0 0
Vc1  c1   0 0
Vin  src  0 pulse(0 @VDDH@ 1n @TRIN@ @TRIN@ 10n 20n)
* the board driver: source behind @RSRC@ ohm
Rsrc src  in   @RSRC@
Xdut vddh vdd 0 in en c1 c0 out dut
Cl   out  0 @CLOAD@
.control
let vmi = @VDDH@/2
let vmo = @VDD@/2
foreach f @FREQS@
  let per = 1/$f
  let pw = per/2 - @TRIN@
  alter @vin[pulse] = [ 0 @VDDH@ 1n @TRIN@ @TRIN@ $&pw $&per ]
  let tstop = 1n + 3*per
  foreach code 0 1 2 3
    let v0 = ($code % 2)*@VDD@
    let v1 = floor($code / 2)*@VDD@
    alter vc0 dc = $&v0
    alter vc1 dc = $&v1
    tran 1p $&tstop 0 @STEP@
    meas tran tir WHEN v(in)=vmi RISE=2
    meas tran tif WHEN v(in)=vmi FALL=2
    meas tran tor WHEN v(out)=vmo RISE=2
    meas tran tof WHEN v(out)=vmo FALL=2
    let tdr = (tor - tir)*1e12
    let tdf = (tof - tif)*1e12
    let dd = ((tof - tor) - (tif - tir))/per*100
    echo "tdr@c{$code}_f{$f}	$&tdr" >> meas.txt
    echo "tdf@c{$code}_f{$f}	$&tdf" >> meas.txt
    echo "dd@c{$code}_f{$f}	$&dd" >> meas.txt
  end
end
quit
.endc
.end
