// tb_sleep -- SLEEP and WAKE (docs/loop-model.md, algorithm as built, 1, 2 and 7):
//  * POR clears everything (out_inv too); EN low is SLEEP (run, out_en, lock, fail low,
//    asynchronously);
//  * cold wake: E1 WAKE, E2 sets LEVEL(0)'s probe (wake_cycles = 2) with the DDCC at its nominal
//    code 1, then a whole lock, with the step counts 2*(K+1+n+1), 2*(DCC decisions + 3), 14;
//  * SLEEP keeps the codes, duty_sel, phase_sel and out_inv (the half-period choice), with ck
//    stopped and with ck running while EN is low; a lock with out_inv = 1 (duty_sel 1) and one
//    with out_inv = 1 from the half period (duty_sel 0);
//  * VALID wake: E2 goes to TRACK with the kept codes and lock low; the last TRACK decision
//    before the sleep is kept and counts as the previous one: with no drift LOCK rises on the
//    first decision, at E4 (relock_cycles = 4), and that decision holds the code; checked with
//    the last decision before the sleep late and early; with a drift of 3 steps after an early
//    last decision the first three decisions (early, the same sign) step and LOCK rises on the
//    first late one (E10), holding the code;
//  * EN dropped during a search that never locked: the next wake is cold (duty_sel 0 again);
//  * POR after a lock clears VALID: the next wake is cold.
`timescale 1ns/1ps
module tb_sleep;
`define TB_NAME "tb_sleep"
`include "tb_common.vh"

integer last, runlen, n_dll, n_dcc, K, sd, i;
reg lost, lf, lr;
reg [26:0] kept;
string notes = "";

function [26:0] keep; input dummy;
  keep = {dll_coarse, dll_fine, ddcc_coarse, ddcc_fine, duty_sel, phase_sel, out_inv};
endfunction

// sleep (ck stopped, then running with EN low), wake with VALID: E2 TRACK with the kept codes,
// lock low; returns at E2 (last, runlen kept: the last decision before the sleep counts)
task automatic sleep_wake(input string what, input integer drift);
  begin
    kept = keep(0);
    set_en(1'b0);
    cycles(8);
    if (keep(0) !== kept) die({what, ": SLEEP (ck stopped): codes, duty_sel, phase_sel or out_inv changed"});
    @(negedge clk_in); ck_free = 1'b1;
    cycles(12);
    if (state != ST_SLEEP) die({what, ": SLEEP with ck running: state left SLEEP"});
    if (keep(0) !== kept) die({what, ": SLEEP with ck running: codes, duty_sel, phase_sel or out_inv changed"});
    @(negedge clk_in); ck_free = 1'b0;
    cycles(2);
    P = P + drift;
    set_en(1'b1);
    @(posedge ck); #1;
    expect_eq({what, ": relock: state after E1"}, state, ST_WAKE);
    dec;
    expect_eq({what, ": relock: state at E2 (VALID: TRACK)"}, state, ST_TRACK);
    expect_eq({what, ": relock: lock at E2"}, lock, 0);
    expect_eq({what, ": relock: out_en at E2"}, out_en, 0);
    if (keep(0) !== kept) die({what, ": relock: codes, duty_sel, phase_sel or out_inv not the kept ones at E2"});
    runlen = 1;
  end
endtask

task automatic lock_sleep_relock(input integer h, input integer l, input reg wantds, input reg wantoi);
  integer k0;
  begin
    power_on;
    Hraw = h; Lraw = l;
    lock_cold(1'b1, 3, 1'b0);
    if (!r_br || !lock) die("bench setup: no LOCK at PHASEF's end");
    n_dll = (r_K + 1) + ((r_K == 0) ? 4 : 3 + r_K) + 1;
    n_dcc = r_ndcc + 3;
    sd = 8 * r_s + r_fd;
    expect_eq("wake_cycles", t_wake, 2);
    expect_eq($sformatf("dll_cycles (K = %0d)", r_K), t_dll - t_wake, 2 * n_dll);
    expect_eq($sformatf("dcc_cycles (%0d DCC decisions)", r_ndcc), t_dcc - t_dll, 2 * n_dcc);
    if (r_ndcc > max3(nbits(dcc_range(r_c1)))) die("more DCC decisions than max(ceil(log2(R+1)), 3)");
    expect_eq("phase_cycles", t_phase - t_dcc, 14);
    expect_eq("duty_sel", r_ds, wantds);
    expect_eq("out_inv at LOCK", out_inv, wantoi);
    expect_eq("LOCK's DLL code (q = 3: the largest early phase code P-1)", r_cf, P - 1);
    notes = {notes, $sformatf("; H=%0d L=%0d: lock in %0d cycles (wake %0d, dll %0d, dcc %0d, phase %0d), out_inv %0d",
                              h, l, t_phase, t_wake, t_dll - t_wake, t_dcc - t_dll, t_phase - t_dcc, out_inv)};
    last = 0; runlen = 0;
    do_track(6, sd, last, runlen, lost);
    if (lost || !lock) die("lock lost while dithering");

    // ---- relock, no drift, twice: the last decision before the sleep late and early ----
    for (i = 0; i < 2; i = i + 1) begin
      if (i == 1) do_track(1, sd, last, runlen, lost);   // the other sign last
      sleep_wake($sformatf("no drift, last decision %0s", last < 0 ? "late" : "early"), 0);
      k0 = code_c(0);
      do_track(1, sd, last, runlen, lost);
      if (!lock || !r_tlock) die($sformatf("relock (no drift, last %0d): no LOCK on the first decision after the wake", last));
      expect_eq("relock_cycles (LOCK rose at this ck edge after EN)", ne, 4);
      expect_eq("relock: the decision raising LOCK holds the code", code_c(0), k0);
      do_track(4, sd, last, runlen, lost);
      if (lost || !lock) die("relock: lock lost while dithering");
      expect_eq("relock: out_inv kept", out_inv, wantoi);
    end

    // ---- relock with a drift of +3 steps after an early last decision ----
    for (i = 0; i < 3 && last != 1; i = i + 1) do_track(1, sd, last, runlen, lost);
    if (last != 1) die("bench setup: no early decision while dithering");
    sleep_wake("drift +3", 3);
    k0 = code_c(0);
    while (!lock && ne < 30) do_track(1, sd, last, runlen, lost);
    if (!lock) die("relock with drift +3: no LOCK");
    expect_eq("relock with drift +3 after an early decision: LOCK at (E2 + 3 early steps + the late one)", ne, 10);
    expect_eq("relock with drift +3: the held code", code_c(0), k0 + 3);
    do_track(4, sd, last, runlen, lost);
    if (lost || !lock) die("relock with drift: lock lost while dithering");
  end
endtask

initial begin
  lock_sleep_relock( 401,  900, 0, 0);    // K = 2, duty_sel 0, no half period
  lock_sleep_relock( 900,  401, 1, 1);    // duty_sel 1: out_inv 1
  lock_sleep_relock(  77,  150, 0, 1);    // duty_sel 0, half period: out_inv 1

  // ---- POR clears VALID (and out_inv, checked by power_on): the next wake is cold ----
  set_en(1'b0);
  power_on;
  Hraw = 900; Lraw = 401;
  wake_cold;
  check_level_probe(0);
  dec; dec; dec;    // a few search decisions, never locked
  // ---- EN dropped during a search that never locked: cold again ----
  set_en(1'b0);
  cycles(4);
  wake_cold;
  check_level_probe(0);
  // and it still locks from there
  lock_cold(1'b0, 3, 1'b0);
  if (!lock) die("no LOCK after the cold restart");
  // ---- a sleep after the duty_sel = 1 lock's LEVEL: dropped in JUDGE (duty_sel already 1) ----
  set_en(1'b0);
  power_on;
  Hraw = 900; Lraw = 401;
  wake_cold; do_level(K, lf, lr);
  repeat ((K == 0) ? 4 : 3 + K) dec;
  expect_eq("bench setup: JUDGE", state, ST_JUDGE);
  expect_eq("bench setup: duty_sel 1 in JUDGE", duty_sel, 1);
  set_en(1'b0);
  cycles(4);
  wake_cold;                        // never locked: cold, duty_sel back to 0
  check_level_probe(0);
  pass({"wake 2, relock 4 cycles (no drift, last decision late and early), 10 with a drift of 3", notes});
end
endmodule
