// ======================================================================================================
// rhowatt.va: behavioural model of the rhowatt channel
// ======================================================================================================
`include "constants.vams"
`include "disciplines.vams"

// polynomials, lowest coefficient first
`define cubic(a0, a1, a2, a3, x) ((a0) + (x)*((a1) + (x)*((a2) + (x)*(a3))))
`define septic(a0, a1, a2, a3, a4, a5, a6, a7, x) \
    ((a0) + (x)*((a1) + (x)*((a2) + (x)*((a3) + (x)*((a4) + (x)*((a5) + (x)*((a6) + (x)*(a7))))))))

// pole factor of a current r over i0: r^lo below i0, r^hi above, r held at imin or more
`define follow(r, lo, hi) pow(max(r, imin), ((r) < 1.0) ? (lo) : (hi))

// first-order lag: V(node) follows target with its pole at f
`define lag(node, target, f) \
    I(node) <+ V(node) - (target); \
    I(node) <+ ddt(V(node))/(`M_TWO_PI*(f));

module rhowatt_model(isp, isn, vsp, vsn, vref, out);
    inout isp, isn, vsp, vsn, vref, out;
    electrical isp, isn, vsp, vsn, vref, out;

    // currents over i0, one node a pole
    electrical q1, q2, q2p, q1x, q2y, q1s, q6, qt;

    // ---- scaling
    (*type="instance"*) parameter real i0   = 1e-6;
    (*type="instance"*) parameter real xfs  = 0.1;
    (*type="instance"*) parameter real yfs  = 0.2;

    // ---- GM_I: I1/i0 against x/xfs
    (*type="instance"*) parameter real gi0  = 1.0;
    (*type="instance"*) parameter real gi1  = -0.8;
    (*type="instance"*) parameter real gi2  = 0.0;
    (*type="instance"*) parameter real gi3  = 0.0;
    (*type="instance"*) parameter real gi4  = 0.0;
    (*type="instance"*) parameter real gi5  = 0.0;
    (*type="instance"*) parameter real gi6  = 0.0;
    (*type="instance"*) parameter real gi7  = 0.0;

    // ---- GM_V: I2/i0 and I2'/i0 against y/yfs
    (*type="instance"*) parameter real gv0  = 1.0;
    (*type="instance"*) parameter real gv1  = 0.8;
    (*type="instance"*) parameter real gv2  = 0.0;
    (*type="instance"*) parameter real gv3  = 0.0;
    (*type="instance"*) parameter real gv4  = 0.0;
    (*type="instance"*) parameter real gv5  = 0.0;
    (*type="instance"*) parameter real gv6  = 0.0;
    (*type="instance"*) parameter real gv7  = 0.0;
    (*type="instance"*) parameter real gw0  = 1.0;
    (*type="instance"*) parameter real gw1  = 0.8;
    (*type="instance"*) parameter real gw2  = 0.0;
    (*type="instance"*) parameter real gw3  = 0.0;
    (*type="instance"*) parameter real gw4  = 0.0;
    (*type="instance"*) parameter real gw5  = 0.0;
    (*type="instance"*) parameter real gw6  = 0.0;
    (*type="instance"*) parameter real gw7  = 0.0;

    // ---- I0 generator outputs
    (*type="instance"*) parameter real i3   = 1e-6;
    (*type="instance"*) parameter real i5   = 1e-6;
    (*type="instance"*) parameter real i0p  = 1e-6;

    // ---- core inversion terms over i0, cubic in p = I1/i0 - 1 (first index) and q = I2/i0 - 1
    (*type="instance"*) parameter real c4_00 = 0.0;
    (*type="instance"*) parameter real c4_10 = 0.0;
    (*type="instance"*) parameter real c4_20 = 0.0;
    (*type="instance"*) parameter real c4_30 = 0.0;
    (*type="instance"*) parameter real c4_01 = 0.0;
    (*type="instance"*) parameter real c4_11 = 0.0;
    (*type="instance"*) parameter real c4_21 = 0.0;
    (*type="instance"*) parameter real c4_31 = 0.0;
    (*type="instance"*) parameter real c4_02 = 0.0;
    (*type="instance"*) parameter real c4_12 = 0.0;
    (*type="instance"*) parameter real c4_22 = 0.0;
    (*type="instance"*) parameter real c4_32 = 0.0;
    (*type="instance"*) parameter real c4_03 = 0.0;
    (*type="instance"*) parameter real c4_13 = 0.0;
    (*type="instance"*) parameter real c4_23 = 0.0;
    (*type="instance"*) parameter real c4_33 = 0.0;
    (*type="instance"*) parameter real c6_00 = 0.0;
    (*type="instance"*) parameter real c6_10 = 0.0;
    (*type="instance"*) parameter real c6_20 = 0.0;
    (*type="instance"*) parameter real c6_30 = 0.0;
    (*type="instance"*) parameter real c6_01 = 0.0;
    (*type="instance"*) parameter real c6_11 = 0.0;
    (*type="instance"*) parameter real c6_21 = 0.0;
    (*type="instance"*) parameter real c6_31 = 0.0;
    (*type="instance"*) parameter real c6_02 = 0.0;
    (*type="instance"*) parameter real c6_12 = 0.0;
    (*type="instance"*) parameter real c6_22 = 0.0;
    (*type="instance"*) parameter real c6_32 = 0.0;
    (*type="instance"*) parameter real c6_03 = 0.0;
    (*type="instance"*) parameter real c6_13 = 0.0;
    (*type="instance"*) parameter real c6_23 = 0.0;
    (*type="instance"*) parameter real c6_33 = 0.0;

    // ---- mirror ratio, cubic in I6/i0 - 1
    (*type="instance"*) parameter real m0   = 1.0;
    (*type="instance"*) parameter real m1   = 0.0;
    (*type="instance"*) parameter real m2   = 0.0;
    (*type="instance"*) parameter real m3   = 0.0;

    // ---- TIA: out - vref = vos - rt*Iout*(1 + tq*j + tc*j^2), j = Iout/i0
    (*type="instance"*) parameter real vos  = 0.0;
    (*type="instance"*) parameter real rt   = 470e3;
    (*type="instance"*) parameter real tq   = 0.0;
    (*type="instance"*) parameter real tc   = 0.0;
    (*type="instance"*) parameter real rout = 10.0 from (0:inf);

    // ---- poles at i0 (Hz), and their exponents against the block's current below and above i0
    (*type="instance"*) parameter real fgi     = 1e6 from (0:inf);
    (*type="instance"*) parameter real fgi_lo  = 0.0;
    (*type="instance"*) parameter real fgi_hi  = 0.0;
    (*type="instance"*) parameter real fgv     = 1e6 from (0:inf);
    (*type="instance"*) parameter real fgv_lo  = 0.0;
    (*type="instance"*) parameter real fgv_hi  = 0.0;
    (*type="instance"*) parameter real fgw     = 1e6 from (0:inf);
    (*type="instance"*) parameter real fgw_lo  = 0.0;
    (*type="instance"*) parameter real fgw_hi  = 0.0;
    (*type="instance"*) parameter real fmir    = 1e6 from (0:inf);
    (*type="instance"*) parameter real fmir_lo = 0.0;
    (*type="instance"*) parameter real fmir_hi = 0.0;
    (*type="instance"*) parameter real ftia    = 1e6 from (0:inf);

    // ---- core poles at i0 (Hz), exponents against I1 (suffix 1) and I2 (suffix 2)
    (*type="instance"*) parameter real f4x     = 1e6 from (0:inf);
    (*type="instance"*) parameter real f4x_lo1 = 0.0;
    (*type="instance"*) parameter real f4x_hi1 = 0.0;
    (*type="instance"*) parameter real f4x_lo2 = 0.0;
    (*type="instance"*) parameter real f4x_hi2 = 0.0;
    (*type="instance"*) parameter real f6x     = 1e6 from (0:inf);
    (*type="instance"*) parameter real f6x_lo1 = 0.0;
    (*type="instance"*) parameter real f6x_hi1 = 0.0;
    (*type="instance"*) parameter real f6x_lo2 = 0.0;
    (*type="instance"*) parameter real f6x_hi2 = 0.0;
    (*type="instance"*) parameter real f4y     = 1e6 from (0:inf);
    (*type="instance"*) parameter real f4y_lo1 = 0.0;
    (*type="instance"*) parameter real f4y_hi1 = 0.0;
    (*type="instance"*) parameter real f4y_lo2 = 0.0;
    (*type="instance"*) parameter real f4y_hi2 = 0.0;

    // ---- least current over i0 that a pole follows
    (*type="instance"*) parameter real imin    = 0.05 from (0:1];

    real u, w, p4, q4, p6, i4n, i6n, iout, i1n, i2n;

    analog begin
        // inputs over full scale
        u = V(isp, isn)/xfs;
        w = V(vsp, vsn)/yfs;

        // transconductors: I1 = I0 - i1, I2 = I2' = I0 + i2
        `lag(q1,  `septic(gi0, gi1, gi2, gi3, gi4, gi5, gi6, gi7, u), fgi*`follow(V(q1), fgi_lo, fgi_hi))
        `lag(q2,  `septic(gv0, gv1, gv2, gv3, gv4, gv5, gv6, gv7, w), fgv*`follow(V(q2), fgv_lo, fgv_hi))
        `lag(q2p, `septic(gw0, gw1, gw2, gw3, gw4, gw5, gw6, gw7, w), fgw*`follow(V(q2p), fgw_lo, fgw_hi))

        // core inputs behind the core's own poles, which follow I1 and I2
        i1n = V(q1);
        i2n = V(q2);
        `lag(q1x, V(q1), f4x*`follow(i1n, f4x_lo1, f4x_hi1)*`follow(i2n, f4x_lo2, f4x_hi2))
        `lag(q2y, V(q2), f4y*`follow(i1n, f4y_lo1, f4y_hi1)*`follow(i2n, f4y_lo2, f4y_hi2))
        `lag(q1s, V(q1), f6x*`follow(i1n, f6x_lo1, f6x_hi1)*`follow(i2n, f6x_lo2, f6x_hi2))

        // core: I4 = I1*I2/I3, I6 = I1*I5/I3, each with its inversion term
        p4 = V(q1x) - 1.0;
        q4 = V(q2y) - 1.0;
        p6 = V(q1s) - 1.0;
        i4n = V(q1x)*V(q2y)*i0/i3
            + `cubic(`cubic(c4_00, c4_10, c4_20, c4_30, p4), `cubic(c4_01, c4_11, c4_21, c4_31, p4),
                     `cubic(c4_02, c4_12, c4_22, c4_32, p4), `cubic(c4_03, c4_13, c4_23, c4_33, p4), q4);
        i6n = V(q1s)*i5/i3
            + `cubic(`cubic(c6_00, c6_10, c6_20, c6_30, p6), `cubic(c6_01, c6_11, c6_21, c6_31, p6),
                     `cubic(c6_02, c6_12, c6_22, c6_32, p6), `cubic(c6_03, c6_13, c6_23, c6_33, p6), q4);

        // mirror: sinks I6*ratio from N
        `lag(q6, i6n*`cubic(m0, m1, m2, m3, i6n - 1.0), fmir*`follow(i6n, fmir_lo, fmir_hi))

        // summing node N and TIA
        iout = i4n + i0p/i0 - V(q6) - V(q2p);
        `lag(qt, vos - rt*i0*iout*`cubic(1.0, tq, tc, 0.0, iout), ftia)
        I(out) <+ (V(out) - V(vref) - V(qt))/rout;
    end
endmodule
