//------------------------------------------------------------------------------
// channel.va  Charge amplifier, Krummenacher feedback and CR-RC shaper
//------------------------------------------------------------------------------
// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod and
// absdelay but gets them wrong, so every state is an ODE on an internal node
// and every limit is a smooth clamp. The internal nodes hold volts, or
// microamperes as volts for the leakage sink, each with a 1 S residual.
// Every parameter is fitted by the model bench from this corner's block
// simulations; the defaults only let the model compile and settle.

`include "disciplines.vams"
`include "constants.vams"

module brisk_channel(in, csaout, shout, vss);
    inout in, csaout, shout, vss;
    electrical in, csaout, shout, vss;
    electrical amp, lag1, lag2, sink, low, shape, smooth;

    // charge amplifier
    parameter real cf     = 150e-15 from (0:inf);   // feedback capacitance
    parameter real a0     = 3000    from (1:inf);   // open-loop gain
    parameter real gbw    = 100e6   from (0:inf);   // gain-bandwidth, Hz
    parameter real vin    = 0.5;                    // IN at rest
    parameter real vrest  = 1.0;                    // CSAOUT at rest
    parameter real csalo  = 0.3;                    // CSAOUT lower limit
    parameter real csahi  = 1.8;                    // CSAOUT upper limit

    // Krummenacher pair and leakage sink
    parameter real ik     = 30e-9   from (0:inf);   // effective tail: twice the largest discharge current
    parameter real vpair  = 0.3     from (0:inf);   // differential input that steers the whole tail
    parameter real tlag   = 0.5e-6  from (0:inf);   // each of two lags before the pair
    parameter real tslow  = 80e-6   from (0:inf);   // sink moves by the steered current in tslow
    parameter real ileak  = 0       from [0:inf);   // sensor leakage into IN

    // shaper
    parameter real gain   = 7.7     from (0:inf);   // mid-band gain, inverting
    parameter real tdiff  = 500e-9  from (0:inf);   // CR differentiator
    parameter real tint   = 500e-9  from (0:inf);   // RC integrator
    parameter real tshamp = 30e-9   from (0:inf);   // shaper amplifier's own pole
    parameter real shbase = 0.7;                    // SHOUT at rest
    parameter real shlo   = 0.1;                    // SHOUT lower limit
    parameter real shhi   = 1.6;                    // SHOUT upper limit

    // clamp softness
    parameter real soft   = 10e-3   from (0:inf);

    real tamp, x, steer, clamped;

    analog function real softplus;
        input z;
        real z;
        softplus = max(z, 0.0) + ln(1.0 + exp(-abs(z)));
    endfunction

    analog function real clamp;
        input value, low_limit, high_limit, width;
        real value, low_limit, high_limit, width;
        clamp = value - width * softplus((value - high_limit) / width)
                      + width * softplus((low_limit - value) / width);
    endfunction

    analog begin
        // amplifier: one pole at gbw / a0, output clamped
        tamp = a0 / (`M_TWO_PI * gbw);
        I(amp) <+ ddt(tamp * V(amp)) + V(amp) - vrest + a0 * (V(in, vss) - vin);
        clamped = clamp(V(amp), csalo, csahi, soft);
        V(csaout, vss) <+ clamped;
        I(in, csaout) <+ ddt(cf * V(in, csaout));

        // pair: square law, x = 1 steers the whole tail; the tail node and
        // the followers delay it as two lags
        I(lag1) <+ ddt(tlag * V(lag1)) + V(lag1) - V(csaout, vss);
        I(lag2) <+ ddt(tlag * V(lag2)) + V(lag2) - V(lag1);
        x = (V(lag2) - vrest) / vpair;
        x = clamp(x, -1.0, 1.0, 0.02);
        steer = x * sqrt(max(2.0 - x * x, 0.0));
        // M1 sources half the tail, less the steered part, into IN
        I(vss, in) <+ 0.5 * ik * (1.0 + steer);
        I(vss, in) <+ ileak;

        // leakage sink, state in microamperes: integrates the imbalance
        // a 1 uS anchor to its rest value only helps the operating point
        I(sink) <+ ddt(tslow * V(sink)) + 0.5 * ik * 1e6 * steer
                   + 1e-6 * (V(sink) - 1e6 * (0.5 * ik + ileak));
        I(in, vss) <+ 1e-6 * V(sink);

        // shaper: differentiator as input minus its low-pass, then integrator
        I(low) <+ ddt(tdiff * V(low)) + V(low) - V(csaout, vss);
        I(shape) <+ ddt(tint * V(shape)) + V(shape) + gain * (V(csaout, vss) - V(low));
        I(smooth) <+ ddt(tshamp * V(smooth)) + V(smooth) - V(shape);
        V(shout, vss) <+ clamp(shbase + V(smooth), shlo, shhi, soft);
    end
endmodule
