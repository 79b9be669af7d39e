// tb_alg1 -- ALG = 1, the counter-only baseline (docs/loop-model.md, ports: "1 = counter-only
// baseline"; the bench's reading: it counts instead of LEVEL/SAR and goes through the same
// JUDGE).  From a cold wake the DLL coarse code starts at 0 at E2 and goes up by one tap per
// decision, with the DDCC at its nominal code 1, phase_sel 0, duty_sel 0 and the sampled DFFs,
// while both pairs read early; the first decision that reads either pair late (code c+1, the
// smallest late code) ends the count, and the same JUDGE as the design's follows: the polarity
// from the DFF readings at c+1 (rising alone: duty_sel 1, the same code), one decision at c+1 on
// the falling sense amplifier, late keeps c, early takes c+1, then DCC with c1 (its first
// probe's feed-forward code checks c1).  DLL decisions: (c+2) counting + 1 judgement.  Checked
// for the falling pair, the rising pair, both late at c+1 and a judgement forced early.  The
// rest of the lock (DCC, PHASE) is run through the design's checks too and reported.
`timescale 1ns/1ps
module tb_alg1;
`define TB_NAME "tb_alg1"
`define TB_ALG 1
`include "tb_common.vh"

string notes = "";
task automatic one(input integer h, input integer l, input reg [1:0] jovr, input string what,
                   input integer wantc, input reg wantds, input integer wantc1);
  integer n, k, c, c1, jc, s, fd, fl, cd, pc, cf;
  reg stopped, sf, sr, ds, half, br, fok;
  begin
    power_on;
    Hraw = h; Lraw = l;
    wake_cold;
    n = 0; stopped = 0; k = 0;
    while (!stopped) begin
      if (n > 260) die({what, ": no late pair after 260 decisions"});
      expect_eq($sformatf("%s: counting, decision %0d: DLL code (one tap per decision from 0)", what, n), code_c(0), 8 * n);
      expect_eq($sformatf("%s: counting, decision %0d: DDCC code (nominal 1)", what, n), code_s(0), DDCC_NOM);
      expect_eq($sformatf("%s: counting, decision %0d: phase_sel", what, n), phase_sel, 0);
      expect_eq($sformatf("%s: counting, decision %0d: duty_sel", what, n), duty_sel, 0);
      expect_eq($sformatf("%s: counting, decision %0d: fine_fall (sampled DFF)", what, n), fine_fall, 0);
      expect_eq($sformatf("%s: counting, decision %0d: fine_rise (sampled DFF)", what, n), fine_rise, 0);
      if (lock || fail || state == ST_JUDGE || state >= ST_DCC)
        die($sformatf("%s: counting, decision %0d: state %0d / lock / fail", what, n, state));
      k = code_c(0) / 8;
      dec;
      n = n + 1;
      if (u_fall || u_rise) begin stopped = 1; sf = u_fall; sr = u_rise; end
    end
    c = k - 1;
    expect_eq({what, ": the count's result c (largest code with both early)"}, c, wantc);
    ds = sr && !sf; jc = c + 1;
    expect_eq({what, ": JUDGE after the count: state"}, state, ST_JUDGE);
    expect_eq({what, ": JUDGE: duty_sel"}, duty_sel, ds);
    expect_eq({what, ": JUDGE: duty_sel as expected"}, ds, wantds);
    expect_eq({what, ": JUDGE: dll_coarse c+1 (the same code in either polarity)"}, dll_coarse, jc);
    expect_eq({what, ": JUDGE: dll_fine"}, dll_fine, 0);
    expect_eq({what, ": JUDGE: DDCC (nominal 1)"}, code_s(0), DDCC_NOM);
    expect_eq({what, ": JUDGE: fine_fall (sense amplifier)"}, fine_fall, 1);
    ovr_fall = jovr;
    dec;
    ovr_fall = 2'b00;
    c1 = u_fall ? c : c + 1;
    expect_eq({what, ": c1"}, c1, wantc1);
    expect_eq({what, ": after JUDGE: state DCC"}, state, ST_DCC);
    expect_eq({what, ": dll_cycles = 2*((c+2) + 1)"}, ne - 2, 2 * ((c + 2) + 1));
    check_dcc_first(what, c1);
    // the rest, through the design's checks
    do_dcc(c1, ds, 1'b0, 0, s, fd, fl, fok);
    if (!fok) die({what, ": FINE's check failed"});
    cd = 8 * (c1 + s - 1) + fl + fd;
    pc = premove_c(ds, c1, cd >> 3); half = premove_half(ds, c1, cd >> 3);
    P = 8 * pc + 3;
    do_phase(pc, ds, half, 8 * s + fd, 0, cf, br);
    if (!br || !lock) die({what, ": no LOCK after DCC and PHASE"});
    notes = {notes, $sformatf("; %s: c1 %0d in %0d DLL decisions, LOCK", what, c1, n + 1)};
    set_en(1'b0);
  end
endtask

initial begin
  //    H     L   jovr                            c ds  c1
  one(  83,  300, 2'b00, "falling",                10, 0, 10);
  one( 300,   83, 2'b00, "rising",                 10, 1, 10);
  one( 401,  405, 2'b00, "both late at c+1",       50, 0, 50);
  one( 410,  400, 2'b00, "rising alone at c+1",    49, 1, 49);
  one( 401,  900, 2'b10, "judgement forced early", 50, 0, 51);
  pass({"counting one tap per decision from 0 to the first late pair, then the same JUDGE", notes});
end
endmodule
