`timescale 1ns/1ps

module ruban_ctrl_cosim (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic s0, s1, s2, s3, s4, s5, s6, s7,
    input  logic k0, k1, k2, k3, k4, k5,
    input  logic j0, j1, j2, j3, j4, j5,
    output logic b0, b1, b2, b3, b4, b5, b6,
    output logic n0, n1, n2, n3, n4,
    output logic ndiv0, ndiv1, ndiv2, ndiv3,
    output logic hold,
    output logic pfd_en,
    output logic div_rst,
    output logic pd,
    output logic lock,
    output logic lol,
    output logic cal_fail
);

    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_write;
    logic [7:0] reg_rdata;
    logic       started = 1'b0;
    logic       reset_n;

    // Icarus resets a flop only on an edge, and d_cosim can set rst_n before every process waits for
    // it, so the core sees rst_n from x one picosecond in
    initial #0.001 started = 1'b1;
    assign reset_n = started ? rst_n : 1'bx;

    ruban_ctrl core (
        .clk_ref   (clk_ref),
        .rst_n     (reset_n),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_write (reg_write),
        .reg_rdata (reg_rdata),
        .s         ({s7, s6, s5, s4, s3, s2, s1, s0}),
        .k         ({k5, k4, k3, k2, k1, k0}),
        .j         ({j5, j4, j3, j2, j1, j0}),
        // the behavioural loop never stops its reference, so the watchdog's clock is tied off
        .fb        (1'b0),
        .b         ({b6, b5, b4, b3, b2, b1, b0}),
        .n         ({n4, n3, n2, n1, n0}),
        .ndiv      ({ndiv3, ndiv2, ndiv1, ndiv0}),
        .hold      (hold),
        .pfd_en    (pfd_en),
        .div_rst   (div_rst),
        .pd        (pd),
        .lock      (lock),
        .lol       (lol),
        .cal_fail  (cal_fail)
    );

    // register writes on falling edges, sampled on the next rising edge
    task automatic write_register(input logic [3:0] address, input logic [7:0] value);
        @(negedge clk_ref);
        reg_addr = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge clk_ref);
        reg_write = 1'b0;
        reg_addr = 4'h0;
        reg_wdata = 8'h00;
    endtask

    integer ndiv;
    integer preset;
    integer bias_wait;
    integer ring_wait;
    logic   use_preset;
    logic   use_bias_wait;
    logic   use_ring_wait;

    initial begin
        reg_addr = 4'h0;
        reg_wdata = 8'h00;
        reg_write = 1'b0;
        if (!$value$plusargs("ndiv=%d", ndiv))
            ndiv = 8;
        use_preset = $value$plusargs("preset=%d", preset);
        use_bias_wait = $value$plusargs("bias_wait=%d", bias_wait);
        use_ring_wait = $value$plusargs("ring_wait=%d", ring_wait);

        // the waits are written last, so that the start-up cannot end before the other registers are set
        forever begin
            wait (rst_n === 1'b1);
            if (use_preset) begin
                write_register(4'h2, 8'(preset));
                write_register(4'h0, 8'h03);
            end
            write_register(4'h1, 8'(ndiv));
            if (use_bias_wait)
                write_register(4'h3, 8'(bias_wait));
            if (use_ring_wait)
                write_register(4'h4, 8'(ring_wait));
            wait (rst_n !== 1'b1);
        end
    end

endmodule
