// welkin-rx behavioural model
//
// A linear, continuous-time model fitted at one corner by the model bench. It leaves out the
// post-amplifier's limiting, the return loop's current range, supply current and supply rejection.
// fn and q hold the 200 fF photodiode and the next stage that the fit was made with, so the input
// is a near-ideal virtual ground and the outputs are stiff. OpenVAF computes cross, timer,
// transition, idtmod and absdelay wrongly, so none is used.

`include "constants.vams"
`include "disciplines.vams"

module welkin_rx(vdd, vss, in, outp, outn, trim_s, trim_m4, trim_m3, trim_m2, trim_m1, trim_m0,
                 ib_nc, ib_pa, ib_oc, ib_dac);
    inout vdd, vss, in, outp, outn, trim_s, trim_m4, trim_m3, trim_m2, trim_m1, trim_m0;
    inout ib_nc, ib_pa, ib_oc, ib_dac;
    electrical vdd, vss, in, outp, outn, trim_s, trim_m4, trim_m3, trim_m2, trim_m1, trim_m0;
    electrical ib_nc, ib_pa, ib_oc, ib_dac;

    // internal states, each a voltage on a node with a unit conductance
    electrical y;       // differential output before the output stage, v_d
    electrical z;       // dv_d/dt / wn, the low-pass's second state
    electrical p;       // v_d after the offset loop's pole
    electrical r;       // zt * i_ret, the offset loop's integrator

    // fitted from the transistors
    parameter real zt = 17e3 from (0:inf);          // midband transimpedance (Ohm)
    parameter real fn = 500e6 from (0:inf);         // low-pass natural frequency (Hz)
    parameter real q = 0.8 from (0:inf);            // low-pass quality factor
    parameter real fi = 150e3 from (0:inf);         // offset loop integrator's unity frequency (Hz)
    parameter real fp = 700e3 from (0:inf);         // offset loop's pole (Hz)
    parameter real vos0 = 0;                        // output offset at code 0 (V)
    parameter real vlsb_pos = 150e-6;               // offset step a code, trim_s low (V)
    parameter real vlsb_neg = 150e-6;               // offset step a code, trim_s high (V)
    parameter real iw = 5e-12 from [0:inf);         // white input noise density (A/sqrt(Hz))
    parameter real fc = 0 from [0:inf);             // input noise flicker corner (Hz)
    parameter real fh = 1e15 from (0:inf);          // input noise rise corner, above it as f^2 (Hz)
    parameter real en = 0 from [0:inf);             // offset loop's noise at its null (V/sqrt(Hz))
    parameter real vin = 0.9;                       // input pin level (V)
    parameter real vcm = 0.9;                       // output common mode (V)

    // pins
    parameter real rin = 1 from (0:inf);            // input resistance, a virtual ground (Ohm)
    parameter real rout = 1 from (0:inf);           // output resistance of each output (Ohm)
    parameter real rbias = 60e3 from (0:inf);       // bias pin load, about 0.6 V at 10 uA (Ohm)
    parameter real vlogic = 0.05 from (0:inf);      // width of a trim pin's threshold (V)

    real wn, wi, wp, i_in, half, magnitude, negative, vos;

    // a trim pin's level as 0 or 1, smoothly about half the supply
    analog function real level;
        input v, half, width;
        real v, half, width;
        begin
            level = 0.5 * (1 + tanh((v - half) / width));
        end
    endfunction

    analog begin
        wn = `M_TWO_PI * fn;
        wi = `M_TWO_PI * fi;
        wp = `M_TWO_PI * fp;

        // photocurrent into the pin, held near vin
        i_in = (V(in, vss) - vin) / rin;
        I(in, vss) <+ i_in;

        // output offset at the trim code
        // Each sign has its own step, as the DAC's two current paths do:
        //   vos = vos0 + vlsb_pos * magnitude with trim_s low, vos0 - vlsb_neg * magnitude with it high
        half = V(vdd, vss) / 2;
        magnitude = 16 * level(V(trim_m4, vss), half, vlogic) + 8 * level(V(trim_m3, vss), half, vlogic)
                  + 4 * level(V(trim_m2, vss), half, vlogic) + 2 * level(V(trim_m1, vss), half, vlogic)
                  + level(V(trim_m0, vss), half, vlogic);
        negative = level(V(trim_s, vss), half, vlogic);
        vos = vos0 + (1 - negative) * vlsb_pos * magnitude - negative * vlsb_neg * magnitude;

        // second-order low-pass on u = zt * (i_in - i_ret)
        //   v_d''/wn^2 + v_d'/(wn q) + v_d = u
        I(z) <+ V(z) - ddt(V(y)) / wn;
        I(y) <+ ddt(V(z)) / wn + V(z) / q + V(y) - (zt * i_in - V(r));

        // input noise, iw^2 * (1 + fc/f + (f/fh)^2) A^2/Hz where the photocurrent enters
        I(y) <+ white_noise(zt * zt * iw * iw, "input_white");
        I(y) <+ flicker_noise(zt * zt * iw * iw * fc, 1, "input_flicker");
        I(y) <+ flicker_noise(zt * zt * iw * iw / (fh * fh), -2, "input_rise");

        // offset loop, a pole and then an integrator
        //   v_p = v_d * wp / (s + wp),  d(zt i_ret)/dt = wi * (v_p - vos - e_n)
        // Below fn this leaves v_d / i_in = zt * s (s + wp) / (s^2 + s wp + wi wp), whose lift above
        // the band grows with fi/fp, and holds v_d at vos at DC. The loop's noise e_n refers to the
        // input as en * fi / (zt * f).
        I(p) <+ ddt(V(p)) / wp + V(p) - V(y);
        I(r) <+ ddt(V(r)) / wi - (V(p) - vos);
        I(r) <+ white_noise(en * en, "loop");

        // stiff differential output about vcm
        I(outp, vss) <+ (V(outp, vss) - vcm - V(y) / 2) / rout;
        I(outn, vss) <+ (V(outn, vss) - vcm + V(y) / 2) / rout;

        // bias references are loads only
        I(ib_nc, vss) <+ V(ib_nc, vss) / rbias;
        I(ib_pa, vss) <+ V(ib_pa, vss) / rbias;
        I(ib_oc, vss) <+ V(ib_oc, vss) / rbias;
        I(ib_dac, vss) <+ V(ib_dac, vss) / rbias;
    end
endmodule
