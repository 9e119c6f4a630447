// joist-lna behavioural model at one corner and trim code

`include "constants.vams"
`include "disciplines.vams"

module joist_lna(rfin, outp, outn, vdd, vss);
    inout rfin, outp, outn, vdd, vss;
    electrical rfin, outp, outn, vdd, vss;
    electrical input_noise, shaped1, shaped2, shaped3;

    // input admittance at the pad
    // Yin(s) = gin + s cin + (yn0 + yn1 s) / (1 + yd1 s + yd2 s^2)
    parameter real gin = 20e-3;
    parameter real cin = 0.0;
    parameter real yn0 = 0.0;
    parameter real yn1 = 0.0;
    parameter real yd1 = 1e-12;
    parameter real yd2 = 1e-24 from (0:inf);

    // open-circuit differential gain from the pad
    // A(s) = gain s / (s + 2 pi fhp) H1(s) H2(s) H3(s)
    // Hk(s) = (1 + bk1 s + bk2 s^2) / (1 + ak1 s + ak2 s^2), identity by default
    parameter real gain = 4.0;
    parameter real fhp = 100e6 from (0:inf);
    parameter real b11 = 1e-12;
    parameter real b12 = 1e-24;
    parameter real a11 = 1e-12;
    parameter real a12 = 1e-24 from (0:inf);
    parameter real b21 = 1e-12;
    parameter real b22 = 1e-24;
    parameter real a21 = 1e-12;
    parameter real a22 = 1e-24 from (0:inf);
    parameter real b31 = 1e-12;
    parameter real b32 = 1e-24;
    parameter real a31 = 1e-12;
    parameter real a32 = 1e-24 from (0:inf);

    // third-order terms: c3 of the sensed pad voltage (core), c3out of the
    // open-circuit differential output (buffer), each a3 / a1 in 1/V^2
    parameter real c3 = 0.0;
    parameter real c3out = 0.0;

    // input-referred noise voltage at the pad (V^2/Hz)
    // vn^2(f) = noise_white + noise_rising f^2 + noise_falling / f^2
    parameter real noise_white = 0.0 from [0:inf);
    parameter real noise_rising = 0.0 from [0:inf);
    parameter real noise_falling = 0.0 from [0:inf);

    // output stage and supply
    parameter real rout = 50.0 from (0:inf);
    parameter real vcm = 0.5;
    parameter real idd = 0.0;

    real sensed, driven, linear, differential;

    analog begin
        // match
        I(rfin, vss) <+ gin * V(rfin, vss) + cin * ddt(V(rfin, vss))
                        + laplace_nd(V(rfin, vss), {yn0, yn1}, {1.0, yd1, yd2});

        // noise voltage on a 1 ohm internal node
        I(input_noise) <+ V(input_noise);
        I(input_noise) <+ white_noise(noise_white, "input_white");
        I(input_noise) <+ flicker_noise(noise_rising, -2, "input_rising");
        I(input_noise) <+ flicker_noise(noise_falling, 2, "input_falling");

        // memoryless cubic, then the band shape
        // OpenVAF's laplace_nd drops the top numerator term of a transfer that is
        // not strictly proper, so each section is its direct part plus the rest.
        sensed = V(rfin, vss) + V(input_noise);
        driven = sensed + c3 * sensed * sensed * sensed;
        V(shaped1) <+ driven - laplace_nd(driven, {1.0}, {1.0, 1.0 / (`M_TWO_PI * fhp)});
        V(shaped2) <+ b12 / a12 * V(shaped1)
                      + laplace_nd(V(shaped1), {1.0 - b12 / a12, b11 - a11 * b12 / a12}, {1.0, a11, a12});
        V(shaped3) <+ b22 / a22 * V(shaped2)
                      + laplace_nd(V(shaped2), {1.0 - b22 / a22, b21 - a21 * b22 / a22}, {1.0, a21, a22});
        linear = gain * (b32 / a32 * V(shaped3)
                 + laplace_nd(V(shaped3), {1.0 - b32 / a32, b31 - a31 * b32 / a32}, {1.0, a31, a32}));
        differential = linear + c3out * linear * linear * linear;

        // Thevenin outputs around the common-mode level
        I(outp, vss) <+ (V(outp, vss) - vcm - 0.5 * differential) / rout;
        I(outn, vss) <+ (V(outn, vss) - vcm + 0.5 * differential) / rout;
        I(vdd, vss) <+ idd;
    end
endmodule
