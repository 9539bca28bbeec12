module ruban_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    input  logic [7:0] s,
    input  logic [5:0] k,
    input  logic [5:0] j,
    input  logic       fb,
    output logic [6:0] b,
    output logic [4:0] n,
    output logic [3:0] ndiv,
    output logic       hold,
    output logic       pfd_en,
    output logic       div_rst,
    output logic       pd,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

    localparam logic [2:0] OFF = 3'd0;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] TRACK = 3'd4;

    logic              enable;
    logic              manual;
    logic [7:0]        manual_code;
    logic [7:0]        bias_wait;
    logic [7:0]        ring_wait;
    logic              clear_lol;
    logic              ndiv_change;
    logic [2:0]        state;
    logic [2:0]        p;
    logic signed [8:0] q;
    logic              valid;
    logic [7:0]        code;
    logic              done;
    logic              fail;
    logic              loss;
    logic              acquiring;
    logic              missing;
    logic              lost;
    logic              locked;
    logic              held;
    logic              enabled;
    logic              failed;
    logic              acknowledge;

    regs registers (
        .clk         (clk_ref),
        .rst_n       (rst_n),
        .addr        (reg_addr),
        .wdata       (reg_wdata),
        .write       (reg_write),
        .rdata       (reg_rdata),
        .lock        (locked && !held),
        .lol         (lol),
        .cal_fail    (failed),
        .lost        (lost),
        .state       (state),
        .code        (code),
        .q           (q),
        .enable      (enable),
        .manual      (manual),
        .ndiv        (ndiv),
        .manual_code (manual_code),
        .bias_wait   (bias_wait),
        .ring_wait   (ring_wait),
        .clear_lol   (clear_lol),
        .ndiv_change (ndiv_change)
    );

    sequencer control (
        .clk         (clk_ref),
        .rst_n       (rst_n),
        .enable      (enable),
        .manual      (manual),
        .bias_wait   (bias_wait),
        .ring_wait   (ring_wait),
        .done        (done),
        .fail        (fail),
        .loss        (loss),
        .lock        (locked),
        .lost        (lost),
        .ndiv_change (ndiv_change),
        .state       (state),
        .pd          (pd),
        .hold        (held),
        .pfd_en      (enabled),
        .div_rst     (div_rst),
        .cal_fail    (failed)
    );

    watchdog reference (
        .clk_ref     (clk_ref),
        .fb          (fb),
        .rst_n       (rst_n),
        .acknowledge (acknowledge),
        .missing     (missing),
        .lost        (lost)
    );

    // loss answered once the sequencer holds
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            acknowledge <= 1'b0;
        else
            acknowledge <= lost && held;
    end

    // with the reference missing the reference domain stands still, so the watchdog's own flop holds
    // vctrl at vmid through hold, stops the detector and flags the loss on cal_fail
    assign hold = held || missing;
    assign pfd_en = enabled && !missing;
    assign lock = locked && !held && !missing;
    assign cal_fail = failed || missing;

    fcomp comparator (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .s     (s),
        .k     (k),
        .j     (j),
        .ndiv  (ndiv),
        .p     (p),
        .q     (q),
        .valid (valid)
    );

    // a new N during acquisition drops the windows measured so far
    assign acquiring = state == ACQUIRE && !ndiv_change;

    acq acquisition (
        .clk         (clk_ref),
        .rst_n       (rst_n),
        .start       (state == OFF),
        .run         (acquiring),
        .manual      (manual),
        .manual_code (manual_code),
        .q           (q),
        .valid       (valid),
        .ndiv        (ndiv),
        .code        (code),
        .band        (b),
        .done        (done),
        .fail        (fail)
    );

    assign n = code[4:0];

    lockdet detector (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .run   (state == TRACK),
        .clear (clear_lol || state == OFF),
        .p     (p),
        .q     (q),
        .valid (valid),
        .lock  (locked),
        .lol   (lol),
        .loss  (loss)
    );

endmodule
