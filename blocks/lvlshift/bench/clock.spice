* lvlshift clocked bench: edge delays, duty distortion and rail currents.
* PINS: VDDH VDD VSS CLK_IN EN CLK_OUT
* CORNERS: short
* Input: 0..VDDH clock, @TRIN@ linear edges, 50 % duty at the VDDH/2 crossings; load @CLOAD@.
* Delays and duty at the 3rd cycle (settled); currents averaged over 10 cycles at @FPOWER@ Hz.
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
.param tr=@TRIN@
Vdd  vdd  0 @VDD@
Vddh vddh 0 @VDDH@
Ven  en   0 @VDD@
Vin  src   0 pulse(0 @VDDH@ 1n @TRIN@ @TRIN@ 10n 20n)
* the board driver: source behind @RSRC@ ohm
Rsrc src  in   @RSRC@
Xdut vddh vdd 0 in en out dut
Cl   out  0 @CLOAD@
.control
set vdd = @VDD@
set wr_singlescale
set wr_vecnames
let vmo = @VDD@/2
foreach vh @VDDHS@
  alter vddh dc = $vh
  let vmi = $vh/2
  foreach f @FREQS@
    let per = 1/$f
    let pw = per/2 - @TRIN@
    alter @vin[pulse] = [ 0 $vh 1n @TRIN@ @TRIN@ $&pw $&per ]
    let tstop = 1n + 4*per
    tran 1p $&tstop 0 @STEP@
    meas tran tir WHEN v(in)=vmi RISE=3
    meas tran tif WHEN v(in)=vmi FALL=3
    meas tran tor WHEN v(out)=vmo RISE=3
    meas tran tof WHEN v(out)=vmo FALL=3
    let tpr = (tor - tir)*1e12
    let tpf = (tof - tif)*1e12
    let dd = ((tof - tor) - (tif - tir))/per*100
    echo "tpr@vh{$vh}_f{$f}	$&tpr" >> meas.txt
    echo "tpf@vh{$vh}_f{$f}	$&tpf" >> meas.txt
    echo "dd@vh{$vh}_f{$f}	$&dd" >> meas.txt
    * waveform for the datasheet (flow/datasheet.tcl): VDDH 3.3 V, 160 MHz only
    if $vh = 3.3
      if $f = 160e6
        wrdata wave_in_out_vh{$vh}_f{$f}.txt v(in) v(out)
      end
    end
  end
  * rail currents at the power frequency, after two settling cycles
  let per = 1/@FPOWER@
  let pw = per/2 - @TRIN@
  alter @vin[pulse] = [ 0 $vh 1n @TRIN@ @TRIN@ $&pw $&per ]
  let t0 = 1n + 2*per
  let t1 = t0 + 10*per
  set t0s = "$&t0"
  set t1s = "$&t1"
  tran 1p $t1s 0 @STEP@
  meas tran iavg AVG i(vdd) FROM=$t0s TO=$t1s
  meas tran ihavg AVG i(vddh) FROM=$t0s TO=$t1s
  let idd = -iavg*1e6
  let iddh = -ihavg*1e6
  echo "idd@vh{$vh}	$&idd" >> meas.txt
  echo "iddh@vh{$vh}	$&iddh" >> meas.txt
end
quit
.endc
.end
