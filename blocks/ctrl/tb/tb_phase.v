// tb_phase -- PHASE and PHASEF (docs/loop-model.md, algorithm 6 and the fine searches' checks):
//  * phase_sel = 1, DDCC frozen; the pre-move c = r - PREMOVE at duty_sel 0 (r the DLL coarse
//    code at the DCC lock, fl + fd carried into it) or c = c1 - PREMOVE at duty_sel 1 (c1 the
//    first-lock code); when c < 8, c += (2r + INS2)/2 (half a period) and the half-period flag:
//    out_inv = duty_sel XOR half from the pre-move on (kept in TRACK); both sides of the c < 8
//    boundary for both polarities;
//  * the 4-bit coarse search over c-8..c+7 on the rising pair's sampled DFF; PHASEF, the checked
//    fine tree on its sense amplifier (trials 4; 2/6; 3/5 or the checks 8cb-6 / 8cb+12);
//  * LOCK (with out_en) when the coarse result is bracketed and the check (if any) passed; the
//    code then 8cb + result, or after a passed check on the check's side: 8(cb-1)+7 or 8(cb+1)
//    (every fine offset q of the target above 8cb, 1..8, and with the DFF's window hiding the
//    side: q = 12 and q = -3);
//  * no LOCK: the coarse result at an end of its range (check passed or failed), a failed check
//    after a bracketed coarse search (the target moved after the coarse search: +10, +16, -9,
//    -16 fine steps; or a DFF window of 6 hiding q = 13); then TRACK without LOCK: LOCK rises on
//    the first decision that differs from the previous one and holds the code;
//  * phase_cycles = 14; VALID comes with LOCK (a sleep before it wakes cold, a sleep after it
//    relocks, LOCK again on the first decision after the wake: the last one before the sleep is
//    kept).
// Per case, written out by hand: duty_sel, c, half, out_inv, bracketed, LOCK at PHASEF's end, the
// code then (-1: no LOCK, not given) and PHASEF's trials.
`timescale 1ns/1ps
module tb_phase;
`define TB_NAME "tb_phase"
`define TB_MAXCYC 40000
`include "tb_common.vh"

integer last, runlen, ncase = 0, nnolock = 0;
reg lost;
task automatic one(input integer h, input integer l, input integer poff, input integer pshift, input integer pw,
                   input reg wantds, input integer wantc, input reg wanthalf, input reg wantoi, input reg wantbr,
                   input reg wantlk, input integer wantcode, input string wtr);
  integer i, sd, k0;
  reg fok, judged;
  string id;
  begin
    id = $sformatf("H=%0d L=%0d P=8c%0s%0d shift %0d dffw %0d", h, l, poff < 0 ? "" : "+", poff, pshift, pw);
    power_on;
    Hraw = h; Lraw = l;
    // lock_cold with the PHASE step's options
    wake_cold;
    do_level(r_K, r_lf, r_lr);
    do_sar(r_K, r_lf, r_lr, 2'b00, 1'b1, r_c, r_ds, r_c1, judged);
    if (!judged) die({id, ": bench setup: judgement failed"});
    do_dcc(r_c1, r_ds, 1'b0, 0, r_s, r_fd, r_fl, fok);
    if (!fok) die({id, ": bench setup: FINE's check failed"});
    t_dcc = ne;
    r_cd = 8 * (r_c1 + r_s - 1) + r_fl + r_fd;
    r_pc = premove_c(r_ds, r_c1, r_cd >> 3);
    r_half = premove_half(r_ds, r_c1, r_cd >> 3);
    P = 8 * r_pc + poff;
    dffw_ph = pw;
    sd = 8 * r_s + r_fd;
    do_phase(r_pc, r_ds, r_half, sd, pshift, r_cf, r_br);
    t_phase = ne;
    expect_eq({id, ": duty_sel"}, r_ds, wantds);
    expect_eq($sformatf("%s: pre-move point c (c1 %0d, DCC-lock code %0d = coarse %0d)", id, r_c1, r_cd, r_cd >> 3), r_pc, wantc);
    expect_eq({id, ": half-period choice (bench's formula)"}, r_half, wanthalf);
    expect_eq({id, ": out_inv"}, out_inv, wantoi);
    expect_eq({id, ": phase_cycles"}, t_phase - t_dcc, 14);
    expect_eq({id, ": bracketed"}, r_br, wantbr);
    expect_eq({id, ": LOCK at PHASEF's end"}, lock, wantlk);
    if (r_ptrials != wtr) die($sformatf("%s: PHASEF trials %s, expected %s", id, r_ptrials, wtr));
    if (wantlk) expect_eq($sformatf("%s: LOCK's code (P = %0d)", id, P), r_cf, wantcode);
    last = 0; runlen = 0;
    if (!wantlk) begin
      nnolock = nnolock + 1;
      // TRACK without LOCK: the target put one decision from the code, on the side of PHASEF's
      // last reading (so the first TRACK decision has its sign whatever counts as previous):
      // the 2nd decision differs, raises LOCK and holds the code
      P = r_plast ? code_c(0) : code_c(0) + 1;
      k0 = code_c(0);
      do_track(1, sd, last, runlen, lost);
      if (lock) die({id, ": LOCK on the first TRACK decision after PHASEF without LOCK"});
      do_track(1, sd, last, runlen, lost);
      if (!lock || !r_tlock) die({id, ": no LOCK on the first differing TRACK decision after an unlocked PHASEF"});
      expect_eq({id, ": the held code at LOCK"}, r_tlock_code, r_plast ? k0 - 1 : k0 + 1);
    end
    do_track(6, sd, last, runlen, lost);
    if (lost || !lock) die({id, ": lock lost while dithering"});
    expect_eq({id, ": out_inv kept in TRACK"}, out_inv, wantoi);
    // VALID came with LOCK: a sleep now relocks (E2: TRACK, the codes and out_inv kept), LOCK on
    // the first decision (the last one before the sleep kept, no drift: E4)
    set_en(1'b0);
    cycles(8);
    set_en(1'b1);
    dec;
    expect_eq({id, ": after LOCK, sleep and wake: TRACK at E2 (VALID)"}, state, ST_TRACK);
    expect_eq({id, ": relock: out_inv kept over the sleep"}, out_inv, wantoi);
    expect_eq({id, ": relock: duty_sel kept over the sleep"}, duty_sel, wantds);
    expect_eq({id, ": relock: lock low at E2"}, lock, 0);
    do_track(1, sd, last, runlen, lost);
    if (!lock) die({id, ": relock with no drift: no LOCK on the first decision after the wake"});
    expect_eq({id, ": relock_cycles"}, ne, 4);
    set_en(1'b0);
    ncase = ncase + 1;
  end
endtask

initial begin
  //     H     L  P-8c shift dffw ds   c  half oi br lk  code  PHASEF trials
  one(  400,  726,   3,   0,  0,  0,  54, 0, 0, 1, 1,  434, "4,2,3");   // duty_sel 0: r = 70, c = 70-16; q = 3: P-1
  one(  400,  726,   4,   0,  0,  0,  54, 0, 0, 1, 1,  435, "4,2,3");   // q = 4: P-1
  one(  400,  726,   5,   0,  0,  0,  54, 0, 0, 1, 1,  436, "4,6,5");   // q = 5: P-1
  one(  400,  726,   6,   0,  0,  0,  54, 0, 0, 1, 1,  437, "4,6,5");   // q = 6: P-1
  one(  400,  726,   1,   0,  0,  0,  54, 0, 0, 1, 1,  431, "4,2,-6");  // q = 1: check below passed, 8(cb-1)+7
  one(  400,  726,   2,   0,  0,  0,  54, 0, 0, 1, 1,  431, "4,2,-6");  // q = 2: the same code
  one(  400,  726,   7,   0,  0,  0,  54, 0, 0, 1, 1,  440, "4,6,12");  // q = 7: check above passed, 8(cb+1)
  one(  400,  726, -24,   0,  0,  0,  54, 0, 0, 1, 1,  408, "4,6,12");  // q = 8 (P a multiple of 8): 8(cb+1) = P
  one(  400,  726, -47,   0,  0,  0,  54, 0, 0, 1, 1,  383, "4,2,-6");  // low in the coarse range (cb = c-6)
  one(  400,  726,  50,   0,  0,  0,  54, 0, 0, 1, 1,  479, "4,2,-6");  // high in the coarse range (cb = c+6)
  one(  900,  401, -21,   0,  0,  1,  34, 0, 1, 1, 1,  250, "4,2,3");   // duty_sel 1: c = c1 - 16 = 50 - 16
  one(  190,  200,   5,   0,  0,  0,   8, 0, 0, 1, 1,   68, "4,6,5");   // duty_sel 0, r = 24: c = 8, no half period
  one(  182,  192,   5,   0,  0,  0,  31, 1, 1, 1, 1,  252, "4,6,5");   // duty_sel 0, r = 23: c = 7 + (46+3)/2 = 31, out_inv 1
  one(   77,  150,   5,   0,  0,  0,  13, 1, 1, 1, 1,  108, "4,6,5");   // duty_sel 0, r = 14: c = -2 + 15
  one(  250,  200,   1,   0,  0,  1,   8, 0, 1, 1, 1,   63, "4,2,-6");  // duty_sel 1, c1 = 24: c = 8, out_inv = duty_sel
  one(  200,  190,   1,   0,  0,  1,  32, 1, 0, 1, 1,  255, "4,2,-6");  // duty_sel 1, c1 = 23: c = 7 + (48+3)/2, out_inv 0
  one(  150,   77,   5,   0,  0,  1,   8, 1, 0, 1, 1,   68, "4,6,5");   // duty_sel 1, c1 = 9: c = -7 + (28+3)/2
  // the DFF's window hides the side by up to half a tap: the check still passes
  one(  400,  726,  12,   0,  4,  0,  54, 0, 0, 1, 1,  440, "4,6,12");  // q = 12: 8(cb+1)
  one(  400,  726,  -3,   0, -4,  0,  54, 0, 0, 1, 1,  431, "4,2,-6");  // q = -3: 8(cb-1)+7
  // the target moved after the coarse search: within the checks, LOCK
  one(  400,  726,   3,   9,  0,  0,  54, 0, 0, 1, 1,  440, "4,6,12");  // q = 12
  one(  400,  726,   3,  -6,  0,  0,  54, 0, 0, 1, 1,  431, "4,2,-6");  // q = -3
  // ... beyond it: the check fails, no LOCK although bracketed
  one(  400,  726,   3,  10,  0,  0,  54, 0, 0, 1, 0,   -1, "4,6,12");  // q = 13
  one(  400,  726,   3,  16,  0,  0,  54, 0, 0, 1, 0,   -1, "4,6,12");  // q = 19
  one(  400,  726,   3,  -7,  0,  0,  54, 0, 0, 1, 1,  431, "4,2,-6");  // q = -4
  one(  400,  726,   3,  -8,  0,  0,  54, 0, 0, 1, 1,  431, "4,2,-6");  // q = -5: just inside the check below
  one(  400,  726,   3,  -9,  0,  0,  54, 0, 0, 1, 0,   -1, "4,2,-6");  // q = -6: at the check below, fails
  one(  400,  726,   3, -16,  0,  0,  54, 0, 0, 1, 0,   -1, "4,2,-6");  // q = -13
  one(  900,  401, -21,  12,  0,  1,  34, 0, 1, 1, 0,   -1, "4,6,12");  // duty_sel 1, q = 15
  one(  400,  726,  13,   0,  6,  0,  54, 0, 0, 1, 0,   -1, "4,6,12");  // DFF window 6 hid q = 13
  // unbracketed: no LOCK, whether the check passes or fails
  one(  400,  726,  67,   0,  0,  0,  54, 0, 0, 0, 0,   -1, "4,6,12");  // P just above c+8: top end, check passed
  one(  400,  726,  80,   0,  0,  0,  54, 0, 0, 0, 0,   -1, "4,6,12");  // top end, check failed
  one(  400,  726, -66,   0,  0,  0,  54, 0, 0, 0, 0,   -1, "4,2,-6");  // P just below c-8: bottom end, check passed
  one(  400,  726, -80,   0,  0,  0,  54, 0, 0, 0, 0,   -1, "4,2,-6");  // bottom end, check failed
  one(  200,  190,  80,   0,  0,  1,  32, 1, 0, 0, 0,   -1, "4,6,12");  // half period, unbracketed

  // ---- no LOCK and slept before LOCK: VALID still 0, the wake is cold ----
  power_on;
  Hraw = 400; Lraw = 726;
  lock_cold(1'b1, 80, 1'b0);
  if (r_br || lock) die("bench setup: the search was bracketed");
  set_en(1'b0);
  cycles(8);
  wake_cold;
  check_level_probe(0);
  expect_eq("no LOCK, slept before LOCK: duty_sel cleared by the cold path", duty_sel, 0);
  pass($sformatf("%0d cases (%0d without LOCK at PHASEF's end): duty_sel 0/1, half period on both sides of c = 8, out_inv, every fine offset, both check sides passed and failed, unbracketed, LOCK in TRACK holds the code, VALID with LOCK, relock on the first decision",
                 ncase, nnolock));
end
endmodule
