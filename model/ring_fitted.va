`include "constants.vams"
`include "disciplines.vams"

module ring_fitted(vdd, vss, vctrl, pd, b0, b1, b2, b3, b4, b5, b6, n0, n1, n2, n3, n4,
                  p0, p1, p2, p3, p4, p5, p6, p7);
  inout vdd, vss;
  input vctrl, pd, b0, b1, b2, b3, b4, b5, b6, n0, n1, n2, n3, n4;
  output p0, p1, p2, p3, p4, p5, p6, p7;
  electrical vdd, vss, vctrl, pd, b0, b1, b2, b3, b4, b5, b6, n0, n1, n2, n3, n4;
  electrical p0, p1, p2, p3, p4, p5, p6, p7;
  electrical x, y;

  // each band's frequency at fine codes 0, 16 and 31 at vctrl = vmid, and its
  // relative gain and curvature in vctrl
  parameter real f0_n0 = 1e9 from (0:inf);
  parameter real f0_n16 = 1e9 from (0:inf);
  parameter real f0_n31 = 1e9 from (0:inf);
  parameter real kv0 = 0;
  parameter real kq0 = 0;
  parameter real f1_n0 = 1e9 from (0:inf);
  parameter real f1_n16 = 1e9 from (0:inf);
  parameter real f1_n31 = 1e9 from (0:inf);
  parameter real kv1 = 0;
  parameter real kq1 = 0;
  parameter real f2_n0 = 1e9 from (0:inf);
  parameter real f2_n16 = 1e9 from (0:inf);
  parameter real f2_n31 = 1e9 from (0:inf);
  parameter real kv2 = 0;
  parameter real kq2 = 0;
  parameter real f3_n0 = 1e9 from (0:inf);
  parameter real f3_n16 = 1e9 from (0:inf);
  parameter real f3_n31 = 1e9 from (0:inf);
  parameter real kv3 = 0;
  parameter real kq3 = 0;
  parameter real f4_n0 = 1e9 from (0:inf);
  parameter real f4_n16 = 1e9 from (0:inf);
  parameter real f4_n31 = 1e9 from (0:inf);
  parameter real kv4 = 0;
  parameter real kq4 = 0;
  parameter real f5_n0 = 1e9 from (0:inf);
  parameter real f5_n16 = 1e9 from (0:inf);
  parameter real f5_n31 = 1e9 from (0:inf);
  parameter real kv5 = 0;
  parameter real kq5 = 0;
  parameter real f6_n0 = 1e9 from (0:inf);
  parameter real f6_n16 = 1e9 from (0:inf);
  parameter real f6_n31 = 1e9 from (0:inf);
  parameter real kv6 = 0;
  parameter real kq6 = 0;
  parameter real f7_n0 = 1e9 from (0:inf);
  parameter real f7_n16 = 1e9 from (0:inf);
  parameter real f7_n31 = 1e9 from (0:inf);
  parameter real kv7 = 0;
  parameter real kq7 = 0;
  parameter real vmid = 0.6;

  // amplitude loop rate as a share of omega, start-up state and output edge
  parameter real growth = 0.1 from (0:inf);
  parameter real seed = 0.01 from (0:1);
  parameter real gain = 3.0 from (0:inf);

  // time steps: a share of the period, halving towards each p0 and p4 crossing
  parameter real points = 100 from [10:inf);
  parameter real edge_step = 2e-12 from (0:inf);

  // state currents near a milliamp
  parameter real c_state = 1e-12 from (0:inf);

  real mid, band, code, f_n0, f_n16, f_n31, kv, kq, offset, f_code, f, omega, alpha, r2, rate_x, rate_y;
  real u0, u1, u2, u3, running, angle, ahead;

  analog begin
    mid = V(vdd, vss)/2;

    // band m counts the switched-out capacitors, fine code n is binary
    band = 7 - ((V(b0, vss) > mid) + (V(b1, vss) > mid) + (V(b2, vss) > mid)
              + (V(b3, vss) > mid) + (V(b4, vss) > mid) + (V(b5, vss) > mid)
              + (V(b6, vss) > mid));
    code = (V(n0, vss) > mid) + 2*(V(n1, vss) > mid) + 4*(V(n2, vss) > mid)
         + 8*(V(n3, vss) > mid) + 16*(V(n4, vss) > mid);

    case (band)
      0: begin f_n0 = f0_n0; f_n16 = f0_n16; f_n31 = f0_n31; kv = kv0; kq = kq0; end
      1: begin f_n0 = f1_n0; f_n16 = f1_n16; f_n31 = f1_n31; kv = kv1; kq = kq1; end
      2: begin f_n0 = f2_n0; f_n16 = f2_n16; f_n31 = f2_n31; kv = kv2; kq = kq2; end
      3: begin f_n0 = f3_n0; f_n16 = f3_n16; f_n31 = f3_n31; kv = kv3; kq = kq3; end
      4: begin f_n0 = f4_n0; f_n16 = f4_n16; f_n31 = f4_n31; kv = kv4; kq = kq4; end
      5: begin f_n0 = f5_n0; f_n16 = f5_n16; f_n31 = f5_n31; kv = kv5; kq = kq5; end
      6: begin f_n0 = f6_n0; f_n16 = f6_n16; f_n31 = f6_n31; kv = kv6; kq = kq6; end
      default: begin f_n0 = f7_n0; f_n16 = f7_n16; f_n31 = f7_n31; kv = kv7; kq = kq7; end
    endcase

    // quadratic in the fine code through codes 0, 16 and 31
    f_code = f_n0*(code - 16)*(code - 31)/((0 - 16)*(0 - 31))
           + f_n16*(code - 0)*(code - 31)/((16 - 0)*(16 - 31))
           + f_n31*(code - 0)*(code - 16)/((31 - 0)*(31 - 16));
    offset = V(vctrl, vss) - vmid;
    f = f_code*(1 + kv*offset + kq*offset*offset);
    omega = 2*`M_PI*f;
    alpha = growth*omega;

    // quadrature oscillator with a radial amplitude loop. The origin is a solution
    // that never starts, so power-down relaxes the state to a small seed instead.
    running = V(pd, vss) < mid;
    r2 = V(x)*V(x) + V(y)*V(y);
    if (running > 0.5) begin
      rate_x = -omega*V(y) + alpha*(1 - r2)*V(x);
      rate_y = omega*V(x) + alpha*(1 - r2)*V(y);
    end else begin
      rate_x = alpha*(seed - V(x));
      rate_y = -alpha*V(y);
    end
    I(x) <+ c_state*(ddt(V(x)) - rate_x);
    I(y) <+ c_state*(ddt(V(y)) - rate_y);

    // node i is the oscillation delayed by i/8 of a period
    u0 = V(x);
    u1 = (V(x) + V(y))/sqrt(2);
    u2 = V(y);
    u3 = (V(y) - V(x))/sqrt(2);
    V(p0, vss) <+ mid*(1 + tanh(gain*u0));
    V(p1, vss) <+ mid*(1 + tanh(gain*u1));
    V(p2, vss) <+ mid*(1 + tanh(gain*u2));
    V(p3, vss) <+ mid*(1 + tanh(gain*u3));
    V(p4, vss) <+ mid*(1 - tanh(gain*u0));
    V(p5, vss) <+ mid*(1 - tanh(gain*u1));
    V(p6, vss) <+ mid*(1 - tanh(gain*u2));
    V(p7, vss) <+ mid*(1 - tanh(gain*u3));

    // adc_bridge sees a crossing only at the next time point, so the steps halve
    // on the way to each zero of x and cross it within edge_step
    if (running > 0.5) begin
      $bound_step(1/(points*f));
      angle = atan2(V(y), V(x));
      ahead = `M_PI/2 - angle;
      ahead = ahead - `M_PI*floor(ahead/`M_PI);
      $bound_step(max(edge_step, 0.5*ahead/omega));
    end
  end
endmodule
