// READY -- blocks/ctrl/ctrl.v: the corrector's controller (synthesizable; sky130_fd_sc_hd by Yosys).
// Algorithm: docs/hand-analysis.md s3/s7 as refined in docs/loop-model.md ("The controller's
// algorithm as built").  One decision per controller cycle = 2 input cycles (division ratio 2):
// the codes are set on a decision edge of ck and the next decision edge reads the detectors.
//
// Codes: DLL C = {dll_coarse, dll_fine} (11 bits, 8 fine steps per tap), DDCC S = {ddcc_coarse,
// ddcc_fine}.  Two reset domains: por_n clears everything; en low (sleep) clears only the active
// state, so the codes, duty_sel, phase_sel, the first-lock code c1 and VALID survive a sleep.
module zidal_ctrl #(
    parameter integer PREMOVE = 16,  // phase pre-move in taps: (DDCC + selector + output + shifter delay) / tap
    parameter integer INS2    = 3,   // one period in taps = 2 * (DCC-lock code) + INS2
    parameter integer ALG     = 0    // 0: MVSAR (the design); 1: counter-only baseline (benches only)
) (
    input  wire       por_n,
    input  wire       ck,
    input  wire       en,
    input  wire       rise_late_dff,
    input  wire       fall_late_dff,
    input  wire       rise_late_sa,
    input  wire       fall_late_sa,
    output wire [7:0] dll_coarse,   // binary view of dll_gray (the arithmetic's and the benches' code)
    output reg  [7:0] dll_gray,     // the line's CODE pins: reflected Gray, held in the code flops, so a
                                    // +-1 step (and 127<->128, 255<->0) flips one pin: no decode hazard
    output reg  [2:0] dll_fine,
    output reg  [6:0] ddcc_coarse,
    output reg  [2:0] ddcc_fine,
    output reg        duty_sel,
    output reg        phase_sel,
    output wire       out_inv,      // CLK_OUT = !Y: the inverted input (duty_sel) XOR the half-period phase choice
    output reg        fine_rise,
    output reg        fine_fall,
    output wire       run,
    output reg        out_en,
    output reg        lock,
    output reg        fail,
    output reg  [3:0] state
);
    localparam [3:0] SLEEP = 4'd0, WAKE = 4'd1, LEVEL = 4'd2, SAR = 4'd3, JUDGE = 4'd4,
                     DCC = 4'd5, FINE = 4'd6, PHASE = 4'd7, PHASEF = 4'd8, TRACK = 4'd9, FAILED = 4'd10;

    wire rstn_a = por_n & en;      // the active domain sleeps with EN
    assign run = rstn_a;

    // ---- detectors: read on the decision edge ----
    // The sampled DFFs are clocked by their reference edge (X_ref, or ck in phase mode) and sample
    // the feedback's level, so their answer comes at a time fixed by the reference, whatever the
    // probe's delay: the last reference edge before the decision edge lies in the second input
    // cycle (rising pair: DDCC + selector delay after ck; falling pair: or in the first cycle,
    // where Y's level still tells whether the new code's edge came first).  In phase mode the
    // reference is ck itself: the detector and the controller share the clock edge, and the
    // controller takes the sample of the previous edge.  (A ck-falling-edge retime, tried first,
    // reads too early when the input's high time is short: 0.23 T at 160 MHz < DDCC + selector.)
    wire rl_dff = rise_late_dff, fl_dff = fall_late_dff, rl_sa = rise_late_sa, fl_sa = fall_late_sa;

    // ---- retained registers (por_n only) ----
    reg  [7:0] c1;                 // the DLL's first-lock code (phase pre-move base with the inverted input)
    reg        valid;              // a lock was completed: wake goes straight to tracking
    reg        half;               // the phase target was taken half a period later (output polarity flipped)
    assign out_inv = duty_sel ^ half;
    // ---- active registers (sleep with EN) ----
    reg        ph1;                // 1: first input cycle of a decision (the next edge is not a decision)
    reg  [2:0] K;                  // search level 0..4
    reg  [2:0] bitp;               // trial bit of the running binary search
    reg  [6:0] acc;                // accepted bits of the running binary search
    reg  [6:0] dhi;                // DCC coarse search: upper bound (acc is the lower)
    reg  [2:0] fl;                 // DLL fine offset found on the falling pair
    reg  [1:0] flstep;             // DLL fine search: decisions left (3..0)
    reg  signed [4:0] ft;          // the running fine search's trial (DLL offset, DDCC or phase; one at a time)
    reg        flrun;              // the DLL fine search runs (the DCC's coarse range is down to 8 codes)
    reg        retry;              // the SAR was restarted once after a failed judgement
    reg        jearly;             // the judgement expects early (untested code 0 at K = 0)
    reg        atf, atr;           // the pairs' DFF readings at the smallest late code of the search
    reg        bracket;            // the phase coarse search ended inside its range
    reg  [7:0] pbase;              // phase coarse search base
    reg        havelast, lastdir;  // tracking: the previous decision and its sign (1 = up; kept in sleep)
    reg  [2:0] same;               // tracking: run length of equal decisions
    reg  [7:0] cnt;                // FAILED: decisions waited

    // ---- next-state logic ----
    reg  [10:0] n_C;  reg [9:0] n_S;
    reg  [7:0]  n_c1; reg n_valid, n_duty, n_phase, n_frise, n_ffall;
    reg  [3:0]  n_state; reg n_ph1; reg n_half; reg [2:0] n_K, n_bitp, n_fl; reg [1:0] n_flstep; reg signed [4:0] n_ft; reg n_flrun; reg [6:0] n_acc, n_dhi;
    reg         n_atf, n_atr, n_retry, n_jearly, n_bracket, n_havelast, n_lastdir; reg [2:0] n_same; reg [7:0] n_cnt, n_pbase;
    reg         n_lock, n_fail, n_out_en;

    wire [10:0] C = {dll_coarse, dll_fine};
    wire [9:0]  S = {ddcc_coarse, ddcc_fine};

    // coarse code clamped to the line's 8 bits
    function [10:0] coarse8(input signed [13:0] c);
        coarse8 = (c > 255) ? 11'd2040 : (c < 0) ? 11'd0 : c * 8;
    endfunction
    // search base and bit count of level K: K = 0 searches 0..15; K >= 1 above the previous top
    function [7:0] sar_base(input [2:0] k);
        sar_base = (k == 3'd0) ? 8'd0 : (8'd1 << (3 + k)) - 8'd1;
    endfunction
    function [2:0] sar_bits(input [2:0] k);
        sar_bits = (k == 3'd0) ? 3'd4 : 3'd3 + k;
    endfunction

    reg signed [13:0] r, pm, t, i1, i2, i3;             // code arithmetic: 14-bit signed is enough
    reg [6:0] f;
    always @* begin
        n_C = C; n_S = S; n_c1 = c1; n_valid = valid; n_duty = duty_sel; n_phase = phase_sel;
        n_frise = fine_rise; n_ffall = fine_fall;
        n_state = state; n_ph1 = ~ph1; n_half = half; n_K = K; n_bitp = bitp; n_acc = acc; n_dhi = dhi; n_fl = fl;
        n_flstep = flstep; n_ft = ft; n_flrun = flrun; n_atf = atf; n_atr = atr; n_retry = retry; n_jearly = jearly; n_bracket = bracket; n_havelast = havelast;
        n_lastdir = lastdir; n_same = same; n_cnt = cnt; n_pbase = pbase;
        n_lock = lock; n_fail = fail; n_out_en = out_en;
        r = 0; pm = 0; t = 0; i1 = 0; i2 = 0; i3 = 0; f = 7'd0;
        case (state)
        SLEEP: begin n_state = WAKE; n_ph1 = 1'b0; end           // first edge after EN: the line fills
        WAKE: begin                                                 // second edge: the first decision window starts
            n_ph1 = 1'b1;
            if (valid) begin                                        // relock from the retained codes
                // the last decision before the sleep counts as the previous one: with no drift the
                // code still sits at the dither point, and the first decision turns back (relock in
                // wake + one decision)
                n_state = TRACK; n_frise = 1'b1; n_ffall = 1'b1; n_havelast = 1'b1; n_same = 3'd0;
                n_lock = 1'b0; n_out_en = 1'b0;
            end else cold;
        end
        default: if (!ph1) begin                                   // a decision edge
            case (state)
            // The search runs on the shorter of the two targets: "late" = either pair late.
            // Which pair it was (the polarity) is read where the search ends (JUDGE).
            LEVEL: if (ALG == 0) begin
                if (fl_dff || rl_dff) begin
                    n_atf = fl_dff; n_atr = rl_dff;
                    start_sar(K, 1'b0);
                end else if (K == 3'd4) to_fail;
                else begin n_K = K + 3'd1; n_C = coarse8((1 << (5 + K)) - 1); end
            end else begin                                          // counter-only: +1 per decision from 0
                if (fl_dff || rl_dff) begin                         // the same polarity rule and judgement
                    n_duty = rl_dff && !fl_dff;
                    if (dll_coarse == 8'd0) to_fail;
                    else begin
                        n_jearly = 1'b0; n_retry = 1'b1; n_state = JUDGE; n_ffall = 1'b1; n_frise = 1'b0;
                        n_C = coarse8(dll_coarse);
                    end
                end else if (dll_coarse == 8'd255) to_fail;
                else n_C = coarse8(dll_coarse + 1);
            end
            SAR: begin
                t = acc | (7'd1 << bitp);
                if (!(fl_dff || rl_dff)) n_acc = t;                // early: keep the bit
                else begin n_atf = fl_dff; n_atr = rl_dff; end      // the pairs at the smallest late code
                if (bitp == 3'd0) begin                             // done: judge the result
                    r = (fl_dff || rl_dff) ? acc : t;
                    // The shorter pair is the one whose DFF read late at the smallest late code,
                    // c+1 (reliable modulo the period).  Both late there: both targets lie within
                    // a tap of each other, the falling pair is kept and the DCC narrows X if needed
                    // (from its nominal code 1 to 0: the DDCC's base tap).  The rising pair: the input
                    // is inverted now (same code: the rising target of the input is the falling
                    // target of the inverted input), and the judgement window flushes the switch.
                    pm = (fl_dff || rl_dff) ? ((fl_dff != rl_dff) && rl_dff) : ((atf != atr) && atr);
                    n_duty = pm;
                    if (K == 3'd0 && r == 0) begin
                        n_jearly = 1'b1; n_C = coarse8(0);
                    end else begin
                        n_jearly = 1'b0; n_C = coarse8(sar_base(K) + r + 1);
                    end
                    n_state = JUDGE; n_ffall = 1'b1; n_frise = 1'b0;
                end else begin
                    n_bitp = bitp - 3'd1;
                    n_C = coarse8(sar_base(K) + ((fl_dff || rl_dff) ? acc : t) + (1 << (bitp - 1)));
                end
            end
            JUDGE: begin
                // The chosen (now falling) pair's sense amplifier at the judged code: late keeps
                // the code below it; early (the DFF's window, up to det.dff_window = 60 ps, hid the
                // side) takes the judged code.  At K = 0 with no early code tested: code 0 must
                // read early, or the input is faster than the line's minimum delay.
                if (jearly) begin
                    if (!fl_sa) begin n_c1 = dll_coarse; start_dcc(dll_coarse); end
                    else if (!retry) begin n_duty = 1'b0; start_sar(K, 1'b1); end
                    else to_fail;
                end else begin
                    r = fl_sa ? dll_coarse - 1 : dll_coarse;
                    n_c1 = r;
                    start_dcc(r);
                end
            end
            DCC: begin
                // DDCC coarse: binary search of the largest code with X not too wide, acc = lo,
                // dhi = hi, on the rising pair's DFF (late: X too wide); trial = (lo + hi + 1) / 2,
                // so the first probe is half the range (X's high time stays below one period)
                if (acc != dhi) begin
                    if (rl_dff) n_dhi = ddcc_coarse - 7'd1; else n_acc = ddcc_coarse;
                end
                // DLL fine offset on the falling pair's sense amplifier, in the last 3 coarse
                // decisions (from a coarse range of 8 codes on): the feed-forward then moves the
                // DLL by a few taps at most, so the DDCC/DLL tap mismatch does not move its target
                // (a plain 3-bit search, 0..7: its target moves with the DDCC/DLL tap mismatch, so
                // a miss of the tap is no sign of a disturbed search here)
                if (flrun && flstep != 2'd0) begin
                    t = ft;
                    if (fl_sa) t = t & ~(1 << (flstep - 1));                 // late: drop the trial bit
                    if (flstep == 2'd1) n_fl = t[2:0];
                    else n_ft = t | (1 << (flstep - 2));
                    n_flstep = flstep - 2'd1;
                end
                if (n_dhi - n_acc <= 7'd7) n_flrun = 1'b1;
                t = (n_acc == n_dhi) ? n_acc : ((n_acc + n_dhi + 1) >> 1);   // next DDCC coarse trial
                if (n_acc == n_dhi && n_flstep == 2'd0) begin    // FINE: DDCC fine on the rising sense amplifier
                    n_state = FINE; n_frise = 1'b1; n_ffall = 1'b0; n_ft = 5'sd4;
                    n_S = {n_acc, 3'b100};
                    i1 = c1; i2 = n_acc; i3 = n_fl;
                    n_C = clampC(8 * (i1 + i2 - 1) + 4 + i3);
                end else begin
                    n_S = {t[6:0], 3'b000};
                    i1 = c1;
                    if (n_flstep != 2'd0) i3 = n_ft; else i3 = n_fl;  // (no ?: : it would make n_ft unsigned)
                    n_C = clampC(8 * (i1 + t - 1) + i3);
                end
            end
            FINE: begin
                f = fine_next(ft, rl_sa);
                if (!f[6]) begin                                    // next DDCC fine trial
                    n_ft = f[4:0];
                    i1 = c1; i2 = acc; i3 = $signed(f[4:0]);
                    r = clampS(8 * i2 + i3);
                    n_S = r;
                    i2 = fl;
                    n_C = clampC(8 * (i1 - 1) + r + i2);
                end else if (f[5]) cold;                            // contradiction: the search was disturbed
                else begin                                          // DCC locked: the phase move
                    n_S = {acc, f[2:0]};
                    n_phase = 1'b1; n_frise = 1'b0; n_ffall = 1'b0;
                    // pre-move base: the DCC-lock code, or with the inverted input the first-lock code
                    i1 = c1; i2 = acc; i3 = fl;
                    r = (8 * (i1 + i2 - 1) + i3 + $signed({1'b0, f[2:0]})) >>> 3;   // the DCC-lock code, in taps
                    pm = (duty_sel ? i1 : r) - PREMOVE;
                    // Below the search window's reach (the line's minimum delay), take the target
                    // half a period later and flip the output polarity: a whole period later would
                    // put the line's delay above one period, where a decision reads edges launched
                    // before its code change.  Half a period in codes: (2 r + INS2) / 2.
                    n_half = 1'b0;
                    if (pm < 8) begin pm = pm + ((2 * r + INS2) >> 1); n_half = 1'b1; end
                    if (pm < 8) pm = 8;
                    if (pm > 255 - 7) pm = 255 - 7;
                    n_pbase = pm - 8; n_acc = 7'd0; n_bitp = 3'd3;
                    n_C = coarse8(pm);                              // first trial: base + 8
                    n_state = PHASE;
                end
            end
            PHASE: begin                                            // 4-bit coarse search on the DFF, c-8..c+7
                t = acc | (7'd1 << bitp);
                if (!rl_dff) n_acc = t;
                if (bitp == 3'd0) begin
                    r = fl_late_pick(rl_dff, acc, t);
                    n_bracket = (r != 0) && (r != 15);
                    n_C = coarse8(pbase + r) + 3'd4;
                    n_acc = r; n_ft = 5'sd4; n_frise = 1'b1; n_state = PHASEF;
                end else begin
                    n_bitp = bitp - 3'd1;
                    n_C = coarse8(pbase + (rl_dff ? acc : t) + (1 << (bitp - 1)));
                end
            end
            PHASEF: begin                                           // 3-bit fine search on the sense amplifier
                f = fine_next(ft, rl_sa);
                if (!f[6]) begin
                    n_ft = f[4:0];
                    i1 = pbase; i2 = acc; i3 = $signed(f[4:0]);
                    n_C = clampC(8 * (i1 + i2) + i3);
                end else begin
                    // the result, taken on the side of the last trial's coarse code when that was a
                    // check (-6: 7 below the base; 12: the next coarse code): no coarse change at the
                    // edge that raises LOCK (a coarse change can glitch, a fine one cannot)
                    i1 = pbase; i2 = acc; i3 = (ft == -5'sd6) ? -1 : (ft == 5'sd12) ? 8 : f[2:0];
                    n_C = clampC(8 * (i1 + i2) + i3);
                    n_state = TRACK; n_havelast = 1'b0; n_same = 3'd0;
                    // LOCK: the coarse result inside its window and the fine search consistent
                    if (bracket && !f[5]) begin n_lock = 1'b1; n_out_en = 1'b1; n_valid = 1'b1; end
                end
            end
            TRACK: begin                                            // up/down counter on C, sense amplifier
                // (the decision that raises LOCK holds the code: the output gate opens on it)
                if (lock || !havelast || lastdir == !rl_sa)
                    n_C = rl_sa ? ((C == 0) ? C : C - 11'd1) : ((C == 11'd2047) ? C : C + 11'd1);
                n_havelast = 1'b1; n_lastdir = !rl_sa;
                n_same = (havelast && lastdir == !rl_sa) ? same + 3'd1 : 3'd1;
                if (havelast && lastdir != !rl_sa && !lock) begin  // dithering: locked
                    n_lock = 1'b1; n_out_en = 1'b1; n_valid = 1'b1;
                end
                if (havelast && lastdir == !rl_sa && same == 3'd7) begin  // 8 of one sign: lost lock
                    n_lock = 1'b0; n_out_en = 1'b0; n_valid = 1'b0;
                    cold;
                end
            end
            FAILED: begin
                n_cnt = cnt + 8'd1;
                if (cnt == 8'd127) begin n_fail = 1'b0; cold; end  // retry after 128 decisions = 256 input cycles
            end
            default: cold;
            endcase
        end
        endcase
    end

    // One step of a 3-bit fine search whose last trial checks the coarse base when the first two
    // decisions went the same way (docs/loop-model.md): trials are offsets in fine steps from the
    // coarse base: 4, then 2 or 6, then 3 or 5, or the checks -6 (the coarse code below the base,
    // fine 2) and 12 (the next coarse code, fine 4).  A check must lie beyond the sampled DFF's
    // window (det.dff_window/2 = 30 ps) from the coarse boundary it guards, for every fine stage
    // the rows allow (1-1.5 taps over 7 steps, line.fine_range; tap >= 58.8 ps, line.tap): below,
    // tap - fine(2) >= tap (1 - 3/7) >= 33.6 ps; above, fine(4) >= 4/7 tap >= 33.6 ps.  The lower
    // check was fine 4 (-4): at 1.38 taps (the extracted line's falling fine range at ff, 74.4 ps
    // tap) it sat 19 ps below the boundary and failed on a DFF miss inside its window (the loop
    // model, ff, 160 MHz).  Returns {done, contradiction, value[4:0]}:
    // not done: the next trial; done: the result 1..7 (a check that passes gives 1 or 7: the
    // target lies within two fine steps there).  A failed check means the coarse base is wrong by
    // more than the DFF's window: a disturbed search.
    function [6:0] fine_next(input signed [4:0] tr, input late);
        case (tr)
            5'sd4:  fine_next = {2'b00, late ? 5'sd2 : 5'sd6};
            5'sd2:  fine_next = {2'b00, late ? -5'sd6 : 5'sd3};
            5'sd6:  fine_next = {2'b00, late ? 5'sd5 : 5'sd12};
            -5'sd6: fine_next = {1'b1, late, 5'd1};
            5'sd12: fine_next = {1'b1, !late, 5'd7};
            5'sd3:  fine_next = {2'b10, late ? 5'd2 : 5'd3};
            5'sd5:  fine_next = {2'b10, late ? 5'd4 : 5'd5};
            default: fine_next = {2'b11, 5'd4};
        endcase
    endfunction
    function [10:0] clampC(input signed [13:0] x); clampC = (x < 0) ? 11'd0 : (x > 2047) ? 11'd2047 : x; endfunction
    function [9:0]  clampS(input signed [13:0] x); clampS = (x < 0) ? 10'd0 : (x > 1023) ? 10'd1023 : x; endfunction

    // the SAR result after the last trial: the trial kept when early
    function [6:0] fl_late_pick(input late, input [6:0] a, input [6:0] tr);
        fl_late_pick = late ? a : tr;
    endfunction

    // cold start: minimum delay, level 0 probe (counter-only: code 0)
    task cold;
        begin
            n_state = LEVEL; n_K = 3'd0; n_valid = 1'b0; n_duty = 1'b0; n_phase = 1'b0;
            n_frise = 1'b0; n_ffall = 1'b0; n_S = 10'd8; n_lock = 1'b0; n_out_en = 1'b0; n_half = 1'b0;
            n_C = coarse8((ALG == 0) ? 15 : 0); n_retry = 1'b0; n_cnt = 8'd0; n_fl = 3'd0;
        end
    endtask
    task start_sar(input [2:0] k, input rt);
        begin
            n_state = SAR; n_retry = rt; n_acc = 7'd0; n_bitp = sar_bits(k) - 3'd1; n_ffall = 1'b0; n_frise = 1'b0;
            n_C = coarse8(sar_base(k) + (1 << (sar_bits(k) - 1)));
        end
    endtask
    task start_dcc(input [7:0] c);
        reg [8:0] R;
        begin
            // the DDCC's range: (B - A)/2 <= 1.17 A for inputs down to 23 % (A = c + 1.5 taps)
            // plus one: the search runs from DDCC code 1 (its nominal), so the DCC can also narrow
            // X by up to a tap (both pairs late at c+1: the shorter is not known within a tap)
            R = c + (c >> 2) + 3;
            if (R > 127) R = 127;
            n_state = DCC; n_acc = 7'd0; n_dhi = R; n_fl = 3'd0; n_ft = 5'sd4; n_flstep = 2'd3;
            n_flrun = (R <= 7);
            n_frise = 1'b0; n_ffall = 1'b1;
            n_S = {7'((R + 1) >> 1), 3'b000};
            n_C = coarse8(c + ((R + 1) >> 1) - 1) + 3'd4;           // DLL fine trial bit 2
        end
    endtask
    task to_fail;
        begin n_state = FAILED; n_fail = 1'b1; n_lock = 1'b0; n_out_en = 1'b0; n_cnt = 8'd0; end
    endtask

    // ---- registers ----
    function [7:0] bin2gray(input [7:0] b); bin2gray = b ^ (b >> 1); endfunction
    function [7:0] gray2bin(input [7:0] g);
        integer i;
        begin gray2bin[7] = g[7]; for (i = 6; i >= 0; i = i - 1) gray2bin[i] = gray2bin[i+1] ^ g[i]; end
    endfunction
    assign dll_coarse = gray2bin(dll_gray);
    always @(posedge ck or negedge por_n)
        if (!por_n) begin
            {dll_gray, dll_fine} <= 11'd0; {ddcc_coarse, ddcc_fine} <= 10'd0;
            c1 <= 8'd0; valid <= 1'b0; duty_sel <= 1'b0; phase_sel <= 1'b0; half <= 1'b0; lastdir <= 1'b0;
        end else if (en) begin
            dll_gray <= bin2gray(n_C[10:3]); dll_fine <= n_C[2:0]; {ddcc_coarse, ddcc_fine} <= n_S;
            c1 <= n_c1; valid <= n_valid; duty_sel <= n_duty; phase_sel <= n_phase; half <= n_half; lastdir <= n_lastdir;
        end
    always @(posedge ck or negedge rstn_a)
        if (!rstn_a) begin
            state <= SLEEP; ph1 <= 1'b0; K <= 3'd0; bitp <= 3'd0; acc <= 7'd0; dhi <= 7'd0; fl <= 3'd0;
            flstep <= 2'd0; ft <= 5'sd0; flrun <= 1'b0; atf <= 1'b0; atr <= 1'b0; retry <= 1'b0; jearly <= 1'b0; bracket <= 1'b0; pbase <= 8'd0;
            havelast <= 1'b0; same <= 3'd0; cnt <= 8'd0;
            lock <= 1'b0; fail <= 1'b0; out_en <= 1'b0; fine_rise <= 1'b0; fine_fall <= 1'b0;
        end else begin
            state <= n_state; ph1 <= n_ph1; K <= n_K; bitp <= n_bitp; acc <= n_acc; dhi <= n_dhi;
            fl <= n_fl; flstep <= n_flstep; ft <= n_ft; flrun <= n_flrun; atf <= n_atf; atr <= n_atr; retry <= n_retry; jearly <= n_jearly; bracket <= n_bracket;
            pbase <= n_pbase; havelast <= n_havelast; same <= n_same; cnt <= n_cnt;
            lock <= n_lock; fail <= n_fail; out_en <= n_out_en; fine_rise <= n_frise; fine_fall <= n_ffall;
        end
endmodule
