// tb_phase -- PHASE and PHASEF (docs/loop-model.md, algorithm 6): phase_sel = 1, DDCC frozen;
// the pre-move c = r - PREMOVE at duty_sel 0 (r the DLL coarse code at the DCC lock, fl + fd
// carried into it) or c = c1 - 1 - PREMOVE at duty_sel 1 (c1 the first-lock code); when c < 8,
// c += (2r + INS2)/2 (half a period) and the half-period flag: out_inv = duty_sel XOR half from
// the pre-move on (kept in TRACK); both sides of the c < 8 boundary for both polarities; the
// 4-bit coarse search over c-8..c+7 on the rising pair's sampled DFF, the 3-bit fine search on its
// sense amplifier; LOCK (with out_en) when the coarse result is bracketed, the code then P-1
// (the largest early code); phase_cycles = 14.  At an end of the range: TRACK without LOCK, LOCK
// rises when two consecutive TRACK decisions differ; VALID comes with LOCK (a sleep before it
// wakes cold, a sleep after it relocks).
`timescale 1ns/1ps
module tb_phase;
`define TB_NAME "tb_phase"
`include "tb_common.vh"

integer last, runlen;
reg lost;
// wantc: the pre-move point c written out by hand for the case; wanthalf, wantoi: the
// half-period flag and out_inv
task automatic one(input integer h, input integer l, input integer poff, input reg wantds, input integer wantc,
                   input reg wanthalf, input reg wantoi, input reg wantbr);
  integer i;
  string id;
  begin
    id = $sformatf("H=%0d L=%0d P=8c%0s%0d", h, l, poff < 0 ? "" : "+", poff);
    power_on;
    Hraw = h; Lraw = l;
    lock_cold(1'b1, poff, 1'b0);
    expect_eq({id, ": duty_sel"}, r_ds, wantds);
    expect_eq($sformatf("%s: pre-move point c (c1 %0d, DCC-lock code %0d = coarse %0d)", id, r_c1, r_cd, r_cd >> 3), r_pc, wantc);
    expect_eq({id, ": half-period choice (bench's formula)"}, r_half, wanthalf);
    expect_eq({id, ": out_inv"}, out_inv, wantoi);
    expect_eq({id, ": phase_cycles"}, t_phase - t_dcc, 14);
    expect_eq({id, ": bracketed"}, r_br, wantbr);
    last = 0; runlen = 0;
    if (r_br) expect_eq($sformatf("%s: LOCK's code = P-1, P = %0d", id, P), r_cf, P - 1);
    else begin
      // TRACK without LOCK: LOCK must rise once two consecutive decisions differ
      for (i = 0; i < 7 && !lock; i = i + 1) do_track(1, 8 * r_s + r_fd, last, runlen, lost);
      if (!lock) die({id, ": no LOCK in TRACK after an unbracketed phase search"});
      expect_eq({id, ": LOCK in TRACK: code P or P-1"}, (code_c(0) == P) || (code_c(0) == P - 1), 1);
    end
    do_track(6, 8 * r_s + r_fd, last, runlen, lost);
    if (lost || !lock) die({id, ": lock lost while dithering"});
    expect_eq({id, ": out_inv kept in TRACK"}, out_inv, wantoi);
    // VALID came with LOCK: a sleep now relocks (E2: TRACK, the codes and out_inv kept)
    set_en(1'b0);
    cycles(8);
    set_en(1'b1);
    dec;
    expect_eq({id, ": after LOCK, sleep and wake: TRACK at E2 (VALID)"}, state, ST_TRACK);
    expect_eq({id, ": relock: out_inv kept over the sleep"}, out_inv, wantoi);
    expect_eq({id, ": relock: duty_sel kept over the sleep"}, duty_sel, wantds);
    set_en(1'b0);
  end
endtask

integer K;
reg lf, lr;
initial begin
  //   H     L   P-8c ds   c  half out_inv br
  one( 400,  726,   3, 0,  54, 0, 0, 1);   // duty_sel 0: r = 70 (fl 7 + fd 3 carried: 8*69 + 10), c = 70-16
  one( 400,  726, -24, 0,  54, 0, 0, 1);   // P a multiple of 8: fine result 7
  one( 900,  401, -21, 1,  34, 0, 1, 1);   // duty_sel 1: c = c1 - 1 - 16 = 51 - 17
  one(  73,  314,   5, 0,   8, 0, 0, 1);   // duty_sel 0, r = 24: c = 8, no half period
  one(  66,  307,   5, 0,  31, 1, 1, 1);   // duty_sel 0, r = 23: c = 7 -> + (46+3)/2 = 31, out_inv 1
  one(  77,  150,   5, 0,  13, 1, 1, 1);   // duty_sel 0, r = 14: c = -2 + 15
  one( 185,  195,   1, 1,   8, 0, 1, 1);   // duty_sel 1, c1 = 25: c = 8, out_inv = duty_sel
  one( 177,  188,   1, 1,  31, 1, 0, 1);   // duty_sel 1, c1 = 24: c = 7 -> + (46+3)/2, out_inv 0
  one( 150,   77,   5, 1,   8, 1, 0, 1);   // duty_sel 1, c1 = 10: c = -7 + (28+3)/2
  one( 400,  726,  67, 0,  54, 0, 0, 0);   // P above c+7: coarse result at the top end
  one( 400,  726, -66, 0,  54, 0, 0, 0);   // P below c-8: coarse result at the bottom end
  one( 177,  188,  67, 1,  31, 1, 0, 0);   // half period, unbracketed

  // ---- unbracketed and slept before LOCK: VALID still 0, the wake is cold ----
  power_on;
  Hraw = 400; Lraw = 726;
  lock_cold(1'b1, 67, 1'b0);
  if (r_br || lock) die("bench setup: the search was bracketed");
  set_en(1'b0);
  cycles(8);
  wake_cold;
  check_level_probe(0);
  expect_eq("unbracketed, slept before LOCK: duty_sel cleared by the cold path", duty_sel, 0);
  pass("12 cases: duty_sel 0/1, half period on both sides of c = 8, out_inv, bracketed and unbracketed, VALID with LOCK");
end
endmodule
