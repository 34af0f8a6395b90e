`include "disciplines.vams"

module nosval_agc(vin, vout, vcm, h, vc, gain_hold);
    inout vin, vout, vcm, h, vc, gain_hold;
    electrical vin, vout, vcm, h, vc, gain_hold;

    // divider taps and the loaded code
    parameter integer code = 8 from [0:15];
    parameter real tap0 = 1.026;
    parameter real tap1 = 1.032;
    parameter real tap2 = 1.038;
    parameter real tap3 = 1.044;
    parameter real tap4 = 1.050;
    parameter real tap5 = 1.056;
    parameter real tap6 = 1.062;
    parameter real tap7 = 1.068;
    parameter real tap8 = 1.074;
    parameter real tap9 = 1.080;
    parameter real tap10 = 1.086;
    parameter real tap11 = 1.092;
    parameter real tap12 = 1.098;
    parameter real tap13 = 1.104;
    parameter real tap14 = 1.110;
    parameter real tap15 = 1.116;
    parameter real vcm_dc = 0.6;

    // signal path, vin to vout through both converters, in x = (vc - vc_mid)/vc_half
    parameter real vc_mid = 0.9;
    parameter real vc_half = 0.8 from (0:inf);
    parameter real g0 = 2.5;
    parameter real g1 = 2.0;
    parameter real g2 = 0.0;
    parameter real g3 = 0.0;
    parameter real g4 = 0.0;
    parameter real g5 = 0.0;
    parameter real g6 = 0.0;
    parameter real os0 = 0.0;
    parameter real os1 = 0.0;
    parameter real os2 = 0.0;
    parameter real os3 = 0.0;
    parameter real vout_lo = 0.05;
    parameter real vout_hi = 1.5;

    // peak detector and hold
    parameter real e_det = 0.0;
    parameter real d_max = 1.3;
    parameter real r_att = 3e6 from (0:inf);
    parameter real i_rel = 200e-12;
    parameter real ch = 40e-12 from (0:inf);
    parameter real w_det = 1e-4 from (0:inf);

    // difference amplifier
    parameter real a_diff = 60.0;
    parameter real vc_os = 0.0;
    parameter real vc_lo = 0.05;
    parameter real vc_hi = 1.75;

    parameter real w_clip = 5e-3 from (0:inf);

    // gain hold: above the threshold the detector and the sink stop
    parameter real hold_threshold = 0.9;
    parameter real w_hold = 0.02 from (0:inf);

    real vtgt, x, gain, offset, drive, d, i_det, control, running;

    analog function real softplus;
        input value, width;
        real value, width;
        begin
            if (value > 40.0*width)
                softplus = value;
            else if (value < -40.0*width)
                softplus = 0.0;
            else
                softplus = width*ln(1.0 + exp(value/width));
        end
    endfunction

    analog function real clip;
        input value, low, high, width;
        real value, low, high, width;
        real upper;
        begin
            upper = value - softplus(value - high, width);
            clip = upper + softplus(low - upper, width);
        end
    endfunction

    analog begin
        case (code)
            0: vtgt = tap0;
            1: vtgt = tap1;
            2: vtgt = tap2;
            3: vtgt = tap3;
            4: vtgt = tap4;
            5: vtgt = tap5;
            6: vtgt = tap6;
            7: vtgt = tap7;
            8: vtgt = tap8;
            9: vtgt = tap9;
            10: vtgt = tap10;
            11: vtgt = tap11;
            12: vtgt = tap12;
            13: vtgt = tap13;
            14: vtgt = tap14;
            default: vtgt = tap15;
        endcase

        V(vcm) <+ vcm_dc;

        // vout = vcm + os(vc) + G(vc) (vin - vcm), held inside the swing
        x = (V(vc) - vc_mid)/vc_half;
        x = min(max(x, -1.0), 1.0);
        gain = g0 + x*(g1 + x*(g2 + x*(g3 + x*(g4 + x*(g5 + x*g6)))));
        offset = os0 + x*(os1 + x*(os2 + x*os3));
        drive = V(vcm) + offset + gain*V(vin, vcm);
        V(vout) <+ clip(drive, vout_lo, vout_hi, w_clip);

        // detector: (d - h)/r_att while d is above h, d up to its saturation
        d = V(vout) - e_det;
        d = d - softplus(d - d_max, w_clip);
        i_det = softplus(d - V(h), w_det)/r_att;

        // miller hold: sink and leakage out of h, ch from h to vc; both stop while held
        running = 1.0/(1.0 + exp((V(gain_hold) - hold_threshold)/w_hold));
        I(h) <+ running*(i_rel - i_det);
        I(h, vc) <+ ch*ddt(V(h, vc));

        // inverting difference amplifier, vc = vtgt + vc_os + a (vtgt - h)
        control = vtgt + vc_os + a_diff*(vtgt - V(h));
        V(vc) <+ clip(control, vc_lo, vc_hi, w_clip);
    end
endmodule
