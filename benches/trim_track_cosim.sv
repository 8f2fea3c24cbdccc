// Control logic started in CONFIRM for the tracking run
`timescale 1ps/1ps

// This is a test wrapper which skips the SAR. When the sequencer first reaches ACQUIRE it is
// placed in CONFIRM at START_CODE and START_TRIAL, as if the SAR had just ended there in range,
// and the RTL runs unchanged from then on. The values are forced for one reference cycle from a
// falling edge and then released, so the sequencer's own registers carry on from them.
module bearclk_trim_track_cosim #(
    parameter int BAND = 0,
    parameter int SETTLE = 1,
    parameter int PUMP = 8'h66,
    parameter int START_CODE = 64,
    parameter int START_TRIAL = 0
) (
    input  wire [3:0]  inputs,
    output wire [19:0] outputs
);

    bearclk_trim_cosim #(.BAND(BAND), .SETTLE(SETTLE), .PUMP(PUMP)) control (
        .inputs(inputs), .outputs(outputs)
    );

    defparam control.ctrl.seq.BIAS_CYCLES = 4;

    wire ref_clk = inputs[3];

    // Place the sequencer past the SAR
    initial begin
        wait (control.ctrl.seq.state_code == 4'd4);
        @(negedge ref_clk);
        force control.ctrl.seq.state = control.ctrl.seq.CONFIRM;
        force control.ctrl.seq.code = 7'(START_CODE);
        force control.ctrl.seq.trial = 1'(START_TRIAL);
        force control.ctrl.seq.period_count = '0;
        force control.ctrl.seq.ones = '0;
        force control.ctrl.seq.track_run = '0;
        force control.ctrl.seq.voted = 1'b0;
        force control.ctrl.seq.sar_in_range = 1'b1;
        force control.ctrl.seq.out_of_range = 1'b0;
        $display("track: placed in CONFIRM at code %0d trial %0d, %0.3f us", START_CODE, START_TRIAL,
                 $realtime / 1e6);
        $fflush();
        @(negedge ref_clk);
        release control.ctrl.seq.state;
        release control.ctrl.seq.code;
        release control.ctrl.seq.trial;
        release control.ctrl.seq.period_count;
        release control.ctrl.seq.ones;
        release control.ctrl.seq.track_run;
        release control.ctrl.seq.voted;
        release control.ctrl.seq.sar_in_range;
        release control.ctrl.seq.out_of_range;
    end

    // Print each vote as it closes
    always @(posedge ref_clk) begin
        if ((control.ctrl.seq.state_code == 4'd7 || control.ctrl.seq.state_code == 4'd8)
                && control.ctrl.seq.period_count == 10'(control.ctrl.seq.vote_length - 1)) begin
            $display("track: vote at %0.3f us, %0d of %0d early, run %0d, code %0d trial %0d, %s",
                     $realtime / 1e6, control.ctrl.seq.ones_next, control.ctrl.seq.vote_length,
                     control.ctrl.seq.track_run, control.ctrl.seq.code, control.ctrl.seq.trial,
                     control.ctrl.seq.state_code == 4'd7 ? "CONFIRM" : "LOCKED");
            $fflush();
        end
    end

endmodule
