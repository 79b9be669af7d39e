* dcdl_slice Monte Carlo (device mismatch, <model>_mm): every code step, both edges, 160 MHz.
* PINS: VDD VSS IN CODE[1] CODE[0] OUT
* CORNERS: tt
* MC: 1
* @NMC@ runs from seed @SEED@ (setseed once, mc_source between runs: repeatable).
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vdd  vdd 0 @VDD@
Vc0  c0  0 0
Vc1  c1  0 0
Vclk clk 0 pulse(0 @VDD@ 1n 50p 50p 3.075n 6.25n)
Xd1  clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xd2  clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut vdd 0 in c1 c0 out dut
Cl   out 0 @CLOAD@
.control
setseed @SEED@
let vm = @VDD@/2
let run = 1
while run <= @NMC@
  mc_source
  set r = "$&run"
  foreach code 0 1 2 3
    let v0 = ($code % 2)*@VDD@
    let v1 = floor($code / 2)*@VDD@
    alter vc0 dc = $&v0
    alter vc1 dc = $&v1
    tran 1p 19.75n 0 @STEP@
    meas tran tir WHEN v(in)=vm RISE=2
    meas tran tif WHEN v(in)=vm FALL=2
    meas tran tor WHEN v(out)=vm RISE=2
    meas tran tof WHEN v(out)=vm FALL=2
    let tdr = (tor - tir)*1e12
    let tdf = (tof - tif)*1e12
    echo "tdr@mc{$r}_c{$code}	$&tdr" >> meas.txt
    echo "tdf@mc{$r}_c{$code}	$&tdf" >> meas.txt
  end
  let run = run + 1
end
quit
.endc
.end
