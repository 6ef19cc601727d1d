// welkin-rx behavioural model
//
// The receiver as its small-signal equations, with the parameters that the model bench fits from
// the transistors at one corner. The photocurrent into `in` is turned into a differential voltage:
//
//   u(s)    = zt * (i_in + i_n - i_ret)
//   v_d(s)  = u(s) * wn^2 / (s^2 + s*wn/q + wn^2)          second-order low-pass (fn, q)
//   v_p(s)  = v_d(s) * wp / (s + wp)                       offset loop's pole (fp)
//   i_ret   = (wi / zt) / s * (v_p - vos(code) - e_n)      offset loop's integrator (fi)
//
// so that, well below fn, v_d / i_in = zt * s (s + wp) / (s^2 + s wp + wi wp): the offset
// loop's high-pass, whose lift above the band grows with fi/fp. The loop holds v_d at vos(code)
// at DC, which is the output offset against the signed trim code:
//
//   vos = vos0 + vlsb_pos * magnitude    with trim_s low (codes 0 to +31)
//   vos = vos0 - vlsb_neg * magnitude    with trim_s high (codes 0 to -31)
//   magnitude = 16*m4 + 8*m3 + 4*m2 + 2*m1 + m0
//
// so each sign has its own step, as the DAC's two current paths do.
//
// The input noise i_n is a current density iw^2 * (1 + fc/f) added where the photocurrent
// enters. The loop's own noise e_n (density en) sits at its null, and the loop refers it to the
// input as en * fi / (zt * f).
//
// What the model leaves out: the post-amplifier's limiting (it is linear), the return loop's
// current range, supply current and supply rejection. fn and q hold the 200 fF photodiode and the
// next stage that the fit was made with, so the input is a near-ideal virtual ground and the
// outputs are stiff. Continuous-time only: no cross, timer, transition, idtmod or absdelay.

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
    parameter real fi = 150e3 from (0:inf);         // offset loop's unity frequency (Hz)
    parameter real fp = 700e3 from (0:inf);         // offset loop's pole (Hz)
    parameter real vos0 = 0;                        // output offset at code 0 (V)
    parameter real vlsb_pos = 150e-6;               // offset step a code, trim_s low (V)
    parameter real vlsb_neg = 150e-6;               // offset step a code, trim_s high (V)
    parameter real iw = 5e-12 from [0:inf);         // white input noise density (A/sqrt(Hz))
    parameter real fc = 0 from [0:inf);             // input noise flicker corner (Hz)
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
        half = V(vdd, vss) / 2;
        magnitude = 16 * level(V(trim_m4, vss), half, vlogic) + 8 * level(V(trim_m3, vss), half, vlogic)
                  + 4 * level(V(trim_m2, vss), half, vlogic) + 2 * level(V(trim_m1, vss), half, vlogic)
                  + level(V(trim_m0, vss), half, vlogic);
        negative = level(V(trim_s, vss), half, vlogic);
        vos = vos0 + (1 - negative) * vlsb_pos * magnitude - negative * vlsb_neg * magnitude;

        // second-order low-pass: v_d''/wn^2 + v_d'/(wn q) + v_d = u
        I(z) <+ V(z) - ddt(V(y)) / wn;
        I(y) <+ ddt(V(z)) / wn + V(z) / q + V(y) - (zt * i_in - V(r));

        // input noise, referred through zt to where the photocurrent enters
        I(y) <+ white_noise(zt * zt * iw * iw, "input_white");
        I(y) <+ flicker_noise(zt * zt * iw * iw * fc, 1, "input_flicker");

        // offset loop: a pole, then the integrator d(zt i_ret)/dt = wi (v_p - vos - e_n)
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
