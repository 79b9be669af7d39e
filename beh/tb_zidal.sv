// beh/tb_zidal.sv -- the closed-loop bench of the behavioural loop model (docs/loop-model.md).
// One run = one point; everything is limited by counts of input cycles, never by time.
//   iverilog -g2012 -P tb.CORNER='"ss"' [-DCOUNTER | -DVER1] -f handover/zidal.f beh/tb_zidal.sv
//   vvp tb.vvp +scenario=lock|harmonic|badin|mc +f=<MHz> +duty=<%> +phase=<0..1> +seed=<n> +mc=0|1
//              +case=<badin case> +out=<run folder>
// Writes <out>/monitor.tsv (this bench's own measurement) and <out>/edges.log (the edge log the
// independent reader flow/behedges.tcl measures again).
`timescale 1ps/1fs
module tb;
    parameter CORNER = "tt";
    // ---------------- run conditions ----------------
    string  scenario, outdir, bcase, plant;
    real    fmhz, duty, phase;
    integer seed, mc;
    real    T;                      // input period, ps
    reg     clk_in = 1'b0, en = 1'b0;
    wire    clk_out, lock, fail;

`ifdef VER1
    zidal_ver1 #(.CORNER(CORNER)) dut (.CLK_IN(clk_in), .EN(en), .CLK_OUT(clk_out), .LOCK(lock));
    assign fail = 1'b0;
    wire [3:0] st = lock ? 4'd9 : 4'd2;
    wire [10:0] dllcode = 11'd0;
`else
    zidal #(.CORNER(CORNER)) dut (.CLK_IN(clk_in), .EN(en), .CLK_OUT(clk_out), .LOCK(lock), .FAIL(fail));
  `ifdef COUNTER
    defparam dut.u_ctrl.ALG = 1;
  `endif
    wire [3:0]  st = dut.u_ctrl.state;
    wire [10:0] dllcode = {dut.u_ctrl.dll_coarse, dut.u_ctrl.dll_fine};
`endif
    localparam [3:0] S_WAKE = 1, S_JUDGE = 4, S_DCC = 5, S_PHASE = 7;

    // ---------------- input source: ideal edges, period/duty changeable between cycles ----------------
    real    cur_T, cur_high;        // the running input's period and high time (ps)
    reg     stopped = 1'b0;         // clock held low
    integer ncyc = 0;               // CLK_IN rising edges since time 0
    real    runt_at = -1.0;         // insert a runt high pulse this far into the next low phase (ps)
    initial begin : source
        #(1000.0);
        forever begin
            if (stopped) #(cur_T);
            else begin
                clk_in = 1'b1; ncyc = ncyc + 1;
                #(cur_high);
                clk_in = 1'b0;
                if (runt_at > 0.0) begin
                    #(runt_at); clk_in = 1'b1; #(300.0); clk_in = 1'b0;
                    #(cur_T - cur_high - runt_at - 300.0); runt_at = -1.0;
                end else #(cur_T - cur_high);
            end
        end
    end

    // ---------------- edge log ----------------
    integer n_since_en = 0;            // CLK_IN rising edges since EN last rose
    integer grace_until = -1000000;    // n_since_en up to which periods are in a grace (after a CHANGE)
    integer lf;
    task logh(input string k, input string v); $fdisplay(lf, "# %s %s", k, v); endtask
    always @(clk_in)   if (lf) $fdisplay(lf, "%0.3f CLK_IN %0d", $realtime, clk_in);
    always @(en)       if (lf) $fdisplay(lf, "%0.3f EN %0d", $realtime, en);
    always @(clk_out)  if (lf) $fdisplay(lf, "%0.3f CLK_OUT %0d", $realtime, clk_out);
    always @(lock)     if (lf) $fdisplay(lf, "%0.3f LOCK %0d", $realtime, lock);
    always @(fail)     if (lf) $fdisplay(lf, "%0.3f FAIL %0d", $realtime, fail);
    always @(st)       if (lf) $fdisplay(lf, "%0.3f STATE %0d", $realtime, st);
    // the code flops hold Gray (dll_coarse = gray2bin of them): x until the power-on reset, not logged
    always @(dllcode)  if (lf && ^dllcode !== 1'bx) $fdisplay(lf, "%0.3f DLLCODE %0d", $realtime, dllcode);
`ifndef VER1
    wire [9:0] ddcccode = {dut.u_ctrl.ddcc_coarse, dut.u_ctrl.ddcc_fine};
    always @(ddcccode) if (lf) $fdisplay(lf, "%0.3f DDCCCODE %0d", $realtime, ddcccode);
    always @(dut.rise_late_dff or dut.fall_late_dff) if (lf) $fdisplay(lf, "%0.3f DET %0d%0d", $realtime, dut.rise_late_dff, dut.fall_late_dff);
    always @(dut.u_ctrl.duty_sel or dut.u_ctrl.out_inv) if (lf) $fdisplay(lf, "%0.3f POL %0d%0d", $realtime, dut.u_ctrl.duty_sel, dut.u_ctrl.out_inv);
`endif
`ifndef VER1
    always @(dut.x)        if (lf) $fdisplay(lf, "%0.3f LINE_IN %0d", $realtime, dut.x);
    always @(dut.line_out) if (lf) $fdisplay(lf, "%0.3f LINE_OUT %0d %0.3f", $realtime, dut.line_out, dut.u_dcdl.last_out_tin);
`endif
    task mark(input string m); $fdisplay(lf, "%0.3f MARK %s", $realtime, m); endtask
    // an input change by the bench: the next 20 input cycles are a grace (lost-lock detection)
    task change(input string m); begin $fdisplay(lf, "%0.3f CHANGE %s", $realtime, m); grace_until = n_since_en + 20; end endtask

    // ---------------- the bench's own monitor ----------------
    // counts of CLK_IN rising edges since EN rose; per CLK_OUT period: duty and phase error
    real    t_in_last = 0.0;        // last CLK_IN rising edge
    always @(posedge clk_in) begin t_in_last = $realtime; if (en) n_since_en = n_since_en + 1; end
    always @(posedge en) n_since_en = 0;

    integer ev_wake = -1, ev_dll = -1, ev_dcc = -1, ev_lock = -1, ev_relock = -1;
    integer lock_drops = 0, lock_seen = 0, relock_phase = 0;
    real    dmax = 0.0;             // longest line delay during the search (ps)
    integer harm = 0, win_at_lock = 0;
    reg     searching = 1'b0;
`ifndef VER1
    // the line's delay = that of the edges leaving it (out time - the time it entered); "the delay
    // before t": the last edge out strictly before this time step
    real d_old = 0.0, d_cur = 0.0, t_cur = -1.0;
    always @(dut.line_out) if (dut.u_dcdl.last_out_tin >= 0.0) begin
        if ($realtime != t_cur) d_old = d_cur;
        d_cur = $realtime - dut.u_dcdl.last_out_tin; t_cur = $realtime;
        if (searching && en && d_cur > dmax) dmax = d_cur;
    end
    function real d_before; d_before = ($realtime == t_cur) ? d_old : d_cur; endfunction
`endif
    reg [3:0] prev_st = 4'd0;
    always @(st) begin
        if (st != S_WAKE && prev_st == S_WAKE && ev_wake < 0) ev_wake = n_since_en;
        if (st == S_DCC && ev_dll < 0) begin
            ev_dll = n_since_en;
`ifndef VER1
            if (d_before() >= T + dut.u_dcdl.dmin) harm = 1;
`endif
        end
        if (st == S_PHASE && ev_dcc < 0) ev_dcc = n_since_en;
        prev_st = st;
    end
    always @(posedge lock) begin
        if (relock_phase == 0 && ev_lock < 0) begin
            ev_lock = n_since_en; searching = 1'b0;
`ifndef VER1
            if (d_before() >= T + dut.u_dcdl.dmin) harm = 1;
            win_at_lock = dut.u_dcdl.window_viol;
`endif
        end
        if (relock_phase == 1 && ev_relock < 0) ev_relock = n_since_en;
    end
    always @(negedge lock) if (en && lock_seen) lock_drops = lock_drops + 1;

    // per CLK_OUT period (rising to rising): duty error and phase error of its rising edge
    // r0 = the first CLK_OUT rise after the first LOCK; the window is the 32 periods [r_k, r_k+1)
    // with k = 16..47.  A period's LOCK state and grace are taken at its start r_k.
    real    t_or = -1.0, t_of = -1.0, ph_cur = 0.0;
    reg     lk_at_rise = 1'b0;
    integer n_at_rise = 0;          // n_since_en at r_k
    integer g_at_rise = -1000000;   // grace_until at r_k (a CHANGE inside the period gives it no grace)
    reg     en_at_rise = 1'b0;
    integer n_enfall = 0, enfall_at_rise = 0;
    always @(negedge en) n_enfall = n_enfall + 1;
    integer ridx = -1;              // index of the latest rise after the first LOCK (-1: none yet)
    real    win_duty = 0.0, win_phase = 0.0;   // worst (signed, largest magnitude) in the window
    integer win_n = 0;
    integer false_n = 0, good_run = 0, recovered_at = -1, watch_recover = 0;
    function real wrapT(input real x);
        real y; begin y = x; while (y >= T/2.0) y = y - T; while (y < -T/2.0) y = y + T; wrapT = y; end
    endfunction
    function real absr(input real x); absr = x < 0.0 ? -x : x; endfunction
    always @(posedge clk_out) begin
        if (t_or >= 0.0 && t_of > t_or) begin : period
            real de, pe;
            reg  en_ok;
            en_ok = en_at_rise && en && (n_enfall == enfall_at_rise);
            de = 100.0 * ((t_of - t_or) / ($realtime - t_or) - 0.5);
            pe = 100.0 * ph_cur / T;
            if (ridx >= 16 && ridx <= 47 && relock_phase == 0) begin
                if (win_n == 0 || absr(de) > absr(win_duty)) win_duty = de;
                if (win_n == 0 || absr(pe) > absr(win_phase)) win_phase = pe;
                win_n = win_n + 1;
            end
            // false lock: LOCK high at the period's start, output out of spec, not in a grace
            // (EN high over the whole period: a sleep right after a locked hold is not a false lock)
            if (lk_at_rise && en_ok && (absr(de) > 2.0 || absr(pe) > 2.0) && n_at_rise > g_at_rise) false_n = false_n + 1;
            if (watch_recover) begin
                if (lk_at_rise && en_ok && absr(de) <= 2.0 && absr(pe) <= 2.0) good_run = good_run + 1;
                else good_run = 0;
                if (good_run >= 32 && recovered_at < 0) recovered_at = n_since_en;
            end
        end
        if (ev_lock >= 0 && relock_phase == 0) ridx = ridx + 1;
        t_or = $realtime; lk_at_rise = lock; n_at_rise = n_since_en; g_at_rise = grace_until; en_at_rise = en; enfall_at_rise = n_enfall;
        ph_cur = wrapT($realtime - t_in_last);
    end
    always @(negedge clk_out) t_of = $realtime;

    // ---------------- helpers ----------------
    task cycles(input integer n); repeat (n) @(posedge clk_in); endtask
    // wait for a condition, at most n input cycles
    task wait_lock(input integer n);
        integer k; begin k = 0; while (!lock && k < n) begin @(posedge clk_in); k = k + 1; end end
    endtask
    task set_input(input real f, input real d);
        begin cur_T = 1.0e6 / f; cur_high = cur_T * d / 100.0; end
    endtask
    // hold until the window is complete (r_48 seen), at most n input cycles
    task measure_window(input integer n);
        integer k; begin k = 0; while (ridx < 48 && k < n) begin @(posedge clk_in); k = k + 1; end end
    endtask

    integer mf;
    task put(input string k, input real v); $fdisplay(mf, "%s\t%0.6g", k, v); endtask
    task puti(input string k, input integer v); $fdisplay(mf, "%s\t%0d", k, v); endtask   // exact (%g keeps 6 digits)

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "lock";
        if (!$value$plusargs("out=%s", outdir)) outdir = ".";
        if (!$value$plusargs("f=%f", fmhz)) fmhz = 100.0;
        if (!$value$plusargs("duty=%f", duty)) duty = 50.0;
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("mc=%d", mc)) mc = 0;
        if (!$value$plusargs("case=%s", bcase)) bcase = "";
        // bad arguments stop before anything is written
        if (scenario != "lock" && scenario != "mc" && scenario != "harmonic" && scenario != "badin")
            $fatal(1, "tb: unknown scenario '%s' (lock harmonic badin mc)", scenario);
        if (scenario == "badin" && bcase != "d10" && bcase != "d90" && bcase != "f20" && bcase != "f250"
            && bcase != "stop" && bcase != "enlow" && bcase != "runt")
            $fatal(1, "tb: unknown badin case '%s' (d10 d90 f20 f250 stop enlow runt)", bcase);
        set_input(fmhz, duty); T = cur_T;
        lf = $fopen({outdir, "/edges.log"}, "w");
        mf = $fopen({outdir, "/monitor.tsv.tmp"}, "w");
        if (lf == 0 || mf == 0) $fatal(1, "tb: cannot write into %s", outdir);
        logh("scenario", scenario); logh("corner", CORNER);
        logh("freq_hz", $sformatf("%0.6g", fmhz * 1e6)); logh("duty_pct", $sformatf("%0.6g", duty));
        logh("phase_frac", $sformatf("%0.6g", phase)); logh("seed", $sformatf("%0d", seed));
        logh("mc", $sformatf("%0d", mc)); logh("case", bcase);
        logh("t_ps", $sformatf("%0.6f", T));
`ifndef VER1
        #1; logh("dmin_ps", $sformatf("%0.6f", dut.u_dcdl.dmin));
        logh("tap_ps", $sformatf("%0.6f", dut.u_dcdl.TAP)); logh("ins0_ps", $sformatf("%0.6f", dut.u_dcdl.LINE_INS0));
`endif
        $fdisplay(mf, "key\tvalue");
        // a planted fault for the tests: LOCK forced high 10 cycles after EN, output not yet valid
`ifndef VER1
        if ($value$plusargs("plant=%s", plant) && plant == "lock_early")
            fork begin @(posedge en); cycles(10); force dut.u_ctrl.lock = 1'b1; force dut.u_ctrl.out_en = 1'b1; end join_none
`endif
        // a bad input of the badin bench runs from the start (Icarus: no case on strings)
        if (scenario == "badin") begin
            if (bcase == "d10") set_input(100.0, 10.0);
            else if (bcase == "d90") set_input(100.0, 90.0);
            else if (bcase == "f20") set_input(20.0, 50.0);
            else if (bcase == "f250") set_input(250.0, 50.0);
        end
        T = cur_T;
        // EN rises `phase` of a period (+1 ps: never on an input edge) after the 4th input rising edge
        cycles(4); #(phase * T + 1.0); searching = 1'b1; en = 1'b1;
        if (scenario == "lock" || scenario == "mc") begin
            wait_lock(`ifdef COUNTER 700 `else 200 `endif);
            if (lock) begin
                lock_seen = 1; mark("hold1"); measure_window(400); cycles(16);
            end
            // sleep 8 cycles, wake from the retained codes
            mark("sleep"); en = 1'b0; lock_seen = 0; relock_phase = 1; cycles(8);
            #1.0; en = 1'b1; wait_lock(100);
            if (lock) begin lock_seen = 1; mark("hold2"); cycles(48); end
            put("lock_cycles", ev_lock); put("wake_cycles", ev_wake);
            put("dll_cycles", (ev_dll >= 0 && ev_wake >= 0) ? ev_dll - ev_wake : -1);
            put("dcc_cycles", (ev_dcc >= 0 && ev_dll >= 0) ? ev_dcc - ev_dll : -1);
            put("phase_cycles", (ev_lock >= 0 && ev_dcc >= 0) ? ev_lock - ev_dcc : -1);
            if (ev_lock >= 0) begin put("duty_err", win_duty); put("phase_err", win_phase); end
            put("relock_cycles", ev_relock); put("lock_drops", lock_drops); put("false_locks", false_n);
`ifndef VER1
            // window_viol: the line's count from the first LOCK (session 1) on; a run whose LOCK never
            // rises in session 1 cannot decide the check: 1000000 (as a never-reached cycle count is
            // gathered) plus the count over the whole run from EN's first rise (the model counts only
            // with run = EN high), never 0 (flow/behedges.tcl reads it the same way)
            puti("window_viol", (ev_lock >= 0) ? dut.u_dcdl.window_viol - win_at_lock : 1000000 + dut.u_dcdl.window_viol);
`endif
        end else if (scenario == "harmonic") begin
            wait_lock(200);
            if (lock) cycles(8);
            put("lock_cycles", ev_lock); put("harmonic_locks", harm); put("dmax_T", dmax / T);
        end else begin
            // badin: the bad input from EN on (or the fault in the middle of the search), then the good one
            if (bcase == "stop") begin
                cycles(12); stopped = 1'b1; change("stop"); #(20.0 * cur_T); stopped = 1'b0; change("restart");
            end else if (bcase == "enlow") begin
                cycles(12); en = 1'b0; mark("enlow"); cycles(4); #1.0; en = 1'b1;
            end else if (bcase == "runt") begin
                cycles(12); @(negedge clk_in); runt_at = 0.3 * (cur_T - cur_high); change("runt");
            end
            T = cur_T;
            cycles(300);
            // the input returns to range (the nominal point of the run)
            set_input(fmhz, duty); T = cur_T; change("good");
            watch_recover = 1;
            cycles(400);
            put("false_locks", false_n); put("notrecovered", recovered_at < 0);
        end
        $fclose(mf); $fclose(lf); lf = 0;
        $finish;
    end
endmodule
