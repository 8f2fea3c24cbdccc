// Control logic with a short start for the transistor SAR run
`timescale 1ps/1ps

// The bias wait and the acquisition's run of good windows are cut to the minimum, because
// the transistor run starts in lock and every reference cycle costs seconds.
module bearclk_trim_sar_cosim #(
    parameter int BAND = 0,
    parameter int SETTLE = 1,
    parameter int PUMP = 8'h66
) (
    input  wire [3:0]  inputs,
    output wire [19:0] outputs
);

    bearclk_trim_cosim #(.BAND(BAND), .SETTLE(SETTLE), .PUMP(PUMP)) control (
        .inputs(inputs), .outputs(outputs)
    );

    defparam control.ctrl.seq.BIAS_CYCLES = 4;
    defparam control.ctrl.seq.LOCK_GOOD = 1;

endmodule
