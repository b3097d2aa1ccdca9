// trenva: behavioural model of the subthreshold threshold-voltage reference
//
// VREF = V16(T) - ln(K(c)/K(16))*(a + b*T) + s_line*(VDD - 1.8 V)
// K(c) = K6(c)*K7(c), K6(c)/K6(0) = K7(c)/K7(0) = 1 + c*u
// V16(T) = v27 + s16*(T - T27) + c16*(T - T27)^2
//
// valid over 1.5 to 1.95 V and 0 to 70 degC; parameters are fitted at each process corner

`include "constants.vams"
`include "disciplines.vams"

module trenva(vdd, vss, vref, trim0, trim1, trim2, trim3, trim4);
    inout vdd, vss;
    output vref;
    input trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, vref, trim0, trim1, trim2, trim3, trim4;

    // code-16 curve
    parameter real v27 = 0.712 from (0:inf);
    parameter real s16 = -70e-6;
    parameter real c16 = -0.3e-6;

    // code term
    parameter real a = 7e-3;
    parameter real b = 146e-6;
    parameter real u = 0.089 from (0:1];

    // supply, output and current
    parameter real s_line = 0.25e-3;
    parameter real vdd_nom = 1.8 from (0:inf);
    parameter real rout = 1e6 from (0:inf);
    parameter real idd27 = 200e-9 from [0:inf);
    parameter real idd_tc = 0.0;
    parameter real idd_code = 0.0;

    // pins read against vdd/2 with a smooth edge for newton
    parameter real vlogic = 20e-3 from (0:inf);

    real tk, dt, code, kcode, v16, vtarget, idd;

    analog begin
        tk = $temperature;
        dt = tk - (`P_CELSIUS0 + 27.0);

        code = 0.5 * (1 + tanh((V(trim0, vss) - V(vdd, vss) / 2) / vlogic))
             + 1.0 * (1 + tanh((V(trim1, vss) - V(vdd, vss) / 2) / vlogic))
             + 2.0 * (1 + tanh((V(trim2, vss) - V(vdd, vss) / 2) / vlogic))
             + 4.0 * (1 + tanh((V(trim3, vss) - V(vdd, vss) / 2) / vlogic))
             + 8.0 * (1 + tanh((V(trim4, vss) - V(vdd, vss) / 2) / vlogic));

        kcode = 2 * ln((1 + code * u) / (1 + 16 * u));
        v16 = v27 + s16 * dt + c16 * dt * dt;
        vtarget = v16 - kcode * (a + b * tk) + s_line * (V(vdd, vss) - vdd_nom);

        I(vref, vss) <+ (V(vref, vss) - vtarget) / rout;

        idd = idd27 * exp(idd_tc * dt - idd_code * kcode);
        I(vdd, vss) <+ idd;
    end
endmodule
