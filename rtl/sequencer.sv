module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       manual,
    input  logic [7:0] bias_wait,
    input  logic [7:0] ring_wait,
    input  logic       done,
    input  logic       fail,
    input  logic       loss,
    input  logic       lock,
    input  logic       lost,
    input  logic       ndiv_change,
    output logic [2:0] state,
    output logic       pd,
    output logic       hold,
    output logic       pfd_en,
    output logic       div_rst,
    output logic       cal_fail
);

    localparam logic [2:0] OFF = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] RING = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] TRACK = 3'd4;
    localparam logic [2:0] FAILED = 3'd5;
    localparam logic [2:0] SETTLE = 3'd6;
    localparam logic [2:0] RELEASE = 3'd7;
    localparam int LOCK_WAIT = 256;
    // reference cycles of hold before a window counts. 640 ns at a 100 MHz reference covers the hold
    // bringing vctrl and vc1 from 0 V to vmid once the bias is up, as well as from either end of their range.
    localparam int HOLD_SETTLE = 64;
    localparam int RESTARTS = 3;

    logic [2:0] state_next;
    logic [7:0] cycles;
    logic [6:0] hold_cycles;
    logic [1:0] restarts;
    logic       settled;
    logic       timeout;

    assign settled = hold_cycles >= 7'(HOLD_SETTLE);
    assign timeout = !lock && cycles == 8'(LOCK_WAIT - 1);

    always_comb begin
        state_next = state;
        case (state)
            OFF:     state_next = BIAS;
            BIAS:    if (cycles + 8'd1 >= bias_wait) state_next = RING;
            RING:    if (cycles + 8'd1 >= ring_wait) state_next = manual ? TRACK : SETTLE;
            SETTLE:  if (settled && !lost) state_next = manual ? RELEASE : ACQUIRE;
            ACQUIRE: if (lost) state_next = SETTLE;
                     else if (done) state_next = RELEASE;
                     else if (fail) state_next = FAILED;
            // the divider is held in reset for this one cycle and starts on the hand-over edge
            RELEASE: state_next = TRACK;
            // acquire again on lol, a lost reference or without lock LOCK_WAIT cycles after hand-over,
            // and give up on the third hand-over in a row that never locks. A manual code has nothing
            // to acquire, so it stays in track and leaves lock, lol and cal_fail as they are, except
            // that a lost reference restarts the divider after the hold.
            TRACK:   if (lost || (!manual && loss)) state_next = SETTLE;
                     else if (!manual && timeout) state_next = restarts == 2'(RESTARTS - 1) ? FAILED : SETTLE;
            FAILED:  ;
            default: state_next = OFF;
        endcase

        // new N after the start-up waits
        if (ndiv_change && !manual && (state == SETTLE || state == ACQUIRE || state == RELEASE
                                       || state == TRACK || state == FAILED))
            state_next = SETTLE;

        if (!enable)
            state_next = OFF;
    end

    // outputs registered from the next state, so that div_rst falls on a reference edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            cycles <= '0;
            hold_cycles <= '0;
            restarts <= '0;
            pd <= 1'b1;
            hold <= 1'b1;
            pfd_en <= 1'b0;
            div_rst <= 1'b1;
            cal_fail <= 1'b0;
        end else begin
            state <= state_next;
            if (state_next != state)
                cycles <= '0;
            else if (cycles != 8'hff)
                cycles <= cycles + 8'd1;

            // hold counts from the end of the bias wait, since vmid comes from the bias
            if (state_next == OFF || state_next == BIAS || state_next == TRACK || lost)
                hold_cycles <= '0;
            else if (!settled)
                hold_cycles <= hold_cycles + 7'd1;

            if (state_next == OFF || lock || ndiv_change)
                restarts <= '0;
            else if (state == TRACK && state_next == SETTLE && timeout && !loss && !lost)
                restarts <= restarts + 2'd1;

            pd <= state_next == OFF;
            hold <= state_next != TRACK;
            pfd_en <= state_next == TRACK;
            div_rst <= state_next == OFF || state_next == BIAS || state_next == RING || state_next == RELEASE;
            cal_fail <= state_next == FAILED;
        end
    end

endmodule
