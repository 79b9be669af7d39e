// tb_level -- LEVEL(K), K = 0..4, SAR(K) and the polarity chosen at its end (docs/loop-model.md,
// algorithm 3-4): for each case the probes of LEVEL(0..K) (DLL coarse 2^(4+K)-1, DDCC at its
// nominal code 1, sampled DFFs, duty_sel 0), "either pair late" ends the level tests; the SAR(K)
// (base, n bits, "late" = either pair late); the polarity from the DFF readings at the smallest
// late code c+1 (falling alone or both late: duty_sel 0; rising alone: duty_sel 1 at the SAR's
// last decision, the judgement probe at the same code c+1: no move on the switch, the DDCC's
// base tap makes the inverted input's falling target the same code), including c+1 = the level's
// top (SAR all early, the readings of the LEVEL probe) and a case where both pairs read late at
// the top but only the rising one at c+1; JUDGE at c+1 on the falling sense amplifier; the
// first-lock code c1 (written out by hand per case); dll_cycles = 2*((K+1) + n + 1) from the end
// of WAKE to DCC; the DCC's first probe (DDCC (R+1)/2, DLL coarse c1 + (R+1)/2 - 1).
// Ideal detectors: at the DDCC's nominal code the falling target is H, the rising one L (fine
// units, 8 a tap): a pair reads late at code k iff 8k >= its target.
`timescale 1ns/1ps
module tb_level;
`define TB_NAME "tb_level"
`include "tb_common.vh"

task automatic one(input integer h, input integer l, input integer wantK, input integer wantc,
                   input reg wantds, input integer wantc1);
  integer K, c, c1, n;
  reg ds, judged, lf, lr;
  begin
    power_on;
    Hraw = h; Lraw = l;
    wake_cold;
    do_level(K, lf, lr);
    expect_eq($sformatf("H=%0d L=%0d: level K", h, l), K, wantK);
    do_sar(K, lf, lr, 2'b00, 1'b1, c, ds, c1, judged);
    if (!judged) die($sformatf("H=%0d L=%0d: judgement of c = %0d failed with ideal detectors", h, l, c));
    expect_eq($sformatf("H=%0d L=%0d: SAR result c (largest code with both pairs early)", h, l), c, wantc);
    expect_eq($sformatf("H=%0d L=%0d: duty_sel", h, l), ds, wantds);
    expect_eq($sformatf("H=%0d L=%0d: first-lock code c1", h, l), c1, wantc1);
    n = (K == 0) ? 4 : 3 + K;
    expect_eq($sformatf("H=%0d L=%0d: dll_cycles (K = %0d, n = %0d)", h, l, K, n), ne - 2, 2 * ((K + 1) + n + 1));
    set_en(1'b0);
  end
endtask

initial begin
  //    H     L     K    c  ds   c1
  one(  83,  300,   0,  10, 0,  10);   // falling alone late at c+1 = 11 (88 >= 83)
  one( 300,   83,   0,  10, 1,  10);   // rising alone late at c+1 = 11: judged at 11 with the input inverted
  one(  92,   83,   0,  10, 1,  10);   // both late at the top 15, only the rising pair at c+1 = 11
  one( 181,  600,   1,  22, 0,  22);
  one( 245,  600,   1,  30, 0,  30);   // SAR all early: c+1 = 31 = the top, LEVEL(1)'s reading
  one( 600,  245,   1,  30, 1,  30);   // the same, rising alone late at the top: judged at 31
  one( 250,  900,   2,  31, 0,  31);   // c = base of SAR(2) (every trial late; the base read early at LEVEL(1))
  one( 257,  900,   2,  32, 0,  32);
  one( 401,  405,   2,  50, 0,  50);   // both pairs late at c+1 = 51: the falling pair is kept
  one( 410,  400,   2,  49, 1,  49);   // rising alone late at c+1 = 50: judged at 50
  one(1000, 2100,   3, 124, 0, 124);
  one(3000, 1016,   3, 126, 1, 126);   // rising alone late at the top 127
  one(1020, 2100,   4, 127, 0, 127);   // c = base of SAR(4)
  one(1600, 2100,   4, 199, 0, 199);
  one(2100, 1600,   4, 199, 1, 199);
  pass("15 cases, K = 0..4, falling alone / rising alone / both late at c+1, c+1 at the level's top, no code move on the polarity switch");
end
endmodule
