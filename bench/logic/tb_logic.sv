`timescale 1ns/1ps

module tb_logic;

    import ring_sampler::*;

    localparam int  SETTLE_CYCLES = 64;
    localparam int  LOCK_WAIT = 256;
    localparam int  WATCHDOG_EDGES = 20;
    localparam int  LIMIT_CYCLES = 1000;
    // a window that counts must see the control this close to vmid, in LSB of the ring's frequency
    localparam real SETTLED_LSB = 0.1;
    localparam real COLD_START_NS = 10000.0;
    localparam int  SWEEP_TARGETS = 8;
    localparam int  COARSE_WINDOWS = 20;
    // ring scales for the ends of the map, 400 MHz a few percent above band 0's start
    // and 600 MHz a few percent below band 7's top
    localparam real FAST = 1.64;
    localparam real SLOW = 0.76;

    localparam logic [2:0] RING = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] FAILED = 3'd5;
    localparam logic [2:0] SETTLE = 3'd6;
    localparam logic [2:0] RELEASE = 3'd7;

    `include "controller.svh"

    `include "analog_loop.svh"

    // every window acquisition uses
    integer window_code [8];
    real    window_offset [8];
    real    cycle_offset = 0.0;
    integer windows_used = 0;
    integer first_use = -1;
    integer hold_edge = 0;
    integer unsettled = 0;
    integer released = 0;
    integer stale = 0;

    always @(posedge clk_ref) begin
        real at;
        integer slot;
        reference_edge(at);

        // record the cycle that ended now, with the code that ran in it
        slot = (edges - 1) % 8;
        window_code[slot] = present_code();
        window_offset[slot] = cycle_offset;
        cycle_offset = control_offset();

        // the q used now is the window between the edges three and two before
        if (dut.state == ACQUIRE && dut.acquisition.run && dut.acquisition.valid && dut.acquisition.skip == 0) begin
            slot = (edges - 3) % 8;
            windows_used = windows_used + 1;
            if (first_use < 0)
                first_use = edges;
            if (window_code[slot] != present_code())
                stale = stale + 1;
            if (window_offset[slot] > SETTLED_LSB)
                unsettled = unsettled + 1;
        end

        sample_and_pump(at);
    end

    // windows of one acquisition up to the one that ends the coarse step, and up to the hand-over
    integer to_fine = -1;
    integer to_end = -1;

    always @(posedge clk_ref) begin
        #0.1;
        if (to_fine < 0 && dut.state == ACQUIRE && dut.acquisition.mode == 1'b1)
            to_fine = dut.acquisition.windows;
        if (to_end < 0 && dut.state == RELEASE)
            to_end = dut.acquisition.windows;
    end

    always #STEP begin
        if (control_offset() > cycle_offset)
            cycle_offset = control_offset();
    end

    // flags and invariants
    integer failures = 0;
    integer cases = 0;
    string  case_name = "reset";
    integer case_failures = 0;
    integer handovers = 0;
    integer lock_rises = 0;
    integer lol_rises = 0;
    logic [40:0] unknown = '0;
    logic        watching = 1'b0;

    always @(negedge hold) if (rst_n === 1'b1) handovers = handovers + 1;
    always @(posedge lock) lock_rises = lock_rises + 1;
    always @(posedge lol) lol_rises = lol_rises + 1;

    function automatic logic [40:0] outputs();
        return {reg_rdata, b, n, ndiv, hold, pfd_en, div_rst, pd, lock, lol, cal_fail};
    endfunction

    task automatic note_unknown();
        logic [40:0] value;
        value = outputs();
        for (int i = 0; i < 41; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            $display("FAIL %s: %s", case_name, what);
            failures = failures + 1;
        end
    endtask

    always @(negedge clk_ref) begin
        if (watching) begin
            note_unknown();
            if (rst_n === 1'b1) begin
                check(b === 7'h7f << band_of(b), $sformatf("band %b is not a thermometer at %0t", b, $time));
                check(!(pfd_en && hold), $sformatf("detector enabled during hold at %0t", $time));
                check(!div_rst || hold, $sformatf("divider reset outside hold at %0t", $time));
                check(!cal_fail || (hold && !pfd_en), $sformatf("cal_fail without hold at %0t", $time));
                check(!lock || !hold, $sformatf("lock during hold at %0t", $time));
            end
        end
    end

    `include "register_port.svh"

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = failures;
        cases = cases + 1;
        unsettled = 0;
        stale = 0;
        handovers = 0;
        lock_rises = 0;
        lol_rises = 0;
    endtask

    // every case also checks each window that acquisition used
    task automatic end_case(input string figures);
        check(unsettled == 0, $sformatf("%0d windows used with the control more than %.1f LSB from vmid", unsettled, SETTLED_LSB));
        check(stale == 0, $sformatf("%0d windows used that ran on an old code", stale));
        $display("case %s %s %s", case_name, failures == case_failures ? "pass" : "FAIL", figures);
    endtask

    typedef enum {HANDOVER, LOCKED, CAL_FAIL, LOL, HOLD, SETTLING, ACQUIRING} watch_t;

    // edge count at the first edge that shows the event, or -1 after limit edges
    task automatic await(input watch_t what, input integer limit, output integer at);
        integer count;
        logic seen;
        at = -1;
        count = 0;
        while (count < limit && at < 0) begin
            @(posedge clk_ref);
            #1;
            count = count + 1;
            case (what)
                HANDOVER: seen = !hold;
                LOCKED:   seen = lock;
                CAL_FAIL: seen = cal_fail;
                LOL:      seen = lol;
                HOLD:     seen = hold;
                SETTLING: seen = dut.state == SETTLE;
                default:  seen = dut.state == ACQUIRE;
            endcase
            if (seen === 1'b1)
                at = edges;
        end
    endtask

    task automatic power_up(input integer divide, input real ring_scale, input real reference);
        rst_n = 1'b0;
        running = 1'b1;
        period = reference;
        scale = ring_scale;
        drift = 0.0;
        pump_sign = 1;
        phase = 100.0 + ($unsigned($random(seed)) % 1000) / 1000.0;
        vc1 = 0.0;
        kick = 0.0;
        repeat (3) @(negedge clk_ref);
        check(pd === 1'b1 && hold === 1'b1 && pfd_en === 1'b0 && div_rst === 1'b1 && cal_fail === 1'b0,
              "outputs in reset");
        rst_n = 1'b1;
        released = edges;
        hold_edge = edges;
        first_use = -1;
        to_fine = -1;
        to_end = -1;
        if (divide != 8)
            write_register(4'h1, 8'(divide));
    endtask

    // start of the ring wait, from which the hold counts at power-up
    always @(posedge clk_ref) begin
        #0.1;
        if (dut.state == RING && dut.control.cycles == 8'd0)
            hold_edge = edges;
    end

    always @(posedge hold) begin
        if (rst_n === 1'b1) begin
            hold_edge = edges;
            first_use = -1;
        end
    end

    // the first window acquisition used began at least SETTLE_CYCLES after hold
    function automatic integer settled_for();
        return first_use < 0 ? -1 : first_use - 3 - hold_edge;
    endfunction

    task automatic check_window(input string when);
        check(first_use >= 0, $sformatf("%s: no window used", when));
        check(settled_for() >= SETTLE_CYCLES, $sformatf("%s: first window %0d cycles after hold", when, settled_for()));
    endtask

    task automatic cold_start(input integer divide, input real ring_scale, input real reference);
        if (reference == REFERENCE)
            started($sformatf("cold_n%0d", divide), divide, ring_scale, reference);
        else
            started($sformatf("cold_n%0d_%.0fmhz", divide, 1000.0 / reference), divide, ring_scale, reference);
    endtask

    // a ring scale that puts the target half-way between a code and the next, in a part of its
    // band that no other band reaches, where no code's four-window sum is within the exit's one LSB
    task automatic between(input integer divide, input integer code);
        real target;
        target = (map_ghz(code) + map_ghz(code + 1)) / 2.0;
        // stop the bench when the map has moved, since the case would no longer test this
        for (int band = 0; band < 8; band++)
            if (band != code / 32 && target >= map_ghz(32 * band) && target <= map_ghz(32 * band + 31))
                $fatal(1, "band %0d also reaches %.4f GHz between codes %0d and %0d", band, target, code, code + 1);
        started($sformatf("between_n%0d", divide), divide, divide / REFERENCE / target, REFERENCE);
    endtask

    task automatic started(input string name, input integer divide, input real ring_scale, input real reference);
        integer start, handover, locked, code, first, coarse_windows;
        real error, step;
        begin_case(name);
        power_up(divide, ring_scale, reference);
        start = edges;
        await(HANDOVER, LIMIT_CYCLES, handover);
        first = settled_for();
        coarse_windows = to_fine;
        check_window("power-up");
        code = present_code();
        error = residual();
        // one fine step at the code, in phase steps a window; the nearer code is within half of it
        step = (code_ghz(code + 1) - code_ghz(code)) * period * 8.0;
        check(handover >= 0 && !cal_fail, "no hand-over");
        check(coarse_windows > 0 && coarse_windows <= COARSE_WINDOWS, $sformatf("%0d windows to the fine step", coarse_windows));
        check(error < 0.5 && error > -0.5, $sformatf("residual %.2f LSB", error));
        check(error < 0.5 * step + 0.05 && error > -0.5 * step - 0.05,
              $sformatf("residual %.2f LSB against a fine step of %.2f LSB", error, step));
        await(LOCKED, LIMIT_CYCLES, locked);
        check(locked >= 0, "no lock");
        check((locked - start) * period < COLD_START_NS, $sformatf("lock %.0f ns after reset", (locked - start) * period));
        check(vctrl > 0.35 && vctrl < 0.85, $sformatf("vctrl %.3f V at lock", vctrl));
        repeat (300) @(posedge clk_ref);
        #1;
        check(lock && !lol && !cal_fail && present_code() == code, "lock not held for 300 cycles");
        check(timing_error < 0.05 && timing_error > -0.05, $sformatf("phase error %.3f ns in lock", timing_error));
        end_case($sformatf("N=%0d reference %.0f MHz ring scale %.2f code %0d residual %.2f LSB, %0d windows to the fine step and %0d to the hand-over, first window %0d cycles into hold, hand-over %0d and lock %0d cycles after reset (%.2f us), vctrl %.3f V",
                           divide, 1000.0 / reference, ring_scale, code, error, coarse_windows, to_end, first, handover - start,
                           locked - start, (locked - start) * period / 1000.0, vctrl));
    endtask

    // one acquisition from power-up to a target on the unscaled map, in GHz; the windows are
    // counted from the first of acquisition to the one that ends the coarse step
    task automatic coarse_once(input integer divide, input real position, inout integer fewest, inout integer worst,
                               inout integer longest);
        integer handover;
        power_up(divide, divide / REFERENCE / position, REFERENCE);
        await(HANDOVER, LIMIT_CYCLES, handover);
        check(handover >= 0 && !cal_fail, $sformatf("no hand-over at %.4f GHz", position));
        check(to_fine > 0 && to_fine <= COARSE_WINDOWS,
              $sformatf("%0d windows to the fine step at %.4f GHz", to_fine, position));
        if (to_fine > worst)
            worst = to_fine;
        if (to_fine < fewest)
            fewest = to_fine;
        if (to_end > longest)
            longest = to_end;
        $display("  N=%0d target %.4f GHz on the map: code %0d, %0d windows to the fine step and %0d to the hand-over, residual %.2f LSB",
                 divide, position, present_code(), to_fine, to_end, residual());
    endtask

    // targets spread evenly in log frequency over the map's range
    task automatic coarse_sweep(input integer divide, output integer worst);
        integer fewest, longest;
        real low, high;
        begin_case($sformatf("coarse_n%0d", divide));
        low = map_ghz(0);
        high = map_ghz(255);
        worst = 0;
        longest = 0;
        fewest = LIMIT_CYCLES;
        for (int i = 0; i < SWEEP_TARGETS; i++)
            coarse_once(divide, low * (high / low) ** ((i + 0.5) / SWEEP_TARGETS), fewest, worst, longest);
        end_case($sformatf("N=%0d %0d targets from %.3f to %.3f GHz on the map: %0d to %0d windows to the fine step, up to %0d to the hand-over",
                           divide, SWEEP_TARGETS, low * (high / low) ** (0.5 / SWEEP_TARGETS),
                           low * (high / low) ** ((SWEEP_TARGETS - 0.5) / SWEEP_TARGETS), fewest, worst, longest));
    endtask

    // one target from several start phases; with a gain of 0.7 across bands, 1.2 inside, the
    // code swung across this target to the time-out in 8 of 30 starts
    task automatic coarse_repeat(input integer divide, input real position, input integer starts);
        integer fewest, worst, longest;
        begin_case($sformatf("coarse_repeat_n%0d", divide));
        worst = 0;
        longest = 0;
        fewest = LIMIT_CYCLES;
        for (int i = 0; i < starts; i++)
            coarse_once(divide, position, fewest, worst, longest);
        end_case($sformatf("N=%0d target %.4f GHz on the map, %0d starts: %0d to %0d windows to the fine step, up to %0d to the hand-over",
                           divide, position, starts, fewest, worst, longest));
    endtask

    // ring scaled so that the end code at vmid is beyond reach by beyond phase steps a window
    task automatic saturated(input logic top, input real beyond);
        integer divide, end_code, handover, locked, failed;
        real target, error;
        string outcome, side;
        divide = top ? 12 : 8;
        end_code = top ? 255 : 0;
        side = top ? "top" : "bottom";
        begin_case($sformatf("%s_%.1f", side, beyond));
        target = divide / REFERENCE * (1.0 + (top ? -beyond : beyond) / (8.0 * divide));
        power_up(divide, target / map_ghz(end_code), REFERENCE);
        await(HANDOVER, LIMIT_CYCLES, handover);
        failed = cal_fail;
        error = residual();
        check(present_code() == end_code, $sformatf("code %0d, not the end", present_code()));
        check(error < -beyond + 0.01 && error > -beyond - 0.01 || !top, $sformatf("error %.2f LSB", error));
        check(error > beyond - 0.01 && error < beyond + 0.01 || top, $sformatf("error %.2f LSB", error));
        if (beyond < 0.8) begin
            check(handover >= 0 && !failed, "no hand-over within 3 LSB");
        end else if (beyond > 3.5) begin
            check(handover < 0 && failed, "no cal_fail at 4 LSB or more a four-window sum");
        end else begin
            check(handover >= 0 || failed, "neither hand-over nor cal_fail");
        end
        if (handover >= 0) begin
            await(LOCKED, LIMIT_CYCLES, locked);
            check(locked >= 0 && !cal_fail, "no lock after hand-over");
            check(top ? vctrl > VMID : vctrl < VMID, $sformatf("vctrl %.3f V on the wrong side", vctrl));
            outcome = $sformatf("hand-over and lock with vctrl %.3f V", vctrl);
        end else begin
            repeat (20) @(posedge clk_ref);
            #1;
            check(cal_fail && hold && !pfd_en && present_code() == end_code, "cal_fail not held at the end code");
            outcome = "cal_fail";
        end
        end_case($sformatf("N=%0d code %0d error %.2f LSB at vmid: %s", divide, end_code, error, outcome));
    endtask


    // fb edges and lowest vctrl from a stopped reference to cal_fail, waited for in time, since fb
    // itself may stop
    integer fb_rises = 0;

    always @(posedge fb) fb_rises = fb_rises + 1;

    task automatic await_flag(output integer fb_edges, output real lowest);
        integer start;
        real waited;
        start = fb_rises;
        lowest = vctrl;
        waited = 0.0;
        while (!cal_fail && waited < 4 * WATCHDOG_EDGES * REFERENCE) begin
            #(STEP);
            waited = waited + STEP;
            if (vctrl < lowest)
                lowest = vctrl;
        end
        #1;
        fb_edges = fb_rises - start;
    endtask

    task automatic keep_safe();
        repeat (200) begin
            #(REFERENCE);
            check(cal_fail && hold && !pfd_en && !lock, "safe state not kept");
        end
    endtask

    // reference stopped in lock, then back
    task automatic missing_reference();
        integer locked, fb_edges, back, settling, relocked, code;
        real stopped, lowest, flagged;
        logic [7:0] value;
        begin_case("missing_reference");
        power_up(10, 1.0, REFERENCE);
        await(LOCKED, LIMIT_CYCLES, locked);
        check(locked >= 0, "no lock before the reference stops");
        repeat (50) @(posedge clk_ref);
        code = present_code();
        @(negedge clk_ref);
        running = 1'b0;
        stopped = $realtime;
        await_flag(fb_edges, lowest);
        flagged = $realtime - stopped;
        check(cal_fail && hold && !pfd_en && !lock, $sformatf("no safe state after %0d fb cycles", fb_edges));
        check(fb_edges <= WATCHDOG_EDGES, $sformatf("missing reference flagged after %0d fb cycles", fb_edges));
        keep_safe();
        check(vctrl > VMID - 0.005 && vctrl < VMID + 0.005, $sformatf("vctrl %.3f V with the reference missing", vctrl));
        check(present_code() == code, "code moved with the reference missing");
        check(residual() < 1.0 && residual() > -1.0, $sformatf("ring %.2f LSB off with the reference missing", residual()));
        running = 1'b1;
        back = edges;
        await(SETTLING, 10, settling);
        check(settling >= 0 && hold && !pfd_en && !lock, "no hold on the reference's return");
        repeat (10) @(posedge clk_ref);
        #1;
        check(hold && !cal_fail && dut.state == SETTLE, "cal_fail kept after the reference's return");
        await(LOCKED, LIMIT_CYCLES, relocked);
        check(relocked >= 0 && !cal_fail, "no lock after the reference returned");
        check_window("reference back");
        read_register(4'h5, value);
        check(value[3] && !value[2] && value[0], $sformatf("status %h after the loss", value));
        write_register(4'h5, 8'h0a);
        read_register(4'h5, value);
        check(!value[3] && !value[1], $sformatf("status %h after clearing", value));
        end_case($sformatf("N=10, flagged %0d fb cycles (%.0f ns) after the reference stopped, vctrl down to %.3f V, ring %.2f LSB off on hold, lock %0d cycles after the return",
                           fb_edges, flagged, lowest, residual(), relocked - back));
    endtask

    // reference stopped halfway through acquisition, when only the divider still runs
    task automatic missing_in_acquisition();
        integer started, fb_edges, back, handover, relocked, code;
        real lowest;
        logic [7:0] value;
        begin_case("missing_in_acquisition");
        power_up(9, 1.0, REFERENCE);
        await(ACQUIRING, LIMIT_CYCLES, started);
        check(started >= 0, "no acquisition");
        repeat (4) @(posedge clk_ref);
        @(negedge clk_ref);
        running = 1'b0;
        code = present_code();
        await_flag(fb_edges, lowest);
        check(cal_fail && hold && !pfd_en && !lock, $sformatf("no flag after %0d fb cycles", fb_edges));
        check(fb_edges <= WATCHDOG_EDGES, $sformatf("missing reference flagged after %0d fb cycles", fb_edges));
        keep_safe();
        check(present_code() == code, "code moved with the reference missing");
        running = 1'b1;
        back = edges;
        await(HANDOVER, LIMIT_CYCLES, handover);
        check(handover >= 0 && !cal_fail && residual() < 0.5 && residual() > -0.5,
              $sformatf("no hand-over after the return, residual %.2f LSB", residual()));
        check_window("reference back in acquisition");
        await(LOCKED, LIMIT_CYCLES, relocked);
        check(relocked >= 0, "no lock after the return");
        read_register(4'h5, value);
        check(value[3] == 1'b1, $sformatf("status %h after the loss", value));
        end_case($sformatf("N=9, stopped 4 cycles into acquisition at code %0d, flagged after %0d fb cycles, hand-over %0d and lock %0d cycles after the return",
                           code, fb_edges, handover - back, relocked - back));
    endtask

    // ring moved beyond the analog loop's reach in lock
    task automatic relock();
        integer locked, lost, handover, relocked, code;
        real error;
        logic [7:0] value;
        begin_case("lol_relock");
        power_up(11, 1.0, REFERENCE);
        await(LOCKED, LIMIT_CYCLES, locked);
        check(locked >= 0, "no first lock");
        repeat (50) @(posedge clk_ref);
        code = present_code();
        drift = 0.10;
        await(LOL, LIMIT_CYCLES, lost);
        #1;
        check(lost >= 0 && !lock && hold && dut.state == SETTLE, "no lol, or no hold after it");
        await(HANDOVER, LIMIT_CYCLES, handover);
        error = residual();
        check(handover >= 0 && error < 0.5 && error > -0.5, $sformatf("second hand-over, residual %.2f LSB", error));
        check_window("after lol");
        await(LOCKED, LIMIT_CYCLES, relocked);
        check(relocked >= 0 && lol && !cal_fail, "no relock, or lol not kept");
        check(present_code() < code, $sformatf("code %0d to %0d for a faster ring", code, present_code()));
        write_register(4'h5, 8'h02);
        read_register(4'h5, value);
        check(!lol && lock && value[1:0] == 2'b01, $sformatf("lol not cleared, status %h", value));
        end_case($sformatf("N=11 ring 10 %% fast in lock: lol %0d cycles later, code %0d to %0d, residual %.2f LSB, lock %0d cycles after lol",
                           lost - locked - 50, code, present_code(), error, relocked - lost));
    endtask

    // N written in lock with the ring a little off
    task automatic new_divide();
        integer locked, written, handover, relocked;
        real error;
        begin_case("new_n");
        power_up(8, 1.0, REFERENCE);
        await(LOCKED, LIMIT_CYCLES, locked);
        check(locked >= 0, "no lock at N = 8");
        repeat (50) @(posedge clk_ref);
        write_register(4'h1, 8'd12);
        written = edges;
        check(ndiv == 4'd12 && hold && !pfd_en && !lock && dut.state == SETTLE, "N write did not restart acquisition with hold");
        await(HANDOVER, LIMIT_CYCLES, handover);
        error = residual();
        check(handover >= 0 && error < 0.5 && error > -0.5, $sformatf("hand-over at N = 12, residual %.2f LSB", error));
        check_window("new N");
        await(LOCKED, LIMIT_CYCLES, relocked);
        check(relocked >= 0 && !cal_fail && !lol, "no lock at N = 12");
        end_case($sformatf("N=8 to 12 in lock: hand-over %0d and lock %0d cycles after the write, code %0d, residual %.2f LSB",
                           handover - written, relocked - written, present_code(), error));
    endtask

    // the ring drifts in lock until vctrl reaches one end of its range, then beyond reach
    task automatic from_end(input logic top);
        integer locked, lost, handover, relocked, code;
        real error, held_at, sign;
        string name;
        name = top ? "reacquire_from_top" : "reacquire_from_bottom";
        begin_case(name);
        sign = top ? -1.0 : 1.0;
        power_up(9, 1.0, REFERENCE);
        await(LOCKED, LIMIT_CYCLES, locked);
        check(locked >= 0, "no first lock");
        code = present_code();
        for (int i = 1; i <= 500; i++) begin
            @(posedge clk_ref);
            drift = sign * 0.07 * i / 500.0;
        end
        repeat (100) @(posedge clk_ref);
        held_at = vctrl;
        check(lock && !lol && (top ? vctrl > 0.8 : vctrl < 0.4), $sformatf("lock lost or vctrl %.3f V at the end of the ramp", vctrl));
        drift = sign * 0.12;
        await(LOL, LIMIT_CYCLES, lost);
        #1;
        check(lost >= 0 && hold && dut.state == SETTLE, "no lol");
        check(top ? vc1 > 0.8 : vc1 < 0.4, $sformatf("vc1 %.3f V when acquisition restarts", vc1));
        error = vc1;
        await(HANDOVER, LIMIT_CYCLES, handover);
        check(handover >= 0 && residual() < 0.5 && residual() > -0.5, $sformatf("hand-over, residual %.2f LSB", residual()));
        check_window("from the end of the range");
        await(LOCKED, LIMIT_CYCLES, relocked);
        check(relocked >= 0 && !cal_fail, "no relock");
        check(vctrl > 0.35 && vctrl < 0.85, $sformatf("vctrl %.3f V after relock", vctrl));
        end_case($sformatf("N=9 vctrl %.3f V in lock at %.0f %% drift, vc1 %.3f V at lol, code %0d to %0d, first window %0d cycles into hold, lock %0d cycles after lol",
                           held_at, sign * 7.0, error, code, present_code(), settled_for(), relocked - lost));
    endtask

    // the ring drifts in lock to beyond vctrl's reach by a fraction of a phase step a window
    task automatic slipping(input logic top, input integer divide, input real beyond);
        integer locked, lost, relocked, code;
        real target, start, final_drift;
        string side;
        side = top ? "top" : "bottom";
        begin_case($sformatf("slip_%s_%.1f", side, beyond));
        power_up(divide, 1.0, REFERENCE);
        await(LOCKED, LIMIT_CYCLES, locked);
        check(locked >= 0, "no first lock");
        code = present_code();
        start = code_ghz(code);
        target = divide / REFERENCE * (1.0 + (top ? -beyond : beyond) / (8.0 * divide));
        final_drift = target / (start * control_gain(top ? CONTROL_HIGH : CONTROL_LOW)) - 1.0;
        for (int i = 1; i <= 500 && !lol; i++) begin
            @(posedge clk_ref);
            drift = final_drift * i / 500.0;
        end
        await(LOL, 2 * LIMIT_CYCLES, lost);
        check(lost >= 0, $sformatf("no lol with the ring %.1f LSB beyond the control's reach", beyond));
        await(LOCKED, LIMIT_CYCLES, relocked);
        check(relocked >= 0 && !cal_fail && residual() < 0.5 && residual() > -0.5,
              $sformatf("no relock, residual %.2f LSB", residual()));
        end_case($sformatf("N=%0d drift to %.2f %% in lock, %.1f LSB beyond vctrl = %.2f V: lol %0d cycles after lock, code %0d to %0d, lock %0d cycles after lol",
                           divide, 100.0 * final_drift, beyond, top ? CONTROL_HIGH : CONTROL_LOW, lost - locked, code,
                           present_code(), relocked - lost));
    endtask

    // up and down swapped at the pump, so the loop runs away from every hand-over
    task automatic never_locks();
        integer handover, restarted, failed, last;
        begin_case("never_locks");
        power_up(10, 1.0, REFERENCE);
        pump_sign = -1;
        for (int i = 1; i <= 2; i++) begin
            await(HANDOVER, LIMIT_CYCLES, handover);
            await(HOLD, LIMIT_CYCLES, restarted);
            check(handover >= 0 && restarted - handover == LOCK_WAIT && !cal_fail && !lock && !lol,
                  $sformatf("restart %0d came %0d cycles after hand-over", i, restarted - handover));
        end
        await(HANDOVER, LIMIT_CYCLES, last);
        check(last >= 0, "no third hand-over");
        check_window("after the second restart");
        await(CAL_FAIL, LIMIT_CYCLES, failed);
        check(failed - last == LOCK_WAIT, $sformatf("cal_fail %0d cycles after the third hand-over", failed - last));
        check(handovers == 3 && lock_rises == 0 && lol_rises == 0, $sformatf("%0d hand-overs, %0d locks, %0d lol", handovers, lock_rises, lol_rises));
        repeat (300) @(posedge clk_ref);
        #1;
        check(cal_fail && hold && !pfd_en && dut.state == FAILED && handovers == 3, "cal_fail not held");
        end_case($sformatf("N=10 pump reversed: restarts %0d cycles after each hand-over, cal_fail %0d cycles after the third, %0d cycles after reset",
                           LOCK_WAIT, failed - last, failed - released));
    endtask

    // two hand-overs without lock, a third that locks, then the loop broken in lock
    task automatic late_lock();
        integer handover, restarted, locked, lost, failed, count;
        begin_case("restart_count_cleared");
        power_up(10, 1.0, REFERENCE);
        pump_sign = -1;
        for (int i = 1; i <= 2; i++) begin
            await(HANDOVER, LIMIT_CYCLES, handover);
            await(HOLD, LIMIT_CYCLES, restarted);
        end
        pump_sign = 1;
        await(LOCKED, LIMIT_CYCLES, locked);
        check(locked >= 0 && !cal_fail && handovers == 3, $sformatf("no lock on the third hand-over, %0d hand-overs", handovers));
        repeat (50) @(posedge clk_ref);
        pump_sign = -1;
        await(LOL, LIMIT_CYCLES, lost);
        check(lost >= 0, "no lol with the loop broken");
        count = handovers;
        await(CAL_FAIL, 4 * LIMIT_CYCLES, failed);
        check(failed >= 0 && handovers - count == 3, $sformatf("cal_fail after %0d hand-overs from lol", handovers - count));
        end_case($sformatf("N=10 lock on the third hand-over, then %0d hand-overs from lol to cal_fail", handovers - count));
    endtask

    task automatic registers();
        logic [7:0] value;
        logic [39:0] expected;
        integer handover, used;
        begin_case("registers");
        expected = {8'd20, 8'd100, 8'd128, 8'd8, 8'h01};
        power_up(8, 1.0, REFERENCE);
        for (int address = 0; address < 5; address++) begin
            read_register(4'(address), value);
            check(value == expected[8 * address +: 8], $sformatf("register %0d reads %h after reset", address, value));
        end
        read_register(4'h6, value);
        check(value == 8'd128, $sformatf("code reads %0d after reset", value));
        read_register(4'h5, value);
        check(value[3:0] == 4'h0 && value[6:4] == 3'd1, $sformatf("status %h after reset", value));
        write_register(4'h1, 8'd13);
        write_register(4'h1, 8'd7);
        read_register(4'h1, value);
        check(value == 8'd8 && ndiv == 4'd8, $sformatf("N = 7 or 13 taken, reads %0d", value));
        write_register(4'h1, 8'd11);
        read_register(4'h1, value);
        check(value == 8'd11 && ndiv == 4'd11, "N = 11 refused");
        write_register(4'h3, 8'd20);
        write_register(4'h4, 8'd5);
        write_register(4'h2, 8'd150);
        read_register(4'h3, value);
        check(value == 8'd20, "bias wait");
        read_register(4'h4, value);
        check(value == 8'd5, "ring wait");
        read_register(4'h2, value);
        check(value == 8'd150, "manual code");

        // manual code from the start, no acquisition
        write_register(4'h0, 8'h00);
        repeat (2) @(negedge clk_ref);
        check(pd && hold && !pfd_en && div_rst, "disable does not power down");
        used = windows_used;
        write_register(4'h0, 8'h03);
        read_register(4'h0, value);
        check(value == 8'h03, "control");
        await(HANDOVER, LIMIT_CYCLES, handover);
        check(handover >= 0 && present_code() == 150 && ndiv == 4'd11, $sformatf("manual hand-over at code %0d", present_code()));
        check(windows_used == used, "a window used in manual mode");
        read_register(4'h6, value);
        check(value == 8'd150, "code register in manual mode");
        read_register(4'h5, value);
        check(value[6:4] == 3'd4, $sformatf("state %0d in manual mode", value[6:4]));
        end_case("reset values, writes, refused N, manual code and disable");
    endtask

    task automatic out_of_range(input string name, input integer divide, input real reference, input real ring_scale,
                                input integer end_code);
        integer failed, earlier;
        begin_case(name);
        power_up(divide, ring_scale, reference);
        earlier = handovers;
        await(CAL_FAIL, LIMIT_CYCLES, failed);
        check(failed >= 0, "no cal_fail");
        check(handovers == earlier, "handed over");
        repeat (20) @(posedge clk_ref);
        #1;
        check(cal_fail && hold && !pfd_en && !lock && present_code() == end_code,
              $sformatf("cal_fail not held at code %0d", present_code()));
        end_case($sformatf("N=%0d reference %.1f MHz, ring scale %.2f, cal_fail at code %0d", divide, 1000.0 / reference,
                           ring_scale, present_code()));
    endtask

    initial begin
        integer windows_to_fine [8:12];

        // unknown outputs from reset on
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        note_unknown();

        for (int divide = 8; divide <= 12; divide++)
            cold_start(divide, divide == 8 ? FAST : divide == 12 ? SLOW : 1.0, REFERENCE);

        saturated(1'b1, 0.1);
        saturated(1'b1, 0.6);
        saturated(1'b1, 0.9);
        saturated(1'b1, 3.0);
        saturated(1'b0, 0.1);
        saturated(1'b0, 0.6);
        saturated(1'b0, 0.9);
        saturated(1'b0, 3.0);

        out_of_range("reference_high", 12, 1000.0 / 60.0, SLOW, 255);
        out_of_range("reference_low", 8, 1000.0 / 40.0, FAST, 0);
        out_of_range("reference_far_high", 12, 1000.0 / 90.0, 1.0, 255);
        cold_start(8, 1.0, 10.0);
        between(9, 32 * 4 + 14);
        between(12, 32 * 7 + 18);
        missing_reference();
        missing_in_acquisition();
        relock();
        new_divide();
        from_end(1'b1);
        from_end(1'b0);
        slipping(1'b1, 12, 0.5);
        slipping(1'b0, 8, 0.9);
        never_locks();
        late_lock();
        registers();

        for (int divide = 8; divide <= 12; divide++)
            coarse_sweep(divide, windows_to_fine[divide]);
        coarse_repeat(10, 0.4267, 12);

        for (int divide = 8; divide <= 12; divide++)
            $display("windows_to_fine_n%0d = %0d", divide, windows_to_fine[divide]);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("end of bench");
        $finish;
    end

    initial begin
        #(2e6);
        $display("FAIL simulation limit reached");
        $finish;
    end

endmodule
