// Glitch check of the routed netlist

`timescale 1ns / 1ps

module bearclk_glitch_tb;

    localparam real TREF = 20.0;
    localparam int BITS = 30;
    localparam int HELD = 5;

    // state codes
    localparam logic [3:0] SETTLE = 4'd5;
    localparam logic [3:0] TRIM = 4'd6;
    localparam logic [3:0] CONFIRM = 4'd7;
    localparam logic [3:0] LOCKED = 4'd8;
    localparam logic [3:0] FAILED = 4'd9;
    localparam logic [3:0] SEARCH = 4'd2;

    // DUT ports
    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb = 1'b0;
    logic       sample = 1'b0;
    logic       phase_flag = 1'b0;
    logic [4:0] reg_addr = 5'h03;
    logic [7:0] reg_wdata = '0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_rdata;
    logic       en, pfd_en, preset, div_reset, trial, lock;
    logic [4:0] p;
    logic [3:0] band, ip_code, ii_code;
    logic [6:0] trim;

    bearclk_ctrl dut (.*);

    // every output into the analog core, the five held ports first
    wire [BITS-1:0] core = {en, pfd_en, preset, div_reset, lock, band, trim, trial, p, ip_code, ii_code};
    string names [HELD] = '{"en", "pfd_en", "preset", "div_reset", "lock"};

    // name a bit of core by its index from the top
    function automatic string bit_name(input int k);
        if (k < HELD)
            return names[k];
        if (k < 9)
            return $sformatf("band[%0d]", 8 - k);
        if (k < 16)
            return $sformatf("trim[%0d]", 15 - k);
        if (k == 16)
            return "trial";
        if (k < 22)
            return $sformatf("p[%0d]", 21 - k);
        if (k < 26)
            return $sformatf("ip_code[%0d]", 25 - k);
        return $sformatf("ii_code[%0d]", 29 - k);
    endfunction

    string   sdf_file;
    realtime fb_period = 18.0;
    logic [BITS-1:0] core_last;
    realtime last_change [BITS];
    int      changes [BITS];
    int      at_edge [BITS];
    bit      watching = 1'b0;
    int      pulses = 0;
    int      held_changes = 0;
    int      transitions_seen = 0;
    realtime ref_edge = 0.0;
    realtime lock_delay = -1.0;
    logic [3:0] state = '0;
    bit      sample_high = 1'b0;

    // annotate the routed delays
    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file)) begin
            $display("ERROR: no SDF file given (+sdf=FILE)");
            $finish;
        end
        $sdf_annotate(sdf_file, dut);
    end

    // clocks and sampler
    always #(TREF / 2) ref_clk = ~ref_clk;

    always @(ref_clk)
        ref_edge = $realtime;

    initial begin
        #3;
        forever begin
            fb = 1'b1;
            #(fb_period / 2) fb = 1'b0;
            #(fb_period / 2);
        end
    end

    always @(posedge ref_clk)
        sample <= #1 sample_high || !sample;

    // count changes and pulses on every bit into the core
    always @(core) begin
        for (int i = 0; i < BITS; i++) begin
            if (core[i] !== core_last[i]) begin
                if (watching && $realtime - last_change[i] < TREF) begin
                    pulses++;
                    $display("pulse on %s at %.3f ns, %.3f ns after its last change",
                             bit_name(BITS - 1 - i), $realtime, $realtime - last_change[i]);
                end
                last_change[i] = $realtime;
                changes[i]++;
            end
        end
        if (watching && lock === 1'b1 && core_last[BITS-5] === 1'b0 && lock_delay < 0.0)
            lock_delay = $realtime - ref_edge;
        core_last = core;
    end

    // keep the counts as they were at each rising edge
    always @(posedge ref_clk)
        for (int i = 0; i < BITS; i++)
            at_edge[i] = changes[i];

    // register write on the port, clear of the rising edge
    task automatic reg_write_word(input logic [4:0] addr, input logic [7:0] data);
        @(posedge ref_clk);
        #2;
        reg_addr = addr;
        reg_wdata = data;
        reg_write = 1'b1;
        @(posedge ref_clk);
        #2;
        reg_write = 1'b0;
        reg_addr = 5'h03;
    endtask

    // Compare the held ports' changes over 1.5 REF periods with one change on each port in moving,
    // whose bit i stands for names[i]
    task automatic check_transition(input logic [3:0] from, input logic [3:0] to, input logic [HELD-1:0] moving);
        int previous [HELD];
        for (int i = 0; i < HELD; i++)
            previous[i] = at_edge[BITS - 1 - i];
        #(1.5 * TREF);
        transitions_seen++;
        for (int i = 0; i < HELD; i++) begin
            int count;
            int expected;
            count = changes[BITS - 1 - i] - previous[i];
            expected = moving[i] ? 1 : 0;
            if (count != expected) begin
                held_changes += count > expected ? count - expected : expected - count;
                $display("%s changed %0d times from state %0d to %0d", names[i], count, from, to);
            end
        end
        $display("state %0d to %0d at %.1f ns checked", from, to, $realtime);
    endtask

    // read the state in the middle of each cycle
    always @(negedge ref_clk) begin
        logic [3:0] next;
        if (reg_addr == 5'h03 && watching) begin
            next = reg_rdata[3:0];
            if (next != state) begin
                $display("state %0d at %.1f ns", next, $realtime);
                if (state == CONFIRM && next == LOCKED)
                    check_transition(state, next, 5'b10000);
                else if (state == FAILED && next == SEARCH)
                    check_transition(state, next, 5'b01000);
                else if (state == LOCKED && next == SETTLE)
                    check_transition(state, next, 5'b10000);
                else if (state == LOCKED && next == SEARCH)
                    check_transition(state, next, 5'b11110);
                state = next;
            end
        end
    end

    task automatic wait_state(input logic [3:0] code, input realtime limit);
        realtime start;
        start = $realtime;
        while (state != code) begin
            if ($realtime - start > limit) begin
                $display("ERROR: state %0d not reached within %.0f ns, state %0d", code, limit, state);
                $finish;
            end
            #(TREF);
        end
    endtask

    initial begin
        for (int i = 0; i < BITS; i++) begin
            last_change[i] = -1e6;
            changes[i] = 0;
        end
        core_last = core;

        // reset, then the test SAR period, a one-step settle wait and band 8
        $display("glitch check: reset at 1 ns, SDF %s", sdf_file);
        #1 rst_n = 1'b0;
        #91 rst_n = 1'b1;
        watching = 1'b1;
        reg_write_word(5'h06, 8'd1);
        reg_write_word(5'h04, 8'd8);
        reg_write_word(5'h00, 8'h07);

        // fail the acquisition twice with fb 10% fast
        $display("acquiring with fb at %.1f ns", fb_period);
        wait_state(FAILED, 100e3);

        // restart the search with fb on frequency, then skip to the band override
        fb_period = TREF;
        reg_write_word(5'h00, 8'h03);
        reg_write_word(5'h01, 8'd20);
        wait_state(SEARCH, 1e3);
        #(10 * TREF);
        reg_write_word(5'h00, 8'h07);

        // lock, then restart the trim by a write of the pump register in use
        wait_state(LOCKED, 60e3);
        #(10 * TREF);
        reg_write_word(5'h14, 8'h75);
        wait_state(SETTLE, 1e3);

        // Clear the SAR's first bit, so that it ends in range and the phase check restarts the search
        wait_state(TRIM, 2e3);
        sample_high = 1'b1;
        #(128 * TREF);
        sample_high = 1'b0;

        // lock again, then flag every cycle until the phase check leaves LOCKED
        wait_state(LOCKED, 60e3);
        #(10 * TREF);
        phase_flag = 1'b1;
        wait_state(SEARCH, 2e3);
        phase_flag = 1'b0;
        #(4 * TREF);

        $display("transitions = %0d", transitions_seen);
        $display("pulses = %0d", pulses);
        $display("held_changes = %0d", held_changes);
        $display("lock_delay_ns = %.3f", lock_delay);
        $display("glitches = %0d", pulses + held_changes);
        $finish;
    end

endmodule
