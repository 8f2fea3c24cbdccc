// bearclk control logic

module bearclk_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,       // RESET_N, asynchronous assert
    input  logic       fb,          // divided clock
    input  logic       sample,      // sampler decision, 1 when the fb edge came first
    input  logic       phase_flag,  // lock detector, 1 for a cycle past its window
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       en,          // bias enable
    output logic       pfd_en,
    output logic       preset,      // vi held at v_preset
    output logic       div_reset,
    output logic [4:0] p,           // divider modulus N
    output logic [3:0] band,
    output logic [3:0] ip_code,
    output logic [3:0] ii_code,
    output logic [6:0] trim,        // offset binary, 64 = zero
    output logic       trial,       // DAC's -1/2 LSB trial unit
    output logic       lock
);

    logic       enable;
    logic       sar_test;
    logic       band_override;
    logic       trim_override;
    logic [3:0] band_value;
    logic [6:0] trim_value;
    logic [7:0] settle_wait;
    logic       ii_clamped;
    logic       restart_search;
    logic       restart_trim;
    logic [4:0] sticky_clear;
    logic [7:0] status;
    logic [3:0] state_code;

    logic       gate;
    logic       gate_fall;
    logic [9:0] count;
    logic       done;
    logic       done_ref;
    logic       sample_fall;
    logic       sample_ref;
    logic       phase_fall;
    logic       toggle_fall;
    logic       arm;
    logic       ack;
    logic       ref_lost;
    logic       ref_lost_ref;

    logic       seq_arm;
    logic       seq_en;
    logic       seq_pfd_en;
    logic       seq_preset;
    logic       seq_div_reset;
    logic       seq_lock;
    logic [3:0] seq_band;
    logic [6:0] seq_trim;
    logic       seq_trial;
    logic       force_n;
    logic       loss_of_lock;
    logic       out_of_range;
    logic       search_failed;
    logic       phase_standing;
    logic       count_timeout;
    logic       ref_stopped;

    // Launch the gate and the watchdog toggle, and take the sampler decision and the phase
    // flag, on the falling edge. In lock the fb edges sit on the rising edge of REF_CLK, so
    // this keeps every crossing half a period away from the edge that samples it.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_fall <= 1'b0;
            sample_fall <= 1'b0;
            phase_fall <= 1'b0;
            toggle_fall <= 1'b0;
        end else begin
            gate_fall <= gate;
            sample_fall <= sample;
            phase_fall <= phase_flag;
            toggle_fall <= ~toggle_fall;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            sample_ref <= 1'b0;
        else
            sample_ref <= sample_fall;
    end

    bearclk_sync done_sync (
        .clk(ref_clk), .rst_n(rst_n), .d(done), .q(done_ref)
    );
    bearclk_sync lost_sync (
        .clk(ref_clk), .rst_n(rst_n), .d(ref_lost), .q(ref_lost_ref)
    );

    bearclk_fb_counter counter (
        .fb(fb), .rst_n(rst_n), .gate(gate_fall), .count(count), .done(done)
    );

    bearclk_watchdog watchdog (
        .fb(fb), .rst_n(rst_n), .arm(arm), .ref_toggle(toggle_fall), .ack(ack),
        .ref_lost(ref_lost)
    );

    bearclk_regs regs (
        .ref_clk(ref_clk), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write),
        .reg_rdata(reg_rdata),
        .status(status), .state(state_code), .band(band), .trim(trim), .trial(trial),
        .enable(enable), .sar_test(sar_test),
        .band_override(band_override), .trim_override(trim_override),
        .band_value(band_value), .trim_value(trim_value), .settle_wait(settle_wait),
        .p(p), .ip_code(ip_code), .ii_code(ii_code), .ii_clamped(ii_clamped),
        .restart_search(restart_search), .restart_trim(restart_trim),
        .sticky_clear(sticky_clear)
    );

    bearclk_seq seq (
        .ref_clk(ref_clk), .rst_n(rst_n),
        .enable(enable), .sar_test(sar_test),
        .band_override(band_override), .band_value(band_value),
        .trim_override(trim_override), .trim_value(trim_value),
        .settle_wait(settle_wait),
        .restart_search(restart_search), .restart_trim(restart_trim),
        .sticky_clear(sticky_clear),
        .sample(sample_ref), .phase_flag(phase_fall), .ref_lost(ref_lost_ref), .done(done_ref),
        .count(count),
        .gate(gate), .arm(seq_arm), .ref_lost_ack(ack),
        .en(seq_en), .pfd_en(seq_pfd_en), .preset(seq_preset), .div_reset(seq_div_reset),
        .band(seq_band), .trim(seq_trim), .trim_trial(seq_trial), .lock(seq_lock),
        .state_code(state_code),
        .loss_of_lock(loss_of_lock), .out_of_range(out_of_range),
        .search_failed(search_failed), .phase_standing(phase_standing),
        .count_timeout(count_timeout),
        .ref_stopped(ref_stopped)
    );

    // launch the controls and the watchdog arm on the falling edge
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            arm <= 1'b0;
            en <= 1'b0;
            pfd_en <= 1'b0;
            band <= '0;
            trim <= 7'd64;
            trial <= 1'b0;
        end else begin
            arm <= seq_arm;
            en <= seq_en;
            pfd_en <= seq_pfd_en;
            band <= seq_band;
            trim <= seq_trim;
            trial <= seq_trial;
        end
    end

    // Release the divider on a rising edge of REF_CLK, so that its first fb, N clk periods
    // later, lands on a rising edge too. The pumps are idle in ALIGN, and pfd_en rises half
    // a period after the release.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            div_reset <= 1'b1;
        else
            div_reset <= seq_div_reset;
    end

    // The watchdog clears LOCK and sets preset through their flops' asynchronous
    // inputs, because REF_CLK may never come back. ref_lost falls only after the
    // sequencer has left the closed-loop states, so both flops are released with
    // their D already at the value they hold.
    assign force_n = rst_n && !ref_lost;

    always_ff @(negedge ref_clk or negedge force_n) begin
        if (!force_n)
            lock <= 1'b0;
        else
            lock <= seq_lock;
    end

    always_ff @(negedge ref_clk or negedge force_n) begin
        if (!force_n)
            preset <= 1'b1;
        else
            preset <= seq_preset;
    end

    assign status = {ref_stopped, count_timeout, phase_standing, ii_clamped,
                     search_failed, out_of_range, loss_of_lock, lock};

endmodule
