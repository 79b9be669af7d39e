// tb_dcc -- DCC and FINE (docs/loop-model.md, algorithm 5 and the fine searches' checks):
//  * the range R = c1 + c1/4 + 3 (at most 127); a binary search of the DDCC coarse code s over
//    0..R probing (lo+hi+1)/2 (the first probe half the range) on the rising pair's sampled DFF
//    (late: hi = trial-1, else lo = trial) until lo = hi; the DLL fed forward at every trial,
//    C = 8*(c1 + s_trial - 1) + fl;
//  * the plain 3-bit DLL fine search fl (0..7) on the falling pair's sense amplifier in the DCC's
//    last 3 decisions, starting with the first probe whose coarse range has hi - lo <= 7 (at once
//    when R <= 7): DCC decisions = (decisions to reach a range of 8 codes) + 3, at most
//    max(ceil(log2(R+1)), 3);
//  * FINE: 3 decisions of the checked tree on the DDCC fine code (rising sense amplifier), trials
//    4; 2/6; 3/5 or the checks 8s-6 (after late, late: must read early) / 8s+12 (after early,
//    early: must read late), DLL C = 8*(c1-1) + S + fl; results 2..5, a passed check 1 or 7;
//    a failed check restarts from the cold path (LEVEL(0)'s probe, DDCC nominal, duty_sel 0);
//  * dcc_cycles = 2*(DCC decisions + 3).
// Per case, written out by hand: c1, duty_sel, R, its bit count, the DCC decisions, s, fl, the
// FINE result (-1: the check fails) and its trials.  Independent checks of the end point: fl =
// Heff - 8c1 - 1 (clamped to 0..7: the falling pair's residual, the DDCC's nominal tap taken
// back), and the FINE result from the rising pair's smallest late fine offset q above 8s
// (late iff 2S >= Leff + 16 - 8c1 - fl): q <= -6 fails, -5..2 -> 1, 3 -> 2, 4 -> 3, 5 -> 4,
// 6 -> 5, 7..12 -> 7, >= 13 fails.  Natural cases fail the check only when the target lies
// beyond the DDCC's range (s = R).
// Planted cases: an ideal rising detector whose DDCC target is 8s + off from FINE's first probe
// on: off = -40 and +60 (far from the coarse result) and -6 / +13 (just beyond the check) must
// restart the search (which then locks on the natural detector); -5 .. +12 (within the tap or
// the checks) must not: results 1, 1.., 2, 3, 4, 5, 7.., and PHASE follows.
`timescale 1ns/1ps
module tb_dcc;
`define TB_NAME "tb_dcc"
`define TB_MAXCYC 40000
`include "tb_common.vh"

string notes = "";
integer nrestart = 0, nplant = 0;

// the FINE result of the checked tree when the rising pair's smallest late offset is q (-1: fail)
function integer tree_from_q(input integer q);
  tree_from_q = (q <= -6) ? -1 : (q <= 2) ? 1 : (q == 3) ? 2 : (q == 4) ? 3 : (q == 5) ? 4 : (q == 6) ? 5 :
                (q <= 12) ? 7 : -1;
endfunction
function integer ceil2(input integer x);  // ceil(x/2) for any sign
  ceil2 = (x >= 0) ? (x + 1) / 2 : -((-x) / 2);
endfunction

task automatic one(input integer h, input integer l, input integer wc1, input reg wds, input integer wR,
                   input integer wnb, input integer wnd, input integer ws, input integer wfl, input integer wfd,
                   input string wtr);
  integer K, c, c1, s, fd, fl, heff, leff, q, flx, t0;
  reg ds, judged, lf, lr, ok;
  string id;
  begin
    id = $sformatf("H=%0d L=%0d", h, l);
    power_on;
    Hraw = h; Lraw = l;
    wake_cold; do_level(K, lf, lr);
    do_sar(K, lf, lr, 2'b00, 1'b1, c, ds, c1, judged);
    if (!judged) die({id, ": bench setup: judgement failed"});
    expect_eq({id, ": c1"}, c1, wc1);
    expect_eq({id, ": duty_sel"}, ds, wds);
    expect_eq({id, ": R (bench's formula)"}, dcc_range(c1), wR);
    expect_eq({id, ": bits of R (bench's formula)"}, nbits(dcc_range(c1)), wnb);
    t0 = ne;
    do_dcc(c1, ds, 1'b0, 0, s, fd, fl, ok);
    expect_eq({id, ": DCC decisions"}, r_ndcc, wnd);
    expect_eq({id, ": DDCC coarse s"}, s, ws);
    expect_eq({id, ": DLL fine offset fl"}, fl, wfl);
    if (r_ftrials != wtr) die($sformatf("%s: FINE trials %s, expected %s", id, r_ftrials, wtr));
    expect_eq({id, ": FINE result (-1: failed check)"}, ok ? fd : -1, wfd);
    heff = ds ? l : h; leff = ds ? h : l;
    flx = heff - 8 * c1 - 1; flx = flx < 0 ? 0 : flx > 7 ? 7 : flx;
    expect_eq({id, ": fl = Heff - 8c1 - 1 (clamped)"}, fl, flx);
    q = ceil2(leff + 16 - 8 * c1 - fl) - 8 * s;
    expect_eq($sformatf("%s: FINE result from the rising pair's smallest late offset q = %0d", id, q), ok ? fd : -1, tree_from_q(q));
    if (ok) begin
      expect_eq({id, ": dcc_cycles"}, ne - t0, 2 * (wnd + 3));
      // PHASE's first probe follows (the DDCC frozen at 8s + fd)
      expect_eq({id, ": after FINE: DDCC code"}, code_s(0), 8 * s + fd);
    end else begin
      if (ws != wR) die({id, ": bench table: a natural check failure away from s = R"});
      nrestart = nrestart + 1;
    end
    notes = {notes, $sformatf(" %0d/%0d", wnd, max3(wnb))};
    set_en(1'b0);
  end
endtask

// planted DDCC target 8s + off during FINE
task automatic plant(input integer h, input integer l, input integer off, input integer wfd, input string wtr);
  integer K, c, c1, s, fd, fl;
  reg ds, judged, lf, lr, ok;
  string id;
  begin
    id = $sformatf("H=%0d L=%0d planted DDCC target 8s%0s%0d", h, l, off < 0 ? "" : "+", off);
    power_on;
    Hraw = h; Lraw = l;
    wake_cold; do_level(K, lf, lr);
    do_sar(K, lf, lr, 2'b00, 1'b1, c, ds, c1, judged);
    if (!judged) die({id, ": bench setup: judgement failed"});
    do_dcc(c1, ds, 1'b1, off, s, fd, fl, ok);
    if (r_ftrials != wtr) die($sformatf("%s: FINE trials %s, expected %s", id, r_ftrials, wtr));
    expect_eq({id, ": FINE result (-1: failed check, restart)"}, ok ? fd : -1, wfd);
    if (ok) begin
      expect_eq({id, ": after FINE: state PHASE"}, state, ST_PHASE);
      expect_eq({id, ": after FINE: DDCC code 8s + result"}, code_s(0), 8 * s + fd);
    end else begin
      // restarted from the cold path (checked by do_dcc); with the natural detector it locks
      lock_cold(1'b0, 3, 1'b0);
      if (!lock) die({id, ": no LOCK after the restart"});
      nrestart = nrestart + 1;
    end
    nplant = nplant + 1;
    set_en(1'b0);
  end
endtask

initial begin
  //    H     L     c1 ds   R nb nd   s fl  fd  FINE trials
  one(    3,   43,    0, 0,   3, 2, 3,   3, 2,  4, "4,6,5");   // R = 3: fl from the first probe
  one(    3,   12,    0, 0,   3, 2, 3,   1, 2,  4, "4,6,5");
  one(   20,   30,    2, 0,   5, 3, 3,   1, 3,  5, "4,6,5");
  one(   20,   67,    2, 0,   5, 3, 3,   4, 3,  1, "4,2,-6");  // check below passed
  one(   20,  104,    2, 0,   5, 3, 3,   5, 3,  7, "4,6,12");  // check above passed, s = R
  one(   20,  141,    2, 0,   5, 3, 3,   5, 3, -1, "4,6,12");  // s = R, target beyond: check fails, restart
  one(   27,  111,    3, 0,   6, 3, 3,   6, 2,  2, "4,2,3");
  one(   34,  118,    4, 0,   8, 4, 4,   6, 1,  2, "4,2,3");   // R = 8: fl from the 2nd decision
  one(   41,   88,    5, 0,   9, 4, 4,   3, 0,  7, "4,6,12");
  one(   83,  100,   10, 0,  15, 4, 4,   2, 2,  1, "4,2,-6");
  one(   92,   92,   11, 0,  16, 5, 4,   1, 3,  1, "4,2,-6");  // 50 %: late first probe, 4 decisions of 5 bits
  one(   89,   89,   11, 0,  16, 5, 4,   0, 0,  7, "4,6,12");  // s = 0
  one(   90,  211,   11, 0,  16, 5, 5,   8, 1,  4, "4,6,5");
  one(  132,  475,   16, 0,  23, 5, 5,  22, 3,  3, "4,2,3");
  one(  181,  190,   22, 0,  30, 5, 5,   1, 4,  4, "4,6,5");
  one(  195,  686,   24, 0,  33, 6, 6,  31, 2,  5, "4,6,5");
  one(  400,  726,   49, 0,  64, 7, 6,  21, 7,  3, "4,2,3");   // 7 bits, converged after 6 decisions
  one(  726,  400,   49, 1,  64, 7, 6,  21, 7,  3, "4,2,3");   // the same with the input inverted
  one(  900,  401,   50, 1,  65, 7, 7,  32, 0,  1, "4,2,-6");
  one(  600,  253,   31, 1,  41, 6, 6,  22, 4,  5, "4,6,5");
  one(  412, 1088,   51, 0,  66, 7, 7,  43, 3,  2, "4,2,3");
  one(  805, 1500,  100, 0, 127, 7, 7,  44, 4,  3, "4,2,3");   // R capped at 127: first probe 64
  one(  800, 1500,   99, 0, 126, 7, 7,  44, 7,  7, "4,6,12");
  one(  398, 1444,   49, 0,  64, 7, 7,  64, 5, -1, "4,6,12");  // s = R, beyond: restart
  one( 1444,  398,   49, 1,  64, 7, 7,  64, 5, -1, "4,6,12");  // the same inverted

  // planted DDCC targets during FINE (duty_sel 0 and 1)
  //      H     L    off  fd  trials
  plant( 400,  726, -40, -1, "4,2,-6");    // far below: the check reads late, restart
  plant( 400,  726,  -6, -1, "4,2,-6");    // at the check (the coarse code below, fine 2): fails
  plant( 400,  726,  -5,  1, "4,2,-6");    // just inside the check: passes, result 1
  plant( 400,  726,  -3,  1, "4,2,-6");
  plant( 400,  726,   0,  1, "4,2,-6");
  plant( 400,  726,   2,  1, "4,2,-6");
  plant( 400,  726,   3,  2, "4,2,3");
  plant( 400,  726,   4,  3, "4,2,3");
  plant( 400,  726,   5,  4, "4,6,5");
  plant( 400,  726,   6,  5, "4,6,5");
  plant( 400,  726,   7,  7, "4,6,12");
  plant( 400,  726,  12,  7, "4,6,12");    // half a tap above the next code: passes, result 7
  plant( 400,  726,  13, -1, "4,6,12");    // just beyond: fails
  plant( 400,  726,  60, -1, "4,6,12");    // far above: fails
  plant( 900,  401, -40, -1, "4,2,-6");
  plant( 900,  401,  -3,  1, "4,2,-6");
  plant( 900,  401,  12,  7, "4,6,12");
  plant( 900,  401,  60, -1, "4,6,12");
  pass($sformatf("25 cases, R = 3..127, duty_sel 0 and 1, s = 0 and s = R, FINE results 1..5 and 7; %0d planted FINE targets; %0d restarts after a failed check; DCC decisions / max(bits,3):%s",
                 nplant, nrestart, notes));
end
endmodule
