`timescale 1ns/1ps

module tb_power;

    import ring_sampler::*;

    localparam int DIVIDE = 12;
    localparam int LIMIT_CYCLES = 1000;
    // reference cycles in lock before the window, and in it
    localparam int TRACK_CYCLES = 50;
    localparam int WINDOW_CYCLES = 200;
    // the window starts and ends this long after a reference edge, once the sampler words have moved
    localparam real EDGE_OFFSET = 1.0;

    `include "controller.svh"

    `include "analog_loop.svh"

    always @(posedge clk_ref) begin
        real at;
        reference_edge(at);
        sample_and_pump(at);
    end

    `include "register_port.svh"

    // outputs before each rising edge, to compare the routed netlist against the RTL
    logic tracing = 1'b0;

    always @(negedge clk_ref)
        if (tracing)
            $display("trace %0d %h %h %h %h %b%b%b%b%b%b%b", edges, reg_rdata, b, n, ndiv,
                     hold, pfd_en, div_rst, pd, lock, lol, cal_fail);

    string  window;
    string  dump;
    integer failures = 0;
    integer fb_rises = 0;
    integer window_rises = 0;

    always @(posedge fb) fb_rises = fb_rises + 1;

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            $display("FAIL %s at %0t", what, $time);
            failures = failures + 1;
        end
    endtask

    task automatic finish(input real start);
        $display("window_start_ns = %.3f", start);
        $display("window_end_ns = %.3f", $realtime);
        $display("fb_rises = %0d", fb_rises - window_rises);
        $display("failures = %0d", failures);
        $display("end of bench");
        $dumpflush;
        $finish;
    endtask

    initial begin
        integer released, locked, count;
        real start;
        if (!$value$plusargs("window=%s", window) || !(window == "lock" || window == "startup")) begin
            $display("FAIL no +window=lock or +window=startup");
            $finish;
        end
        if ($value$plusargs("vcd=%s", dump))
            $dumpfile(dump);

        rst_n = 1'b0;
        phase = 100.0 + ($unsigned($random(seed)) % 1000) / 1000.0;
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        tracing = 1'b1;
        released = edges;
        start = $realtime;
        window_rises = fb_rises;
        if (window == "startup" && dump != "")
            $dumpvars(0, dut);
        write_register(4'h1, 8'(DIVIDE));

        locked = -1;
        count = 0;
        while (count < LIMIT_CYCLES && locked < 0) begin
            @(posedge clk_ref);
            #(EDGE_OFFSET);
            count = count + 1;
            if (lock === 1'b1)
                locked = edges;
        end
        check(locked >= 0, $sformatf("no lock within %0d cycles", LIMIT_CYCLES));
        $display("lock_cycles = %0d", locked - released);
        if (window == "lock" && locked >= 0) begin
            repeat (TRACK_CYCLES) @(posedge clk_ref);
            #(EDGE_OFFSET);
            start = $realtime;
            window_rises = fb_rises;
            if (dump != "")
                $dumpvars(0, dut);
            repeat (WINDOW_CYCLES) begin
                @(negedge clk_ref);
                check(lock && !lol && !cal_fail && !hold && pfd_en && ndiv == 4'(DIVIDE), "lock not held in the window");
                @(posedge clk_ref);
            end
            #(EDGE_OFFSET);
            $display("window_cycles = %0d", WINDOW_CYCLES);
        end
        finish(start);
    end

    initial begin
        #(REFERENCE * (LIMIT_CYCLES + TRACK_CYCLES + WINDOW_CYCLES + 20));
        $display("FAIL simulation limit reached");
        $finish;
    end

endmodule
