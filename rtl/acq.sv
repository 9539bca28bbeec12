module acq (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              run,
    input  logic              manual,
    input  logic [7:0]        manual_code,
    input  logic signed [8:0] q,
    input  logic              valid,
    input  logic [3:0]        ndiv,
    output logic [7:0]        code,
    output logic [6:0]        band,
    output logic              done,
    output logic              fail
);

    localparam logic [7:0] START_CODE = 8'd128;
    // the sampler's words are registered once more here, so two windows still ran on the old code
    localparam logic [1:0] DISCARD = 2'd2;
    localparam int WINDOWS = 64;
    // windows from the turn to the end of the eight-window comparison
    localparam int COMPARE = 4 + DISCARD + 8;

    typedef enum logic {COARSE, FINE} mode_t;
    // four-window sums a code, then eight windows on each of the two codes either side of the target
    typedef enum logic [1:0] {SEARCH, EXTEND, OTHER, OTHER_EXTEND} stage_t;

    mode_t      mode;
    stage_t     stage;
    logic [1:0] skip;
    logic [1:0] summed;
    logic       strike;
    logic [6:0] windows;
    logic signed [11:0] sum;
    // the last fine sum, kept to see the sign turn between adjacent codes and to compare the two
    logic signed [11:0] last;
    logic       stepped_once;
    // the other code of the pair lies one code above
    logic       upward;

    logic [7:0]  code_next;
    logic [1:0]  skip_next;
    logic [1:0]  summed_next;
    logic        strike_next;
    mode_t       mode_next;
    stage_t      stage_next;
    logic signed [11:0] sum_next;
    logic signed [11:0] last_next;
    logic        stepped_once_next;
    logic        upward_next;
    logic        turned;
    logic        late;
    logic signed [11:0] total;
    logic [4:0]  gain;
    logic [7:0]  stepped;
    logic        top;
    logic        bottom;

    // 16 G, G in codes per phase step: G = 1 / (8N s), s = 0.828 % a code in the steepest band
    // of the ring's map at typical (python3 -m ruban.code_map), for a gain of 1 inside a band and
    // 0.56 across bands. A gain above 1 inside a band lets a Q of 2 carry the code across the
    // target and back until the time-out.
    always_comb begin
        case (ndiv)
            4'd8:    gain = 5'd30;
            4'd9:    gain = 5'd27;
            4'd10:   gain = 5'd24;
            4'd11:   gain = 5'd22;
            default: gain = 5'd20;
        endcase
    end

    // code - round(16 G x / 2^shift), symmetric rounding, clamped to 0..255
    function automatic logic [7:0] coarse(input logic [7:0] present, input logic signed [11:0] error,
                                          input logic [4:0] gain16, input logic wide);
        logic [11:0] magnitude;
        logic [16:0] product;
        logic [10:0] step;
        logic signed [12:0] result;
        magnitude = error < 0 ? 12'(-error) : 12'(error);
        product = magnitude * gain16;
        step = wide ? 11'((product + 17'd32) >> 6) : 11'((product + 17'd8) >> 4);
        result = error < 0 ? 13'(present) + 13'(step) : 13'(present) - 13'(step);
        if (result < 0)
            return 8'd0;
        else if (result > 255)
            return 8'd255;
        else
            return 8'(result);
    endfunction

    function automatic logic [11:0] size(input logic signed [11:0] value);
        return value < 0 ? 12'(-value) : 12'(value);
    endfunction

    function automatic logic in_range(input logic signed [11:0] value, input int limit);
        return value >= -limit && value <= limit;
    endfunction

    // thermometer band with b_i = 1 for i >= m
    function automatic logic [6:0] thermometer(input logic [2:0] m);
        logic [6:0] bits;
        for (int i = 0; i < 7; i++)
            bits[i] = i >= m;
        return bits;
    endfunction

    assign total = sum + 12'(q);
    assign stepped = coarse(code, mode == FINE ? total : 12'(q), gain, mode == FINE);
    assign top = code == 8'd255;
    assign bottom = code == 8'd0;
    // the sum changed sign since the last fine step, so the target lies between this code and the last
    assign turned = stepped_once && ((total > 0) != (last > 0));
    assign late = windows > 7'(WINDOWS - 1 - COMPARE);

    // one window a cycle
    always_comb begin
        code_next = code;
        skip_next = skip;
        summed_next = summed;
        strike_next = strike;
        mode_next = mode;
        stage_next = stage;
        sum_next = sum;
        last_next = last;
        stepped_once_next = stepped_once;
        upward_next = upward;
        done = 1'b0;
        fail = 1'b0;

        if (manual) begin
            code_next = manual_code;
        end else if (start) begin
            code_next = START_CODE;
        end else if (run && valid) begin
            if (skip != 0) begin
                skip_next = skip - 2'd1;
            end else if (mode == COARSE) begin
                if (in_range(12'(q), 1) || (top && q < 0) || (bottom && q > 0)) begin
                    mode_next = FINE;
                    sum_next = 12'(q);
                    summed_next = 2'd1;
                    stage_next = SEARCH;
                    stepped_once_next = 1'b0;
                end else begin
                    code_next = stepped;
                    skip_next = DISCARD;
                end
            end else if (summed != 2'd3) begin
                sum_next = total;
                summed_next = summed + 2'd1;
            end else if (stage == EXTEND) begin
                // eight windows on this code, then eight on the other
                summed_next = 2'd0;
                if (total == 0) begin
                    done = 1'b1;
                end else begin
                    sum_next = '0;
                    last_next = total;
                    stage_next = OTHER;
                    code_next = upward ? code + 8'd1 : code - 8'd1;
                    skip_next = DISCARD;
                end
            end else if (stage == OTHER) begin
                sum_next = total;
                summed_next = 2'd0;
                stage_next = OTHER_EXTEND;
            end else if (stage == OTHER_EXTEND) begin
                summed_next = 2'd0;
                done = 1'b1;
                if (size(total) > size(last))
                    code_next = upward ? code - 8'd1 : code + 8'd1;
            end else begin
                sum_next = '0;
                summed_next = 2'd0;
                strike_next = 1'b0;
                // a four-window sum of 0 puts the code within 0.25 LSB of the target; with fine steps of
                // 0.45 to 0.91 LSB on the map that is the nearer code, or at most 0.03 LSB past half a step
                if (total == 0) begin
                    done = 1'b1;
                end else if ((top && total < 0) || (bottom && total > 0)) begin
                    // pinned at an end, so the sum itself decides
                    if (in_range(total, 3))
                        done = 1'b1;
                    else if (strike)
                        fail = 1'b1;
                    else
                        strike_next = 1'b1;
                end else if (!in_range(total, 8)) begin
                    mode_next = COARSE;
                    code_next = stepped;
                    skip_next = DISCARD;
                end else if (turned) begin
                    // a four-window sum is off by less than one phase step, so sizes two or more
                    // apart decide at once, and closer ones are measured again over eight windows unless
                    // the time-out would end the comparison
                    if (size(total) + 12'd2 <= size(last) || (late && size(total) <= size(last))) begin
                        done = 1'b1;
                    end else if (size(last) + 12'd2 <= size(total) || late) begin
                        done = 1'b1;
                        code_next = last > 0 ? code + 8'd1 : code - 8'd1;
                    end else begin
                        sum_next = total;
                        stage_next = EXTEND;
                        upward_next = last > 0;
                    end
                end else begin
                    code_next = total > 0 ? code - 8'd1 : code + 8'd1;
                    skip_next = DISCARD;
                    last_next = total;
                    stepped_once_next = 1'b1;
                end
            end

            if (!done && windows == 7'(WINDOWS - 1)) begin
                fail = 1'b1;
                code_next = code;
            end
        end

        if (!run) begin
            skip_next = DISCARD;
            summed_next = 2'd0;
            strike_next = 1'b0;
            mode_next = COARSE;
            stage_next = SEARCH;
            sum_next = '0;
            stepped_once_next = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= START_CODE;
            band <= thermometer(START_CODE[7:5]);
            mode <= COARSE;
            stage <= SEARCH;
            skip <= DISCARD;
            summed <= 2'd0;
            strike <= 1'b0;
            sum <= '0;
            last <= '0;
            stepped_once <= 1'b0;
            upward <= 1'b0;
            windows <= '0;
        end else begin
            code <= code_next;
            band <= thermometer(code_next[7:5]);
            mode <= mode_next;
            stage <= stage_next;
            skip <= skip_next;
            summed <= summed_next;
            strike <= strike_next;
            sum <= sum_next;
            last <= last_next;
            stepped_once <= stepped_once_next;
            upward <= upward_next;
            if (!run)
                windows <= '0;
            else if (valid && windows != 7'(WINDOWS - 1))
                windows <= windows + 7'd1;
        end
    end

endmodule
