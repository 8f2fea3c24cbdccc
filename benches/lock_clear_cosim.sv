// Control logic started in LOCKED for the phase check
`timescale 1ps/1ps

// This is a test wrapper which skips the band search, the acquisition and the SAR. When the
// sequencer first reaches ACQUIRE it is placed in LOCKED at code 64 after an in-range trim,
// with its phase window at WINDOW_CYCLE, and the RTL runs unchanged from then on. The values
// are forced for one reference cycle from a falling edge and then released, so the
// sequencer's own registers carry on from them.
module bearclk_lock_clear_cosim #(
    parameter int BAND = 0,
    parameter int SETTLE = 1,
    parameter int PUMP = 8'h66,
    parameter int WINDOW_CYCLE = 0
) (
    input  wire [3:0] inputs,
    output wire [3:0] outputs
);

    wire ref_clk = inputs[3];
    wire [19:0] control_outputs;

    // Tie the sampler input low. It feeds only the tracking votes, whose first move needs
    // eight votes of 32 cycles, and the pinned-trim check, which needs code 0 or 127.
    bearclk_trim_cosim #(.BAND(BAND), .SETTLE(SETTLE), .PUMP(PUMP)) control (
        .inputs({inputs[3:1], 1'b0}), .outputs(control_outputs)
    );

    defparam control.ctrl.seq.BIAS_CYCLES = 4;

    // Feed the detector's flag to the logic, which the SAR wrapper ties low
    // Force a constant again on every change, because Icarus evaluates a force's right side
    // only once.
    always @(inputs[0]) begin
        if (inputs[0])
            force control.ctrl.phase_flag = 1'b1;
        else
            force control.ctrl.phase_flag = 1'b0;
    end

    // Place the sequencer in LOCKED
    initial begin
        wait (control.ctrl.seq.state_code == 4'd4);
        @(negedge ref_clk);
        force control.ctrl.seq.state = control.ctrl.seq.LOCKED;
        force control.ctrl.seq.code = 7'd64;
        force control.ctrl.seq.trial = 1'b0;
        force control.ctrl.seq.period_count = '0;
        force control.ctrl.seq.ones = '0;
        force control.ctrl.seq.track_run = '0;
        force control.ctrl.seq.voted = 1'b0;
        force control.ctrl.seq.sar_in_range = 1'b1;
        force control.ctrl.seq.out_of_range = 1'b0;
        force control.ctrl.seq.flag_cycle = 6'(WINDOW_CYCLE);
        force control.ctrl.seq.flag_count = '0;
        $display("lock_clear: placed in LOCKED at window cycle %0d, %0.3f us", WINDOW_CYCLE,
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
        release control.ctrl.seq.flag_cycle;
        release control.ctrl.seq.flag_count;
    end

    // Print each flag the phase check counts
    always @(posedge ref_clk) begin
        if (control.ctrl.seq.state_code == 4'd8 && control.ctrl.seq.phase_flag) begin
            $display("lock_clear: flag at %0.3f us, window cycle %0d, count %0d", $realtime / 1e6,
                     control.ctrl.seq.flag_cycle, control.ctrl.seq.flag_count);
            $fflush();
        end
    end

    assign outputs = {control.ctrl.pfd_en, control.ctrl.lock, control.ctrl.loss_of_lock,
                      control.ctrl.phase_standing};

endmodule
