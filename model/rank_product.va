`include "constants.vams"
`include "disciplines.vams"

module rank_product(xp, xn, yp, yn, refp, refn, vcm, wp, wn, vdd, vss,
                    cx0, cx1, cx2, cx3, cx4, cx5, hx,
                    cy0, cy1, cy2, cy3, cy4, cy5, hy,
                    cw0, cw1, cw2, cw3, cw4, cw5, hw);
    // output W = V(wp, wn) through r_out a side, swing limits from vdd and vss
    inout xp, xn, yp, yn, refp, refn, vcm, wp, wn, vdd, vss;
    // code bits (cx0 the LSB) and half units are voltages, read as logic levels at half the supply
    inout cx0, cx1, cx2, cx3, cx4, cx5, hx;
    inout cy0, cy1, cy2, cy3, cy4, cy5, hy;
    inout cw0, cw1, cw2, cw3, cw4, cw5, hw;
    electrical xp, xn, yp, yn, refp, refn, vcm, wp, wn, vdd, vss;
    electrical cx0, cx1, cx2, cx3, cx4, cx5, hx;
    electrical cy0, cy1, cy2, cy3, cy4, cy5, hy;
    electrical cw0, cw1, cw2, cw3, cw4, cw5, hw;
    electrical yf, wf;

    // scale and offsets
    parameter real k = 1.0;
    parameter real x_offset = 0.0;
    parameter real y_offset = 0.0;
    parameter real w_offset = 0.0;

    // trims, (c - code_zero + h/2) LSB for code c and half unit h
    parameter real x_lsb = 1e-3 from (0:inf);
    parameter real y_lsb = 1e-3 from (0:inf);
    parameter real w_lsb = 1e-3 from (0:inf);
    parameter real code_zero = 31.75;

    // residual nonlinearity in x = X'/Vref and y = Y'/Vref (x3y from the predistortion,
    // xy3 from the Y converter, x2 and x3 at Y = 0)
    parameter real x3y = 0.0;
    parameter real xy3 = 0.0;
    parameter real x2 = 0.0;
    parameter real x3 = 0.0;

    // Y path and output poles
    parameter real y_pole = 100e6 from (0:inf);
    parameter real w_pole = 20e6 from (0:inf);

    // output stage
    parameter real r_out = 10.0 from (0:inf);
    parameter real w_cm = 0.0;
    parameter real headroom_high = 0.2;
    parameter real headroom_low = 0.2;
    parameter real clip_width = 0.02 from (0:inf);
    parameter real supply_current = 350e-6;

    // scales of the pole nodes and the reference
    parameter real g_node = 1e-3 from (0:inf);
    parameter real vref_min = 1e-3 from (0:inf);

    real vref, vth, code_x, code_y, code_w, half_x, half_y, half_w;
    real dx, dy, dw, x, y, w, vp, vn, high, low;

    analog function real level;
        input v, threshold;
        real v, threshold;
        begin
            level = 0.5*(1 + tanh((v - threshold)/0.02));
        end
    endfunction

    analog function real softplus;
        input z, s;
        real z, s;
        begin
            if (z/s > 40)
                softplus = z;
            else
                softplus = s*ln(1 + exp(z/s));
        end
    endfunction

    analog begin
        vref = 0.5*(V(refp, refn) + sqrt(V(refp, refn)*V(refp, refn) + vref_min*vref_min));
        vth = V(vss) + 0.5*V(vdd, vss);

        // trim codes
        code_x = level(V(cx0), vth) + 2*level(V(cx1), vth) + 4*level(V(cx2), vth)
                 + 8*level(V(cx3), vth) + 16*level(V(cx4), vth) + 32*level(V(cx5), vth);
        code_y = level(V(cy0), vth) + 2*level(V(cy1), vth) + 4*level(V(cy2), vth)
                 + 8*level(V(cy3), vth) + 16*level(V(cy4), vth) + 32*level(V(cy5), vth);
        code_w = level(V(cw0), vth) + 2*level(V(cw1), vth) + 4*level(V(cw2), vth)
                 + 8*level(V(cw3), vth) + 16*level(V(cw4), vth) + 32*level(V(cw5), vth);
        half_x = level(V(hx), vth);
        half_y = level(V(hy), vth);
        half_w = level(V(hw), vth);
        dx = (code_x - code_zero + 0.5*half_x)*x_lsb;
        dy = (code_y - code_zero + 0.5*half_y)*y_lsb;
        dw = (code_w - code_zero + 0.5*half_w)*w_lsb;

        // Y path pole
        I(yf, vss) <+ g_node*(V(yf, vss) - V(yp, yn));
        I(yf, vss) <+ g_node/(`M_TWO_PI*y_pole)*ddt(V(yf, vss));

        // product
        x = (V(xp, xn) + x_offset + dx)/vref;
        y = (V(yf, vss) + y_offset + dy)/vref;
        w = k*vref*x*y*(1 + x3y*x*x + xy3*y*y) + vref*(x2*x*x + x3*x*x*x) + w_offset + dw;

        // output pole
        I(wf, vss) <+ g_node*(V(wf, vss) - w);
        I(wf, vss) <+ g_node/(`M_TWO_PI*w_pole)*ddt(V(wf, vss));

        // swing limits
        high = V(vdd) - headroom_high;
        low = V(vss) + headroom_low;
        vp = V(vcm) + w_cm + 0.5*V(wf, vss);
        vn = V(vcm) + w_cm - 0.5*V(wf, vss);
        vp = vp - softplus(vp - high, clip_width) + softplus(low - vp, clip_width);
        vn = vn - softplus(vn - high, clip_width) + softplus(low - vn, clip_width);

        // outputs and supply
        I(wp, vss) <+ (V(wp) - vp)/r_out;
        I(wn, vss) <+ (V(wn) - vn)/r_out;
        I(vdd, vss) <+ supply_current;
    end
endmodule
