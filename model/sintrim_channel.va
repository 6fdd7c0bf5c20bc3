// sintrim channel model

`include "disciplines.vams"
`include "constants.vams"

// Charge preamplifier with Krummenacher feedback
//
// The amplifier is a transconductor gm from IN into PRE's capacitance cout, so
// that the loop closed through cf and the input capacitance gives the rise.
// The folding node adds a pole of its own, tau_fold.
// The Krummenacher pair shares ikrum between ia, drawn from IN, and ib, drawn
// from the leakage mirror, in the ratio exp(2x), x = v / 2 n UT, as two devices
// in weak inversion do. Settled, ib - ia is ikrum tanh(x). Their common source
// carries cks, so while it moves the pair draws w times ikrum, where ln(w) is
// ln(cosh(x)) less its own lag through cks UT / ikrum. The mirror's gate
// carries ckd, so the mirror's current im lags ib by ckd n UT / (ikrum/2). The
// net current into IN, im - ia, is (ikrum/2) tanh(x) on the pulse's time scale
// and supplies the sensor leakage at DC.
module sintrim_preamp_model(in, pre, vssa);
    inout in, pre, vssa;
    electrical in, pre, vssa;
    electrical fold, source, mirror;

    parameter real cf = 20e-15 from (0:inf);
    parameter real ikrum = 16e-9 from (0:inf);
    parameter real cin = 60e-15 from [0:inf);
    parameter real cout = 300e-15 from (0:inf);
    parameter real gm = 40e-6 from (0:inf);
    parameter real tau_fold = 3e-9 from (0:inf);
    parameter real gain_dc = 1000 from (1:inf);
    parameter real vin_rest = 0.53;
    parameter real vbl = 0.507;
    parameter real vos_krum = 0;
    parameter real n_krum = 1.4 from (0:inf);
    parameter real n_mirror = 1.3 from (0:inf);
    parameter real ckd = 1e-12 from (0:inf);
    parameter real cks = 100e-15 from (0:inf);
    parameter real en = 20e-9 from [0:inf);
    parameter real en_flicker = 1e-6 from [0:inf);
    parameter real in_white = 1e-15 from [0:inf);

    real ut, x, share, w, ia, ib, im, tau_source, tau_mirror;

    analog begin
        ut = $vt;
        tau_source = cks * ut / ikrum;
        tau_mirror = ckd * n_mirror * ut / (ikrum / 2);

        // charge amplifier
        I(in, vssa) <+ ddt(cin * V(in, vssa));
        I(in, pre) <+ ddt(cf * V(in, pre));
        I(fold, vssa) <+ V(fold, vssa) - (V(in, vssa) - vin_rest);
        I(fold, vssa) <+ ddt(tau_fold * V(fold, vssa));
        I(pre, vssa) <+ gm * V(fold, vssa) + gm / gain_dc * (V(pre, vssa) - vbl);
        I(pre, vssa) <+ ddt(cout * V(pre, vssa));

        // Krummenacher pair, its common source lagging ln(cosh(x))
        x = (V(pre, vssa) - vbl - vos_krum) / (2 * n_krum * ut);
        share = abs(x) + ln((1 + exp(-2 * abs(x))) / 2);
        I(source, vssa) <+ V(source, vssa) - share;
        I(source, vssa) <+ ddt(tau_source * V(source, vssa));
        // bounded between exp(-2) and exp(2), so that a Newton step far off stays finite
        w = exp(2 * tanh((share - V(source, vssa)) / 2));
        ia = ikrum / 2 * (1 - tanh(x)) * w;
        ib = ikrum / 2 * (1 + tanh(x)) * w;

        // leakage mirror, im in units of ikrum/2
        I(mirror, vssa) <+ V(mirror, vssa) - ib / (ikrum / 2);
        I(mirror, vssa) <+ ddt(tau_mirror * V(mirror, vssa));
        im = ikrum / 2 * V(mirror, vssa);
        I(in, vssa) <+ ia - im;

        // input noise: series white and 1/f through gm, parallel white at IN
        I(pre, vssa) <+ white_noise(gm * gm * en * en, "series");
        I(pre, vssa) <+ flicker_noise(gm * gm * en_flicker * en_flicker, 1, "series_flicker");
        I(in, vssa) <+ white_noise(in_white * in_white, "parallel");
    end
endmodule

// Discriminator with trim
//
// REF is VTH less code times step, and the DAC draws ivth from VTH at every
// code. The first stage is a transconductance that
// tanh bounds at swing1, into a capacitance, so that x1 follows
// swing1 tanh(gain1 vd / swing1) with the time constant tau1. The second stage
// is a current into a capacitance that the rails bound: x2 integrates
// tanh(gain2 x1) between -1 and 1, over tau2 upwards and tau2_fall downwards,
// as Z charges from its rail, so that the delay grows as the input's slope
// falls. The output stage switches as x2
// crosses zero and drives OUT from rail to rail through rout.
module sintrim_disc_model(pre, vth, trim0, trim1, trim2, trim3, out, vdda, vssa);
    inout pre, vth, trim0, trim1, trim2, trim3, out, vdda, vssa;
    electrical pre, vth, trim0, trim1, trim2, trim3, out, vdda, vssa;
    electrical x1, x2;

    parameter real vos = 0;
    parameter real step = 1.2e-3 from [0:inf);
    parameter real ivth = 0;
    parameter real gain1 = 10 from (0:inf);
    parameter real swing1 = 0.4 from (0:inf);
    parameter real tau1 = 100e-9 from (0:inf);
    parameter real gain2 = 100 from (0:inf);
    parameter real tau2 = 10e-9 from (0:inf);
    parameter real tau2_fall = 10e-9 from (0:inf);
    parameter real rout = 5e3 from (0:inf);
    parameter real sharpness = 0.05 from (0:inf);
    parameter real vlogic = 0.05 from (0:inf);

    // internal states carry currents through this resistance
    localparam real rstate = 1e6;

    real half, code, vref, vd, drive, rate;

    analog begin
        half = V(vdda, vssa) / 2;

        // trim code from the logic inputs
        code = (1 + tanh((V(trim0, vssa) - half) / vlogic)) / 2
            + (1 + tanh((V(trim1, vssa) - half) / vlogic))
            + 2 * (1 + tanh((V(trim2, vssa) - half) / vlogic))
            + 4 * (1 + tanh((V(trim3, vssa) - half) / vlogic));
        vref = V(vth, vssa) - code * step;
        I(vth, vssa) <+ ivth;
        vd = V(pre, vssa) - vref - vos;

        // bounded first stage
        I(x1, vssa) <+ (V(x1, vssa) - swing1 * tanh(gain1 * vd / swing1)) / rstate;
        I(x1, vssa) <+ ddt(tau1 / rstate * V(x1, vssa));

        // second stage, an integrator that the rails bound at -1 and 1
        drive = tanh(gain2 * V(x1, vssa));
        rate = (1 + drive) / (2 * tau2) + (1 - drive) / (2 * tau2_fall);
        I(x2, vssa) <+ (pow(V(x2, vssa), 9) - drive) * rate / rstate;
        I(x2, vssa) <+ ddt(V(x2, vssa) / rstate);

        // output stage to the rails
        I(out, vssa) <+ (V(out, vssa) - half * (1 + tanh(V(x2, vssa) / sharpness))) / rout;
    end
endmodule
