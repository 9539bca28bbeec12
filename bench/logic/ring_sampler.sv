`timescale 1ns/1ps

package ring_sampler;

    // a sample this close to a ring edge, in ring cycles, may resolve either way
    real    aperture = 0.02;
    // the count captures are retimed this late after their ring edge, in ring cycles
    real    capture_delay = 0.1;
    integer seed = 7;

    function automatic integer band_of(input logic [6:0] thermometer);
        integer m;
        m = 0;
        for (int i = 0; i < 7; i++)
            if (!thermometer[i])
                m = m + 1;
        return m;
    endfunction

    function automatic real ring_ghz(input real base, input real ratio, input real fine_range,
                                     input integer band, input integer fine);
        return base * ratio ** band * (1.0 + fine_range * fine / 31.0);
    endfunction

    // whole count held by a capture at ring phase at, in ring cycles
    function automatic logic [5:0] capture(input real at);
        real nearest;
        nearest = $floor(at + 0.5);
        if ((at - nearest) < aperture && (nearest - at) < aperture)
            return 6'($rtoi(nearest) - ($random(seed) & 1));
        return 6'($rtoi($floor(at)));
    endfunction

    // ph_i is high where (theta - i) mod 8 < 4, theta in eighths of a ring cycle
    function automatic logic [7:0] phases(input real at);
        logic [7:0] bits;
        real theta, offset;
        theta = (at - $floor(at)) * 8.0;
        for (int i = 0; i < 8; i++) begin
            offset = theta - i;
            offset = offset - 8.0 * $floor(offset / 8.0);
            bits[i] = offset < 4.0;
            if (offset < aperture || offset > 8.0 - aperture || (offset > 4.0 - aperture && offset < 4.0 + aperture))
                bits[i] = $random(seed) & 1;
        end
        return bits;
    endfunction

    // k is retimed on ring node 0 and j on node 4, half a cycle later
    function automatic logic [5:0] count_k(input real at);
        return capture(at - capture_delay) - 6'd1;
    endfunction

    function automatic logic [5:0] count_j(input real at);
        return capture(at - 0.5 - capture_delay);
    endfunction

endpackage
