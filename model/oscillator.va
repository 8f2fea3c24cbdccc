// behavioural ring oscillator
`include "disciplines.vams"
`include "constants.vams"

module oscillator(vp, vi, out, div);
    inout vp, vi, out, div;
    electrical vp, vi, out, div, phase;

    parameter real f0 = 1.0e9;
    parameter real kp = 0.4e9;
    parameter real ki = 0.6e9;
    parameter real vref_p = 1.0;
    parameter real vref_i = 1.0;
    parameter real n = 20 from [1:inf);
    parameter real vdd = 1.8;
    parameter real phase0 = 0;
    parameter real sharpness = 5 from (0:inf);

    real f;

    analog begin
        // tune frequency from both paths
        f = f0 + kp*(V(vp) - vref_p) + ki*(V(vi) - vref_i);

        // integrate phase in output cycles
        // The phase node rises by 1 V a cycle without bound. Keep its equation
        // linear, because reltol on a node of thousands of volts would accept
        // Newton errors of whole cycles.
        // OpenVAF honours the initial value of idt at the operating point only
        // and restarts the transient integral from zero, so the start phase is
        // added outside the integral.
        V(phase) <+ phase0 + idt(f, 0);

        // shape both clocks from the phase
        // The divided clock uses n times the sharpness, so both outputs have
        // the same edge time in seconds and the rising edge of div marks
        // phase/n crossing an integer.
        V(out) <+ 0.5*vdd*(1 + tanh(sharpness*sin(2*`M_PI*V(phase))));
        V(div) <+ 0.5*vdd*(1 + tanh(sharpness*n*sin(2*`M_PI*V(phase)/n)));
    end
endmodule
