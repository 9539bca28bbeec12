    // ring: the code map of the ring bench at typical, 0.3 of the frequency a volt over the control
    `include "ring_map.svh"

    localparam real GAIN = 0.3;
    localparam real CONTROL_LOW = 0.30;
    localparam real CONTROL_HIGH = 0.90;
    localparam real VMID = 0.6;
    localparam real VDD = 1.2;

    // pump and filter, and a hold follower slower than the 200 ns the bias is designed for. It takes
    // 285 ns from either end of the control's range to within 0.1 LSB of vmid at N = 12, 550 ns from 0 V.
    localparam real PUMP = 20e-6;
    localparam real RESISTOR = 29e3;
    localparam real CAPACITANCE = 25.625e-12;
    localparam real HOLD_CURRENT = 34e-6;
    localparam real HOLD_TAU = 50.0;
    localparam real KICK_TAU = 5.0;
    localparam real BIAS_START = 1000.0;

    localparam real STEP = 0.25;
    localparam real REFERENCE = 20.0;

    // reference
    real  period = REFERENCE;
    logic running = 1'b1;

    initial forever begin
        #(period / 2.0);
        clk_ref = running ? !clk_ref : 1'b0;
    end

    // ring, divider, detector, pump, filter and hold
    real    scale = 1.0;
    real    drift = 0.0;
    integer pump_sign = 1;
    real    phase = 0.0;
    real    frequency = 0.0;
    real    stepped_at = 0.0;
    real    vc1 = 0.0;
    real    kick = 0.0;
    real    vctrl = 0.0;
    real    powered_at = 0.0;
    logic   powered = 1'b0;
    logic   stuck_down = 1'b0;
    real    origin = 0.0;
    real    next_rise = 0.0;
    integer restart_edge = 0;
    real    timing_error = 0.0;
    integer edges = 0;

    function automatic real clamp(input real value, input real low, input real high);
        return value < low ? low : value > high ? high : value;
    endfunction

    function automatic integer present_code();
        return 32 * band_of(b) + n;
    endfunction

    function automatic real code_ghz(input integer code);
        return scale * (1.0 + drift) * map_ghz(code);
    endfunction

    function automatic real control_gain(input real control);
        return 1.0 + GAIN * (clamp(control, CONTROL_LOW, CONTROL_HIGH) - VMID);
    endfunction

    // error of the present code at vmid in phase steps a window
    function automatic real residual();
        return (code_ghz(present_code()) * period - ndiv) * 8.0;
    endfunction

    // frequency moved by the control away from vmid, in phase steps a window
    function automatic real control_offset();
        real moved;
        moved = GAIN * (clamp(vctrl, CONTROL_LOW, CONTROL_HIGH) - VMID) * 8.0 * ndiv;
        return moved < 0.0 ? -moved : moved;
    endfunction

    always @(negedge pd) begin
        powered_at = $realtime;
        powered = 1'b1;
    end

    always @(posedge pd) powered = 1'b0;

    always #STEP begin
        real limit;
        real moved;
        logic bias_up;
        bias_up = powered && $realtime - powered_at >= BIAS_START;
        frequency = bias_up ? code_ghz(present_code()) * control_gain(vctrl) : 0.0;
        phase = phase + frequency * STEP;
        stepped_at = $realtime;

        // hold slews at the follower's current, then settles through its switches
        if (hold && bias_up) begin
            limit = HOLD_CURRENT / CAPACITANCE * STEP * 1e-9;
            moved = clamp((VMID - vc1) * STEP / HOLD_TAU, -limit, limit);
            vc1 = vc1 + moved;
            kick = kick * (1.0 - STEP / KICK_TAU);
        end else if (stuck_down && pfd_en && !hold) begin
            vc1 = vc1 - pump_sign * PUMP * STEP * 1e-9 / CAPACITANCE;
            kick = -pump_sign * PUMP * RESISTOR;
        end
        if (hold || !pfd_en)
            stuck_down = 1'b0;
        vc1 = clamp(vc1, 0.0, VDD);
        vctrl = clamp(vc1 + kick, 0.0, VDD);

        // divider, restarted by div_rst. With no reference edge the detector's down flop stays set.
        if (div_rst) begin
            fb = 1'b0;
        end else if (!fb && phase - origin >= next_rise) begin
            fb = 1'b1;
            if (!running && pfd_en && !hold)
                stuck_down = 1'b1;
        end else if (fb && phase - origin >= next_rise + ndiv / 2.0) begin
            fb = 1'b0;
            next_rise = next_rise + ndiv;
        end
    end

    always @(negedge div_rst) begin
        origin = phase + frequency * ($realtime - stepped_at);
        next_rise = ndiv;
        restart_edge = edges;
    end

    // ring phase at a reference edge
    task automatic reference_edge(output real at);
        edges = edges + 1;
        at = phase + frequency * ($realtime - stepped_at);
    endtask

    // sampler words, and the charge of one detector pulse with its kick through R over the cycle
    task automatic sample_and_pump(input real at);
        real charge;
        s <= #0.2 phases(at);
        k <= #0.2 count_k(at);
        j <= #0.2 count_j(at);

        if (pfd_en && !hold && !div_rst && frequency > 0.0) begin
            timing_error = (at - origin - ndiv * (edges - restart_edge)) / frequency;
            charge = -pump_sign * PUMP * timing_error * 1e-9;
            vc1 = clamp(vc1 + charge / CAPACITANCE, 0.0, VDD);
            kick = charge * RESISTOR / (period * 1e-9);
        end
    endtask
