// cutwater-echo channel in the receive window: small signal, second and third order, input noise

`include "disciplines.vams"
`include "constants.vams"

module lna(vdd, vss, in, ref, outp, outn, gain_lo);
    inout vdd, vss, in, ref, outp, outn;
    input gain_lo;
    electrical vdd, vss, in, ref, outp, outn, gain_lo;
    electrical ga, gb, plate_a, plate_b, noise_in, noise_rise, pole1, pole2;

    // attenuator, defaults from the fit at tt
    parameter real ca = 797f from (0:inf);
    parameter real cpad = 5f from [0:inf);
    parameter real cgate = 30.6f from (0:inf);
    parameter real cx = 35.2f from [0:inf);
    parameter real cshunt = 10.1p from (0:inf);
    parameter real rshunt = 108 from (0:inf);
    // The stored gates and the shunt plates have no DC path, so 1 GOhm keeps the matrix regular.
    // With ca its corner lies near 200 Hz.
    parameter real rgate = 1G from (0:inf);

    // transconductor and loads
    parameter real gm = 150u from (0:inf);
    parameter real rout = 112k from (0:inf);
    parameter real cout = 14.2f from [0:inf);
    parameter real idc = 2.76u from [0:inf);
    parameter real iq = 32.0u from [0:inf);
    parameter real f1 = 22.2M from (0:inf);
    parameter real f2 = 238M from (0:inf);
    parameter real a2 = -0.033 from (-inf:inf);
    parameter real tau2 = -4.01n from (-inf:inf);
    parameter real a3 = -66.8 from (-inf:inf);

    // input noise at the gate
    parameter real en = 19.6n from [0:inf);
    parameter real fc = 382k from [0:inf);
    parameter real tn = 3.02n from [0:inf);

    real lo, u;

    analog begin
        // shunt state, halfway up the supply
        lo = 0.5*(1 + tanh((V(gain_lo, vss) - 0.5*V(vdd, vss))/50m));

        // coupling caps, pad plates and gate loads
        I(in, ga) <+ ca*ddt(V(in, ga));
        I(ref, gb) <+ ca*ddt(V(ref, gb));
        I(in, vss) <+ cpad*ddt(V(in, vss));
        I(ref, vss) <+ cpad*ddt(V(ref, vss));
        I(ga, vss) <+ cgate*ddt(V(ga, vss)) + V(ga, vss)/rgate;
        I(gb, vss) <+ cgate*ddt(V(gb, vss)) + V(gb, vss)/rgate;
        I(ga, gb) <+ cx*ddt(V(ga, gb));

        // shunt switches and capacitors
        I(ga, plate_a) <+ lo*V(ga, plate_a)/rshunt;
        I(gb, plate_b) <+ lo*V(gb, plate_b)/rshunt;
        I(plate_a, vss) <+ cshunt*ddt(V(plate_a, vss)) + V(plate_a, vss)/rgate;
        I(plate_b, vss) <+ cshunt*ddt(V(plate_b, vss)) + V(plate_b, vss)/rgate;

        // input noise, as a voltage across a unit conductance
        I(noise_in, vss) <+ V(noise_in, vss);
        I(noise_in, vss) <+ white_noise(en*en, "white");
        I(noise_in, vss) <+ flicker_noise(en*en*fc, 1, "flicker");
        I(noise_rise, vss) <+ V(noise_rise, vss);
        I(noise_rise, vss) <+ white_noise(en*en, "rise");

        // second and third order on the gate difference, then two poles
        // The transistors' second harmonic at 7 MHz lags the square's by about 90 degrees at
        // every corner, so most of the second-order term is a derivative.
        u = V(ga, gb) + V(noise_in, vss) + tn*ddt(V(noise_rise, vss));
        I(pole1, vss) <+ V(pole1, vss) - (u + a2*u*u + tau2*ddt(u*u) + a3*u*u*u)
            + ddt(V(pole1, vss))/(`M_TWO_PI*f1);
        I(pole2, vss) <+ V(pole2, vss) - V(pole1, vss) + ddt(V(pole2, vss))/(`M_TWO_PI*f2);

        // mirror currents into the loads
        I(outp, vss) <+ idc - 0.5*gm*V(pole2, vss);
        I(outn, vss) <+ idc + 0.5*gm*V(pole2, vss);
        I(vdd, outp) <+ V(vdd, outp)/rout + cout*ddt(V(vdd, outp));
        I(vdd, outn) <+ V(vdd, outn)/rout + cout*ddt(V(vdd, outn));
        I(vdd, vss) <+ iq;
    end
endmodule
