// divided behavioural oscillator
`include "disciplines.vams"
`include "constants.vams"

module divided_oscillator(tune, reset, div, lag);
    inout tune, reset, div, lag;
    electrical tune, reset, div, lag, phase;

    parameter real n = 20 from [1:inf);
    parameter real vdd = 1.8;
    parameter real phase0 = 0;
    parameter real sharpness = 5 from (0:inf);
    parameter real fref = 50e6 from (0:inf);
    parameter real ref_edge = 10e-9;
    parameter real hold = 0.02 from [0:1);
    parameter real relax = 2e9 from (0:inf);
    parameter real high = 0.5 from (0:1);

    real f, held, divided, slip, error;

    analog begin
        // read the frequency from the tuning node, in GHz
        f = 1e9*V(tune);

        // integrate phase in output cycles
        // While reset is high the divided phase is pulled to the hold point
        // instead of counting, so the divider restarts from the same state
        // each time reset falls. OpenVAF keeps no state between time points,
        // so the restart is a fast relaxation rather than an event.
        held = 0.5*(1 + tanh(20*(V(reset)/vdd - 0.5)));
        divided = V(phase)/n;
        slip = divided - floor(divided) - hold;
        slip = slip - floor(slip + 0.5);
        V(phase) <+ phase0 + idt((1 - held)*f - held*relax*n*slip, 0);

        // shape the divided clock
        // The rising edge of div marks the divided phase crossing an integer.
        // div is high for the share high of its period, with the same slope
        // at its rising edge for every share.
        V(div) <+ 0.5*vdd*(1 + tanh(sharpness*n/sin(`M_PI*high)
            *(cos(2*`M_PI*(divided - 0.5*high)) - cos(`M_PI*high))));

        // give the fb lag behind ref in ns, wrapped to half a reference period
        error = ($abstime - ref_edge)*fref - divided;
        error = error - floor(error + 0.5);
        V(lag) <+ 1e9*error/fref;
    end
endmodule
