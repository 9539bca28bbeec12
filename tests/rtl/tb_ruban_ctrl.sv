`timescale 1ns/1ps

module tb_ruban_ctrl;

    import ring_sampler::*;

    localparam real BASE_GHZ = 0.290;
    localparam real BAND_RATIO = 1.137;
    localparam real FINE_RANGE = 0.23;
    localparam real LOOP_PROPORTIONAL = 0.4;
    localparam real LOOP_INTEGRAL = 0.05;
    localparam real LOOP_RANGE = 0.07;
    localparam int  START_CYCLES = 60;
    localparam int  CASE_CYCLES = 400;
    localparam int  LOCK_WAIT = 256;
    localparam int  DITHER_CYCLES = 2000;
    localparam int  MANUAL_CYCLES = 800;

    `include "controller.svh"

    // decoder alone, for single wrong bits
    logic [7:0]        probe_s = 8'h0f;
    logic [2:0]        probe_p;
    logic signed [8:0] probe_q;
    logic              probe_valid;

    fcomp probe (
        .clk   (clk_ref),
        .rst_n (1'b1),
        .s     (probe_s),
        .k     (6'd0),
        .j     (6'd0),
        .ndiv  (4'd8),
        .p     (probe_p),
        .q     (probe_q),
        .valid (probe_valid)
    );

    // behavioural ring: bands 13.7 % apart, 23 % fine range, scale for the corner
    real    period = 20.0;
    real    scale = 1.0;
    real    stuck = 0.0;
    real    drift = 0.0;
    real    slip = 0.0;
    logic   pinned = 1'b0;
    logic   dither = 1'b0;
    real    phase = 0.0;
    real    frequency = 0.0;
    real    tuning = 0.0;
    real    integral = 0.0;
    real    restart_phase = 0.0;
    real    last_edge = 0.0;
    integer restart_edge = 0;
    integer edges = 0;
    integer since_reset = 0;
    logic   trace = 1'b0;
    integer failures = 0;
    integer window_code [6];
    integer lock_rises = 0;
    integer lol_rises = 0;
    integer hold_rises = 0;

    function automatic real code_ghz(input integer code);
        return scale * ring_ghz(BASE_GHZ, BAND_RATIO, FINE_RANGE, code / 32, code % 32);
    endfunction

    function automatic real output_ghz(input logic [6:0] thermometer, input logic [4:0] fine);
        return code_ghz(32 * band_of(thermometer) + fine);
    endfunction

    // frequency error of the present code in phase steps a window
    function automatic real residual(input integer divide);
        return (output_ghz(b, n) * (1.0 + drift) * period - divide) * 8.0;
    endfunction

    always #(period / 2.0) clk_ref = !clk_ref;

    // ring, sampler and analog loop, one window a reference cycle
    always @(posedge clk_ref) begin
        logic [7:0] s_next;
        logic [5:0] k_next;
        logic [5:0] j_next;
        real error;
        real sampled;
        last_edge = $realtime;
        edges = edges + 1;
        since_reset = rst_n ? since_reset + 1 : 0;
        if (trace && dut.state == 3'd3)
            $display("  window %0d code %0d q %0d mode %0d skip %0d", since_reset, dut.code, dut.q,
                     dut.acquisition.mode, dut.acquisition.skip);

        // the q decided on now is the window that ended two edges ago, and a fine sum has three more
        for (int i = 5; i > 0; i--)
            window_code[i] = window_code[i - 1];
        window_code[0] = dut.code;
        if (dut.state == 3'd3 && (dut.acquisition.code_next != dut.code || dut.acquisition.done))
            for (int i = 2; i < (dut.acquisition.mode == 1'b1 ? 6 : 3); i++)
                if (window_code[i] != dut.code) begin
                    $display("FAIL decision on a window of code %0d at code %0d", window_code[i], dut.code);
                    failures = failures + 1;
                end

        // ring and sampler, the sample moved by a random step either way under dither
        phase = phase + frequency * period;
        sampled = phase;
        if (dither)
            sampled = phase + ($unsigned($random(seed)) % 3) / 8.0 - 0.125;

        s_next = phases(sampled);
        k_next = count_k(sampled);
        j_next = count_j(sampled);
        s <= #0.2 s_next;
        k <= #0.2 k_next;
        j <= #0.2 j_next;

        // analog loop stand-in, faster than the real one
        if (!hold && pfd_en && !div_rst) begin
            error = phase - restart_phase - ndiv * (edges - restart_edge);
            integral = integral + error;
            tuning = -(LOOP_PROPORTIONAL * error + LOOP_INTEGRAL * integral) / ndiv;
            if (tuning > LOOP_RANGE)
                tuning = LOOP_RANGE;
            if (tuning < -LOOP_RANGE)
                tuning = -LOOP_RANGE;
        end else begin
            tuning = 0.0;
            integral = 0.0;
        end

        // pinned: slip phase steps a window off while lock is high, as with vctrl at the end of its range
        #0.5;
        frequency = (stuck > 0.0 ? stuck : output_ghz(b, n)) * (1.0 + tuning) * (1.0 + drift);
        if (pinned && lock)
            frequency = (ndiv + slip / 8.0) / period;
    end

    always @(negedge div_rst) begin
        restart_phase = phase;
        restart_edge = edges;
    end

    always @(posedge lock) lock_rises = lock_rises + 1;
    always @(posedge lol) lol_rises = lol_rises + 1;
    always @(posedge hold) hold_rises = hold_rises + 1;

    // checks on every edge
    always @(negedge clk_ref) begin
        if ($isunknown({reg_rdata, b, n, ndiv, hold, pfd_en, div_rst, pd, lock, lol, cal_fail})) begin
            $display("FAIL unknown output at %0t", $time);
            failures = failures + 1;
        end
        if (b !== 7'h7f << band_of(b)) begin
            $display("FAIL band %b is not a thermometer at %0t", b, $time);
            failures = failures + 1;
        end
        if (!(hold === !pfd_en && (hold || !div_rst))) begin
            $display("FAIL hold %b pfd_en %b div_rst %b disagree at %0t", hold, pfd_en, div_rst, $time);
            failures = failures + 1;
        end
        if (cal_fail && (!hold || pfd_en)) begin
            $display("FAIL cal_fail without hold at %0t", $time);
            failures = failures + 1;
        end
    end

    always @(hold or pfd_en or div_rst or pd or b or n) begin
        if (rst_n && $realtime - last_edge > 1.0) begin
            $display("FAIL output moved %.2f ns after a reference edge", $realtime - last_edge);
            failures = failures + 1;
        end
    end

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            $display("FAIL %s", what);
            failures = failures + 1;
        end
    endtask

    `include "register_port.svh"

    task automatic restart(input integer divide, input real ref_period, input real ring_scale);
        rst_n = 1'b0;
        period = ref_period;
        scale = ring_scale;
        stuck = 0.0;
        drift = 0.0;
        phase = 100.0 + ($unsigned($random(seed)) % 1000) / 1000.0;
        frequency = code_ghz(128);
        repeat (3) @(negedge clk_ref);
        check(pd === 1'b1 && hold === 1'b1 && pfd_en === 1'b0 && div_rst === 1'b1, "outputs in reset");
        check(b === 7'b1110000 && n === 5'd0 && ndiv === 4'd8, "code 128 and N = 8 in reset");
        rst_n = 1'b1;
        write_register(4'h1, 8'(divide));
    endtask

    // cycles from the end of reset to the hand-over, or -1 on cal_fail or time-out
    task automatic await_end(output integer handover, output integer acquisition);
        integer cycles;
        integer start;
        handover = -1;
        acquisition = -1;
        start = -1;
        cycles = 0;
        while (cycles < CASE_CYCLES && handover < 0 && !cal_fail) begin
            @(posedge clk_ref);
            #1;
            cycles = cycles + 1;
            if (start < 0 && dut.state == 3'd3)
                start = since_reset;
            if (!hold)
                handover = since_reset;
        end
        if (start >= 0)
            acquisition = (handover >= 0 ? handover : since_reset) - start;
    endtask

    task automatic await_lock(output integer cycles);
        cycles = 0;
        while (cycles < CASE_CYCLES && !lock) begin
            @(posedge clk_ref);
            #1;
            cycles = cycles + 1;
        end
        if (!lock)
            cycles = -1;
    endtask

    typedef enum {HOLD_HIGH, HOLD_LOW, LOCK_HIGH, LOL_HIGH} watch_t;

    // edge count at the first edge that shows the event, or -1 after CASE_CYCLES
    task automatic await_event(input watch_t what, output integer at);
        integer cycles;
        logic seen;
        at = -1;
        cycles = 0;
        while (cycles < CASE_CYCLES && at < 0) begin
            @(posedge clk_ref);
            #1;
            cycles = cycles + 1;
            case (what)
                HOLD_HIGH: seen = hold;
                HOLD_LOW:  seen = !hold;
                LOCK_HIGH: seen = lock;
                default:   seen = lol;
            endcase
            if (seen)
                at = since_reset;
        end
    endtask

    // every position with no wrong bit and with each single wrong bit
    task automatic decode();
        logic [15:0] doubled;
        integer worst, distance;
        worst = 0;
        for (int position = 0; position < 8; position++) begin
            for (int flip = -1; flip < 8; flip++) begin
                doubled = {8'h0f, 8'h0f} << ((position + 5) % 8);
                probe_s = doubled[15:8] ^ (flip < 0 ? 8'h00 : 8'h01 << flip);
                @(negedge clk_ref);
                distance = (probe_p - position + 8) % 8;
                if (distance > 4)
                    distance = 8 - distance;
                check(distance <= (flip < 0 ? 0 : 1), $sformatf("p %0d decoded %0d with bit %0d wrong", position, probe_p, flip));
                if (distance > worst)
                    worst = distance;
            end
        end
        $display("case decode worst error %0d step with one wrong bit", worst);
    endtask

    task automatic acquire(input string name, input integer divide, input real ring_scale);
        integer handover, acquisition, locked, code;
        real error;
        restart(divide, 20.0, ring_scale);
        await_end(handover, acquisition);
        code = {3'(band_of(b)), n};
        error = residual(divide);
        check(handover >= START_CYCLES, $sformatf("%s hand-over after %0d cycles, before the start-up", name, handover));
        // the code kept is at most 0.125 LSB past half a step, and a step here is 0.71 LSB at most
        check(error < 0.5 && error > -0.5, $sformatf("%s residual %.2f LSB", name, error));
        await_lock(locked);
        check(locked >= 0, $sformatf("%s no lock", name));
        check(!lol && !cal_fail, $sformatf("%s lol or cal_fail", name));
        check({3'(band_of(b)), n} == 8'(code), $sformatf("%s code moved after hand-over", name));
        $display("case %s N=%0d scale=%.2f code=%0d residual=%.2f LSB acquisition=%0d windows handover=%0d lock=%0d cycles",
                 name, divide, ring_scale, code, error, acquisition, handover, handover + locked);
    endtask

    task automatic out_of_range(input string name, input integer divide, input real ref_period, input integer end_code);
        integer handover, acquisition;
        restart(divide, ref_period, 1.0);
        await_end(handover, acquisition);
        check(cal_fail === 1'b1, $sformatf("%s no cal_fail", name));
        check(handover < 0, $sformatf("%s handed over", name));
        check({3'(band_of(b)), n} == 8'(end_code), $sformatf("%s code %0d", name, {3'(band_of(b)), n}));
        repeat (20) @(negedge clk_ref);
        check(cal_fail && hold && !pfd_en && dut.state == 3'd5, $sformatf("%s cal_fail not held", name));
        $display("case %s N=%0d fref=%.2f MHz cal_fail after %0d windows", name, divide, 1000.0 / ref_period, acquisition);
    endtask

    // reference set so that the ring at an end code is off by error phase steps
    task automatic saturated(input string name, input integer divide, input integer end_code, input real error,
                             input logic expect_fail);
        integer handover, acquisition;
        real ref_period;
        string outcome;
        ref_period = (divide + error / 8.0) / code_ghz(end_code);
        restart(divide, ref_period, 1.0);
        await_end(handover, acquisition);
        check(cal_fail === expect_fail, $sformatf("%s cal_fail %b", name, cal_fail));
        check(expect_fail || handover >= 0, $sformatf("%s no hand-over", name));
        check({3'(band_of(b)), n} == 8'(end_code), $sformatf("%s left code %0d", name, end_code));
        outcome = cal_fail ? "cal_fail" : "hand-over";
        $display("case %s N=%0d code=%0d error=%.1f LSB %s after %0d windows", name, divide, end_code, error,
                 outcome, acquisition);
    endtask

    // N written just after hand-over at N = 8, with the reference moved by shift at the same time
    task automatic renew(input string name, input integer divide, input real shift);
        integer handover, acquisition, written, released, locked;
        real error;
        restart(8, 20.0, 1.0);
        await_end(handover, acquisition);
        check(handover >= 0 && !cal_fail, $sformatf("%s no hand-over at N = 8", name));
        period = 20.0 / (1.0 + shift);
        write_register(4'h1, 8'(divide));
        written = since_reset;
        check(ndiv == 4'(divide) && hold && !pfd_en && dut.state == 3'd6,
              $sformatf("%s N write did not restart acquisition", name));
        await_event(HOLD_LOW, released);
        await_event(LOCK_HIGH, locked);
        error = residual(divide);
        check(released >= 0 && locked >= 0 && !cal_fail && !lol, $sformatf("%s no lock at N = %0d", name, divide));
        check(error < 1.0 && error > -1.0, $sformatf("%s residual %.2f LSB", name, error));
        $display("case %s N=8 to %0d fref=%.2f MHz: hand-over at %0d, N written %0d later and hold at once, hand-over %0d and lock %0d cycles after the write, residual=%.2f LSB",
                 name, divide, 1000.0 / period, handover, written - handover, released - written, locked - written, error);
    endtask

    // reference moved by shift just after hand-over, beyond the reach of the analog loop
    task automatic reference_shift(input string name, input integer divide, input real shift);
        integer handover, acquisition, rises, restarted, released, locked;
        real error;
        restart(divide, 20.0, 1.0);
        await_end(handover, acquisition);
        check(handover >= 0 && !cal_fail, $sformatf("%s no hand-over", name));
        period = 20.0 / (1.0 + shift);
        rises = lock_rises;
        await_event(HOLD_HIGH, restarted);
        check(restarted - handover == LOCK_WAIT && lock_rises == rises && !lol,
              $sformatf("%s acquisition again %0d cycles after hand-over, %0d locks", name, restarted - handover, lock_rises - rises));
        await_event(HOLD_LOW, released);
        await_event(LOCK_HIGH, locked);
        error = residual(divide);
        check(released >= 0 && locked >= 0 && !cal_fail && !lol, $sformatf("%s no lock after the shift", name));
        check(error < 1.0 && error > -1.0, $sformatf("%s residual %.2f LSB", name, error));
        $display("case %s N=%0d fref=%.2f MHz: hand-over at %0d, acquisition again %0d, hand-over %0d and lock %0d cycles after it, residual=%.2f LSB",
                 name, divide, 1000.0 / period, handover, restarted - handover, released - handover, locked - handover, error);
    endtask

    // ring pinned off by error phase steps a window from lock until lol, then released
    task automatic slipping(input string name, input integer divide, input real error);
        integer handover, acquisition, locked, start, lost, released, relocked;
        restart(divide, 20.0, 1.0);
        await_end(handover, acquisition);
        await_lock(locked);
        check(locked >= 0 && !lol, $sformatf("%s no first lock", name));
        slip = error;
        pinned = 1'b1;
        start = since_reset;
        await_event(LOL_HIGH, lost);
        pinned = 1'b0;
        check(lost >= 0 && !lock && hold && !pfd_en && dut.state == 3'd6,
              $sformatf("%s no lol or no acquisition after it", name));
        await_event(HOLD_LOW, released);
        await_event(LOCK_HIGH, relocked);
        check(released >= 0 && relocked >= 0 && lol && !cal_fail, $sformatf("%s no second lock", name));
        check(residual(divide) < 1.0 && residual(divide) > -1.0, $sformatf("%s residual %.2f LSB", name, residual(divide)));
        $display("case %s N=%0d slip=%.1f LSB: lock at %0d, lol and acquisition %0d cycles into the slip, hand-over %0d and lock %0d cycles after lol",
                 name, divide, error, handover + locked, lost - start, released - lost, relocked - lost);
        slip = 0.0;
    endtask

    // zero average error with the sample moved a step either way at random
    task automatic dithering(input string name, input integer divide);
        integer handover, acquisition, locked, holds, losses, worst;
        restart(divide, 20.0, 1.0);
        await_end(handover, acquisition);
        await_lock(locked);
        check(locked >= 0, $sformatf("%s no lock", name));
        slip = 0.0;
        pinned = 1'b1;
        dither = 1'b1;
        holds = hold_rises;
        losses = lol_rises;
        worst = 0;
        repeat (DITHER_CYCLES) begin
            @(posedge clk_ref);
            #1;
            if (dut.detector.displacement > worst)
                worst = dut.detector.displacement;
            if (-dut.detector.displacement > worst)
                worst = -dut.detector.displacement;
        end
        check(lock && !lol && lol_rises == losses && hold_rises == holds, $sformatf("%s lock lost under dither", name));
        $display("case %s N=%0d lock at %0d, held %0d cycles under a one-step dither, largest total %0d steps",
                 name, divide, handover + locked, DITHER_CYCLES, worst);
        pinned = 1'b0;
        dither = 1'b0;
    endtask

    initial begin
        integer handover, acquisition, relocked, code, written, holds, begun;
        logic [7:0] value;

        // unknown outputs in reset
        trace = $test$plusargs("trace");
        rst_n = 1'b0;
        #1;
        check(!$isunknown({reg_rdata, b, n, ndiv, hold, pfd_en, div_rst, pd, lock, lol, cal_fail}), "unknown output in reset");

        decode();

        acquire("typical8", 8, 1.0);
        acquire("typical12", 12, 1.0);
        acquire("typical10", 10, 1.03);
        acquire("slow8", 8, 0.75);
        acquire("slow12", 12, 0.75);
        acquire("fast8", 8, 1.25);
        acquire("fast12", 12, 1.25);
        acquire("offset9", 9, 0.97);
        acquire("offset11", 11, 1.05);

        out_of_range("high12", 12, 1000.0 / 80.0, 255);
        out_of_range("low8", 8, 1000.0 / 30.0, 0);

        saturated("top-0.6", 12, 255, -0.6, 1'b0);
        saturated("top-3", 12, 255, -3.0, 1'b1);
        saturated("bottom+0.6", 8, 0, 0.6, 1'b0);
        saturated("bottom+3", 8, 0, 3.0, 1'b1);

        // time-out with a ring that ignores its code, 2.5 phase steps fast
        restart(8, 20.0, 1.0);
        stuck = (8.0 + 2.5 / 8.0) / 20.0;
        await_end(handover, acquisition);
        check(cal_fail === 1'b1 && acquisition == 64, $sformatf("time-out after %0d windows", acquisition));
        $display("case timeout N=8 stuck ring cal_fail after %0d windows at code %0d", acquisition, {3'(band_of(b)), n});

        // loss of lock and acquisition again from the present code
        acquire("lol12", 12, 1.0);
        code = {3'(band_of(b)), n};
        drift = 0.12;
        handover = 0;
        while (handover < CASE_CYCLES && !lol) begin
            @(posedge clk_ref);
            handover = handover + 1;
        end
        check(lol === 1'b1, "no lol after a 12 % step");
        #1;
        check(hold && !pfd_en && !lock && dut.state == 3'd6, "acquisition values after lol");
        await_end(handover, acquisition);
        check(handover >= 0 && residual(12) <= 1.0 && residual(12) >= -1.0, "no second hand-over");
        await_lock(relocked);
        check(relocked >= 0 && lol, "no relock or lol cleared");
        $display("case lol12 code %0d to %0d, acquisition=%0d windows, lock=%0d cycles after hand-over",
                 code, {3'(band_of(b)), n}, acquisition, relocked);
        write_register(4'h5, 8'h02);
        #1;
        check(!lol && lock, "lol not cleared by a write");

        // no lock after hand-over, and N written after the start-up waits
        renew("renew8to12", 12, 0.0);
        renew("renew8to12-fref+10%", 12, 0.1);
        reference_shift("fref-10%", 8, -0.1);

        // new N during acquisition
        restart(8, 20.0, 1.0);
        wait (dut.state == 3'd3);
        begun = since_reset;
        repeat (10) @(negedge clk_ref);
        write_register(4'h1, 8'd12);
        written = since_reset;
        check(dut.state == 3'd6 && dut.acquisition.windows == 7'd0 && ndiv == 4'd12, "acquisition not restarted by N");
        await_event(HOLD_LOW, handover);
        await_event(LOCK_HIGH, relocked);
        check(handover >= 0 && relocked >= 0 && residual(12) < 0.5 && residual(12) > -0.5, "no lock after N written in acquisition");
        $display("case renew-acquire N=8 to 12 written %0d cycles into acquisition, hand-over %0d and lock %0d cycles after the write, residual=%.2f LSB",
                 written - begun, handover - written, relocked - written, residual(12));

        // new N after cal_fail
        restart(8, 1000.0 / 30.0, 1.0);
        await_end(handover, acquisition);
        check(cal_fail === 1'b1, "renew-failed no cal_fail at N = 8");
        write_register(4'h1, 8'd12);
        written = since_reset;
        check(!cal_fail && hold && dut.state == 3'd6, "cal_fail not cleared by a new N");
        await_event(HOLD_LOW, handover);
        await_event(LOCK_HIGH, relocked);
        check(handover >= 0 && relocked >= 0 && residual(12) < 0.5 && residual(12) > -0.5, "no lock at N = 12 after cal_fail");
        $display("case renew-failed fref=30.00 MHz cal_fail at N=8, N=12 written: hand-over %0d and lock %0d cycles after the write, residual=%.2f LSB",
                 handover - written, relocked - written, residual(12));

        // loss of lock below a step a window, and dither
        slipping("slip+0.5", 8, 0.5);
        slipping("slip-0.5", 12, -0.5);
        slipping("slip+0.9", 12, 0.9);
        slipping("slip-0.9", 8, -0.9);
        dithering("dither", 10);

        // preset code, acquisition skipped, and neither the lock timer nor a new N acquires
        restart(10, 20.0, 1.0);
        write_register(4'h2, 8'd150);
        write_register(4'h0, 8'h03);
        await_end(handover, acquisition);
        check(handover >= START_CYCLES && acquisition < 0, $sformatf("preset hand-over at %0d", handover));
        check({3'(band_of(b)), n} == 8'd150 && ndiv == 4'd10, "preset code or N");
        holds = hold_rises;
        write_register(4'h1, 8'd9);
        repeat (MANUAL_CYCLES) @(negedge clk_ref);
        check(hold_rises == holds && !hold && dut.state == 3'd4 && {3'(band_of(b)), n} == 8'd150,
              "manual code left track");
        check(!lock && !lol && !cal_fail, "manual code flags");
        $display("case preset code=150 N=10 hand-over=%0d cycles, still in track %0d cycles later without lock after N=9 written",
                 handover, MANUAL_CYCLES);

        // register port
        restart(8, 20.0, 1.0);
        write_register(4'h1, 8'd13);
        read_register(4'h1, value);
        check(value == 8'd8 && ndiv == 4'd8, "N = 13 not refused");
        write_register(4'h1, 8'd7);
        check(ndiv == 4'd8, "N = 7 not refused");
        write_register(4'h1, 8'd12);
        read_register(4'h1, value);
        check(value == 8'd12 && ndiv == 4'd12, "N = 12 refused");
        read_register(4'h6, value);
        check(value == 8'd128, "code register");
        read_register(4'h5, value);
        check(value[6:4] == 3'd1, $sformatf("status %h", value));
        write_register(4'h0, 8'h00);
        repeat (2) @(negedge clk_ref);
        check(pd && hold && !pfd_en, "disable does not power down");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
