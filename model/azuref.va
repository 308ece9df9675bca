// azuref behavioural model
`include "disciplines.vams"

module azuref(vdd, vss, trim0, trim1, trim2, iout1, iout2, iout3);
    inout vdd, vss, iout1, iout2, iout3;
    input trim0, trim1, trim2;
    electrical vdd, vss, trim0, trim1, trim2, iout1, iout2, iout3;

    // supply mean and ripple power, both referred to ground
    electrical supply_mean, ripple_power;

    // nominal point
    parameter real inom = 100e-9;     // output current at tnom, vnom and code 4 (A)
    parameter real tnom = 27.0;       // reference temperature (C)
    parameter real vnom = 1.8;        // reference supply (V)

    // temperature
    parameter real tc1 = 0.0;         // linear coefficient (1/K)
    parameter real tc2 = 0.0;         // curvature (1/K^2)

    // supply
    parameter real kline = 0.0;       // line sensitivity (1/V)

    // trim gain of each code, relative to code 4
    parameter real gain0 = 1.0;
    parameter real gain1 = 1.0;
    parameter real gain2 = 1.0;
    parameter real gain3 = 1.0;
    parameter real gain4 = 1.0;
    parameter real gain5 = 1.0;
    parameter real gain6 = 1.0;
    parameter real gain7 = 1.0;

    // ripple
    parameter real kripple = 0.0;             // mean shift per mean-square ripple (1/mV^2)
    parameter real tau_mean = 2e-6 from (0:inf);   // supply mean filter (s)
    parameter real tau_power = 2e-6 from (0:inf);  // ripple power filter (s)
    parameter real shift_max = 0.2 from (0:inf);    // bound of the ripple term (1)

    // own supply current, outputs excluded
    parameter real iddq = 2e-6;       // at tnom and vnom (A)
    parameter real iddq_tc = 0.0;     // linear coefficient (1/K)
    parameter real iddq_line = 0.0;   // line sensitivity (1/V)

    // pins
    parameter real vlogic = 0.02 from (0:inf);  // trim input transition width (V)
    parameter real vknee = 0.1 from (0:inf);    // output and supply headroom knee (V)

    real supply, dt, ftemp, fline, deviation, fripple;
    real b0, b1, b2, gain, iout, iown;

    analog begin
        supply = V(vdd, vss);
        dt = $temperature - 273.15 - tnom;

        // temperature and line terms
        ftemp = 1.0 + tc1 * dt + tc2 * dt * dt;
        fline = 1.0 + kline * (supply - vnom);

        // trim bits, high above half the supply
        b0 = 1.0 / (1.0 + exp(-(V(trim0, vss) - 0.5 * supply) / vlogic));
        b1 = 1.0 / (1.0 + exp(-(V(trim1, vss) - 0.5 * supply) / vlogic));
        b2 = 1.0 / (1.0 + exp(-(V(trim2, vss) - 0.5 * supply) / vlogic));

        // blend the eight code gains, exact at logic levels
        gain = (1 - b2) * ((1 - b1) * ((1 - b0) * gain0 + b0 * gain1)
                         + b1 * ((1 - b0) * gain2 + b0 * gain3))
             + b2 * ((1 - b1) * ((1 - b0) * gain4 + b0 * gain5)
                   + b1 * ((1 - b0) * gain6 + b0 * gain7));

        // low-pass the supply, then the square of what is left, in mV^2
        I(supply_mean) <+ V(supply_mean) - supply;
        I(supply_mean) <+ tau_mean * ddt(V(supply_mean));
        deviation = 1e3 * (supply - V(supply_mean));
        I(ripple_power) <+ V(ripple_power) - deviation * deviation;
        I(ripple_power) <+ tau_power * ddt(V(ripple_power));

        // Bound the ripple term, because a supply ramp faster than tau_mean
        // reads as a large ripple and would otherwise drive the outputs negative.
        fripple = 1.0 + shift_max * tanh(kripple * V(ripple_power) / shift_max);

        // outputs, each with a headroom knee
        iout = inom * gain * ftemp * fline * fripple;
        I(vdd, iout1) <+ iout * tanh(V(vdd, iout1) / vknee);
        I(vdd, iout2) <+ iout * tanh(V(vdd, iout2) / vknee);
        I(vdd, iout3) <+ iout * tanh(V(vdd, iout3) / vknee);

        // own supply current
        iown = iddq * (1.0 + iddq_tc * dt) * (1.0 + iddq_line * (supply - vnom));
        I(vdd, vss) <+ iown * tanh(supply / vknee);
    end
endmodule
