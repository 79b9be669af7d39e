// tb_dcc -- DCC and FINE (docs/loop-model.md, algorithm 5): the range R = c1 + c1/4 + 3 (at
// most 127); a binary search of the DDCC coarse code s over 0..R probing (lo+hi+1)/2 (the first
// probe half the range) on the rising pair's sampled DFF (late: hi = trial-1, else lo = trial),
// until lo = hi; the DLL fed forward at every trial, C = 8*(c1 + s_trial - 1) + fl; the 3-bit
// DLL fine search fl on the falling pair's sense amplifier in the first 3 DCC decisions;
// max(search, 3) DCC decisions, at most max(ceil(log2(R+1)), 3) (the search stops when lo = hi:
// on a path with late readings that is before ceil(log2(R+1)) probes); then FINE: the 3-bit DDCC
// fine search fd on the rising sense amplifier, C = 8*(c1+s-1) + fl + fd.
// Per case, written out by hand: c1, duty_sel, R, its bit count, the DCC decisions, s, fl, fd.
// Independent checks of the end point: fl = Heff - 8(c1-1) - 1 (the falling pair's residual
// with the DDCC's nominal tap taken back), fd the largest code with the rising pair early, and
// for 0 < s < R the rising residual r = Leff - 16s - 8(c1-1) - fl in 1..20 (one coarse DDCC step
// of 16, plus at most 4 from an fl trial bit).  dcc_cycles = 2*(DCC decisions + 3).
`timescale 1ns/1ps
module tb_dcc;
`define TB_NAME "tb_dcc"
`include "tb_common.vh"

string notes = "";
task automatic one(input integer h, input integer l, input integer wc1, input reg wds, input integer wR,
                   input integer wnb, input integer wnd, input integer ws, input integer wfl, input integer wfd);
  integer K, c, c1, s, fd, fl, heff, leff, r, fdx, t0;
  reg ds, judged, lf, lr;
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
    do_dcc(c1, ds, s, fd, fl);
    expect_eq({id, ": DCC decisions"}, r_ndcc, wnd);
    expect_eq({id, ": dcc_cycles"}, ne - t0, 2 * (wnd + 3));
    expect_eq({id, ": DDCC coarse s"}, s, ws);
    expect_eq({id, ": DLL fine offset fl"}, fl, wfl);
    expect_eq({id, ": DDCC fine fd"}, fd, wfd);
    heff = ds ? l : h; leff = ds ? h : l;
    expect_eq({id, ": fl = Heff - 8(c1-1) - 1"}, fl, heff - 8 * (c1 - 1) - 1);
    r = leff - 16 * s - 8 * (c1 - 1) - fl;
    fdx = (r <= 0) ? 0 : ((r + 1) / 2 - 1 > 7 ? 7 : (r + 1) / 2 - 1);
    expect_eq($sformatf("%s: fd = largest code with the rising pair early (r = %0d)", id, r), fd, fdx);
    if (s > 0 && s < wR && (r < 1 || r > 20)) die($sformatf("%s: s = %0d leaves the rising residual r = %0d outside 1..20", id, s, r));
    // PHASE's first probe follows (the DDCC frozen at 8s + fd)
    expect_eq({id, ": after FINE: DDCC code"}, code_s(0), 8 * s + fd);
    notes = {notes, $sformatf(" %0d/%0d", wnd, max3(wnb))};
    set_en(1'b0);
  end
endtask

initial begin
  //    H     L    c1 ds   R  nb  nd   s  fl fd
  one(   3,   43,   1, 0,   4, 3,  3,   2, 2, 4);   // R = 4: 3 bits, DCC = the 3 fl decisions
  one(   3,   12,   2, 1,   5, 3,  3,   0, 3, 0);   // duty_sel 1, every trial late: s = 0
  one(  30,   54,   4, 0,   8, 4,  3,   1, 5, 4);   // R = 8 (4 bits): late path converges after 3 probes
  one(  30,  200,   4, 0,   8, 4,  4,   8, 5, 7);   // always early: 4 probes, s = R
  one(  77,  150,  10, 0,  15, 4,  4,   4, 4, 4);   // R + 1 = 16
  one(  77,  600,  10, 0,  15, 4,  4,  15, 4, 7);
  one(  83,  100,  11, 0,  16, 5,  4,   1, 2, 0);   // R = 16 (5 bits): late first probe, 4 probes
  one(  83,  700,  11, 0,  16, 5,  5,  16, 2, 7);   // always early: 5 probes
  one( 181,  600,  23, 0,  31, 5,  5,  26, 4, 1);
  one( 181,  190,  24, 1,  33, 6,  5,   0, 5, 0);   // duty_sel 1, s = 0 after 5 probes (6 bits)
  one( 317,  900,  40, 0,  53, 6,  6,  36, 4, 3);
  one( 400,  726,  50, 0,  65, 7,  6,  20, 7, 3);   // 7 bits, converged after 6 probes
  one( 726,  400,  50, 1,  65, 7,  6,  20, 7, 3);   // the same with the input inverted
  one( 900,  401,  51, 1,  66, 7,  7,  31, 0, 1);
  one( 600,  253,  32, 1,  43, 6,  6,  21, 4, 5);
  one( 800, 1500, 100, 0, 127, 7,  7,  43, 7, 6);   // R capped at 127: first probe 64
  one( 800, 3000, 100, 0, 127, 7,  7, 127, 7, 7);   // s = R = 127: 10 decisions = 20 cycles
  pass({"17 cases, R = 4..127, duty_sel 0 and 1, s = 0 and s = R; DCC decisions / max(bits,3):", notes});
end
endmodule
