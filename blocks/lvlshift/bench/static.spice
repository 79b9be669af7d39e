* lvlshift static bench: rail currents with EN low (sleep), input held low and held high.
* PINS: VDDH VDD VSS CLK_IN EN CLK_OUT
* CORNERS: short
* Operating points at each VDDH; the output level when disabled is reported too.
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @DUT@
.temp @TEMP@
.options klu
Vdd  vdd  0 @VDD@
Vddh vddh 0 @VDDH@
Ven  en   0 0
Vin  src   0 0
* the board driver: source behind @RSRC@ ohm
Rsrc src  in   @RSRC@
Xdut vddh vdd 0 in en out dut
Cl   out  0 @CLOAD@
.control
foreach vh @VDDHS@
  alter vddh dc = $vh
  foreach lvl 0 1
    let vin = $lvl*$vh
    alter vin dc = $&vin
    op
    let istat_vdd = -i(vdd)*1e6
    let istat_vddh = -i(vddh)*1e6
    let vout = v(out)
    echo "istat_vdd@vh{$vh}_in{$lvl}	$&istat_vdd" >> meas.txt
    echo "istat_vddh@vh{$vh}_in{$lvl}	$&istat_vddh" >> meas.txt
    echo "vout_dis@vh{$vh}_in{$lvl}	$&vout" >> meas.txt
  end
end
quit
.endc
.end
