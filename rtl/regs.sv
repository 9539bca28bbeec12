module regs (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [3:0]        addr,
    input  logic [7:0]        wdata,
    input  logic              write,
    output logic [7:0]        rdata,
    input  logic              lock,
    input  logic              lol,
    input  logic              cal_fail,
    input  logic              lost,
    input  logic [2:0]        state,
    input  logic [7:0]        code,
    input  logic signed [8:0] q,
    output logic              enable,
    output logic              manual,
    output logic [3:0]        ndiv,
    output logic [7:0]        manual_code,
    output logic [7:0]        bias_wait,
    output logic [7:0]        ring_wait,
    output logic              clear_lol,
    output logic              ndiv_change
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] DIVIDE = 4'h1;
    localparam logic [3:0] MANUAL_CODE = 4'h2;
    localparam logic [3:0] BIAS_WAIT = 4'h3;
    localparam logic [3:0] RING_WAIT = 4'h4;
    localparam logic [3:0] STATUS = 4'h5;
    localparam logic [3:0] CODE = 4'h6;
    localparam logic [3:0] ERROR = 4'h7;

    logic [7:0] error;
    logic       ndiv_allowed;
    logic       ref_lost;

    // q saturated to a signed byte
    assign error = q > 9'sd127 ? 8'h7f : q < -9'sd128 ? 8'h80 : q[7:0];

    assign clear_lol = write && addr == STATUS && wdata[1];
    assign ndiv_allowed = wdata >= 8'd8 && wdata <= 8'd12;
    assign ndiv_change = write && addr == DIVIDE && ndiv_allowed && wdata[3:0] != ndiv;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            manual <= 1'b0;
            ndiv <= 4'd8;
            manual_code <= 8'd128;
            // waits cover the bias start (1 us) and the ring start (200 ns) up to a 100 MHz reference
            bias_wait <= 8'd100;
            ring_wait <= 8'd20;
        end else if (write) begin
            case (addr)
                CONTROL: {manual, enable} <= wdata[1:0];
                // divide values outside 8 to 12 are refused
                DIVIDE: if (ndiv_allowed) ndiv <= wdata[3:0];
                MANUAL_CODE: manual_code <= wdata;
                BIAS_WAIT: bias_wait <= wdata;
                RING_WAIT: ring_wait <= wdata;
                default: ;
            endcase
        end
    end

    // a reference lost since the last clear, seen when it returns
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ref_lost <= 1'b0;
        else if (lost)
            ref_lost <= 1'b1;
        else if (write && addr == STATUS && wdata[3])
            ref_lost <= 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CONTROL: rdata <= {6'd0, manual, enable};
                DIVIDE: rdata <= {4'd0, ndiv};
                MANUAL_CODE: rdata <= manual_code;
                BIAS_WAIT: rdata <= bias_wait;
                RING_WAIT: rdata <= ring_wait;
                STATUS: rdata <= {1'b0, state, ref_lost, cal_fail, lol, lock};
                CODE: rdata <= code;
                ERROR: rdata <= error;
                default: rdata <= '0;
            endcase
        end
    end

endmodule
