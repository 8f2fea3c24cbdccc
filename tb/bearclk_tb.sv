// Logic testbench around a behavioural loop

`timescale 1ns / 1fs

module bearclk_tb;

    `include "loop_params.svh"

    localparam real TREF = 20e-9;
    localparam real LOCK_LIMIT_US = 250.0;
    localparam int WINDOW_CYCLES = 64;

    // Window of the lock detector, the edge spacing past which it flags a cycle
    localparam real PHASE_WINDOW_S = 200e-12;
    localparam real FLAG_DELAY_NS = 1.0;
    localparam int  PHASE_LIMIT_CYCLES = 64;

    // bands 20% apart whose spans overlap by exactly 10% ("Design review of the bearclk plan", R3)
    localparam int R3_BAND = 7;
    localparam real R3_KI_REL = 0.4;
    localparam real R3_HALF = R3_KI_REL * (VI_HIGH - V_PRESET);
    localparam real R3_STEP = (1.0 + 0.8 * R3_HALF) / (1.0 - R3_HALF);

    // DUT ports
    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb = 1'b0;
    logic       sample = 1'b0;
    wire        phase_flag;
    logic [4:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_rdata;
    logic       en, pfd_en, preset, div_reset, trial, lock;
    logic [4:0] p;
    logic [3:0] band, ip_code, ii_code;
    logic [6:0] trim;

    bearclk_ctrl dut (.*);

    // loop state
    bit  ref_run = 1'b1;
    real ref_late_ns = 0.0;
    logic phase_model = 1'b0;
    bit  flag_force = 1'b0;
    bit  flag_off = 1'b0;
    bit  fb_alive = 1'b1;
    bit  r3_table = 1'b0;
    real vi = V_PRESET;
    real vf = V_PRESET;
    real leak_a = 0.0;
    real leak_ramp = 0.0;       // A/s
    real scale = 1.0;
    real scale_ramp = 0.0;      // 1/s
    real kick_s = 0.0;
    real r3_centre = 0.8e9 / 1.01;
    int  pfd_state = 0;         // 1 up, -1 dn
    real pfd_start = 0.0;
    real up_acc = 0.0;
    real dn_acc = 0.0;
    int  seed = 11;
    int  failures = 0;
    int  cases = 0;

    // bench monitors
    int  fb_edges = 0;
    int  counter_overruns = 0;
    real net_sum = 0.0;
    int  net_cycles = 0;
    bit  vi_clamped = 1'b0;
    real lag_s = 0.0;
    int  flagged_cycles = 0;
    real largest_lag_s = 0.0;
    real first_error_ns = -1.0;
    real error_vi = 0.0;
    bit  error_clamped = 1'b0;
    real lock_fell_ns = -1.0;

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    function automatic real f_osc(input int b, input real v);
        if (r3_table)
            return scale * r3_centre * (R3_STEP ** real'(R3_BAND - b))
                   * (1.0 + R3_KI_REL * (v - V_PRESET));
        return scale * F0_HZ / (1.0 + BAND_STEP * b) * (1.0 + KI_REL * (v - V_PRESET));
    endfunction

    function automatic real ii_a();
        return II_STEP_A * ii_code;
    endfunction

    function automatic real lsb_a();
        return ii_a() / TRIM_DIVIDER;
    endfunction

    // trim DAC current into vi
    function automatic real trim_a();
        if (!en)
            return 0.0;
        return ((real'(trim) - 63.5) - TRIAL_LSB * trial) * lsb_a();
    endfunction

    // residual current into vi, in trim steps
    function automatic real residual_lsb();
        return (leak_a + trim_a()) / lsb_a();
    endfunction

    assign phase_flag = (phase_model && !flag_off) || flag_force;

    // reference clock, with one rising edge late by ref_late_ns when it is set
    always begin
        real late;
        if (!ref_clk && ref_late_ns > 0.0) begin
            late = ref_late_ns;
            ref_late_ns = 0.0;
            #(10.0 + late);
            if (ref_run) ref_clk = ~ref_clk;
            #(10.0 - late);
            if (ref_run) ref_clk = ~ref_clk;
        end else begin
            #10;
            if (ref_run) ref_clk = ~ref_clk;
        end
    end

    // lock detector, set at the later edge of each cycle and held low while the PFD is off
    task automatic detect_phase(input real lag);
        bit outside;
        lag_s = lag;
        if (lag > largest_lag_s || -lag > largest_lag_s)
            largest_lag_s = lag < 0.0 ? -lag : lag;
        outside = pfd_en && (lag > PHASE_WINDOW_S || -lag > PHASE_WINDOW_S);
        if (outside && first_error_ns < 0.0) begin
            first_error_ns = $realtime;
            error_vi = vi;
            error_clamped = vi_clamped;
        end
        phase_model <= #(FLAG_DELAY_NS) outside;
    endtask

    always @(negedge pfd_en)
        phase_model <= 1'b0;

    // count the flagged cycles as the logic takes them
    always @(negedge ref_clk)
        if (phase_flag === 1'b1)
            flagged_cycles++;

    always @(negedge lock)
        lock_fell_ns = $realtime;

    // PFD, pumps, integrator and coarse path, once a reference cycle
    always @(posedge ref_clk) begin
        real net;
        real t;
        t = now_s();
        if (fb === 1'b1)
            sample <= #0.3 1'b1;
        if (pfd_state == -1) begin
            dn_acc += t - pfd_start;
            detect_phase(pfd_start - t);
            pfd_state = 0;
        end else if (pfd_state == 0 && pfd_en) begin
            pfd_state = 1;
            pfd_start = t;
        end
        if (!pfd_en)
            pfd_state = 0;
        net = up_acc - dn_acc;
        up_acc = 0.0;
        dn_acc = 0.0;
        if (lock) begin
            net_sum += net;
            net_cycles++;
        end

        if (preset) begin
            vi = V_PRESET;
        end else begin
            vi += (ii_a() * net + (leak_a + trim_a() - COARSE_C_F * (vi - vf) / COARSE_TAU_S) * TREF)
                  / CINT_F;
        end
        vi_clamped = vi < VI_LOW || vi > VI_HIGH;
        if (vi < VI_LOW)
            vi = VI_LOW;
        if (vi > VI_HIGH)
            vi = VI_HIGH;
        vf += (vi - vf) * TREF / COARSE_TAU_S;
        kick_s -= KP_REL * R_OHM * IP_STEP_A * ip_code * net;
        leak_a += leak_ramp * TREF;
        scale += scale_ramp * TREF;
    end

    // count SAR counters past the period or vote in use, except on the cycle that restarts them
    always @(posedge ref_clk) begin
        if (rst_n && !dut.seq.period_restart
                && ((dut.seq.state_code == 4'd6 && dut.seq.period_count > dut.seq.period_last)
                    || ((dut.seq.state_code == 4'd7 || dut.seq.state_code == 4'd8)
                        && dut.seq.period_count >= 10'(dut.seq.vote_length))
                    || dut.seq.ones > dut.seq.vote_length))
            counter_overruns++;
    end

    // divided clock with period jitter
    initial begin
        real period;
        forever begin
            wait (!div_reset && fb_alive);
            period = p / f_osc(band, vi) + kick_s + JITTER_S * $dist_normal(seed, 0, 1000) / 1000.0;
            kick_s = 0.0;
            if (period < 1e-9)
                period = 1e-9;
            #(period * 0.5e9) fb = 1'b0;
            #(period * 0.5e9);
            if (!div_reset && fb_alive) begin
                fb = 1'b1;
                fb_edges++;
                if (ref_clk === 1'b1)
                    sample <= #0.3 1'b0;
                if (pfd_state == 1) begin
                    up_acc += now_s() - pfd_start;
                    detect_phase(now_s() - pfd_start);
                    pfd_state = 0;
                end else if (pfd_state == 0 && pfd_en) begin
                    pfd_state = -1;
                    pfd_start = now_s();
                end
            end
        end
    end

    // register port
    task automatic reg_write_word(input logic [4:0] addr, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = addr;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic reg_read(input logic [4:0] addr, output logic [7:0] data);
        reg_addr = addr;
        #1;
        data = reg_rdata;
    endtask

    task automatic check(input bit ok, input string what);
        if (ok) begin
            $display("    ok    %s", what);
        end else begin
            failures++;
            $display("    FAIL  %s", what);
        end
    endtask

    // wait for LOCK, polling in REF_CLK periods
    task automatic wait_lock(input real limit_us, output bit ok, output real took_us);
        real start;
        start = $realtime;
        ok = 1'b0;
        while (($realtime - start) < limit_us * 1e3) begin
            #20;
            if (lock === 1'b1) begin
                ok = 1'b1;
                break;
            end
        end
        took_us = ($realtime - start) * 1e-3;
    endtask

    // Raise the flag after the rising edge that starts cycle position of a phase window, and
    // lower it count cycles later, or leave it high for a count of 0
    task automatic force_flags(input int position, input int count);
        do begin
            @(posedge ref_clk);
            #1;
        end while (dut.seq.flag_cycle != 6'(position));
        flag_force = 1'b1;
        if (count > 0) begin
            repeat (count) @(posedge ref_clk);
            #1 flag_force = 1'b0;
        end
    endtask

    task automatic wait_state(input int state, input real limit_us, output bit ok);
        real start;
        start = $realtime;
        ok = 1'b0;
        while (($realtime - start) < limit_us * 1e3) begin
            #20;
            if (dut.seq.state_code == 4'(state)) begin
                ok = 1'b1;
                break;
            end
        end
    endtask

    // wait for a SAR or vote count, polling in REF_CLK periods
    task automatic wait_period_count(input int count, input real limit_us, output bit ok);
        real start;
        start = $realtime;
        ok = 1'b0;
        while (($realtime - start) < limit_us * 1e3) begin
            #20;
            if (dut.seq.period_count == 10'(count)) begin
                ok = 1'b1;
                break;
            end
        end
    endtask

    // start a case from reset
    task automatic start_case(input string name, input int n, input bit test_setting);
        cases++;
        $display("case %0d: %s", cases, name);
        rst_n = 1'b0;
        ref_run = 1'b1;
        ref_late_ns = 0.0;
        flag_force = 1'b0;
        flag_off = 1'b0;
        fb_alive = 1'b1;
        r3_table = 1'b0;
        leak_a = 0.0;
        leak_ramp = 0.0;
        scale = 1.0;
        scale_ramp = 0.0;
        vi = V_PRESET;
        vf = V_PRESET;
        kick_s = 0.0;
        #100;
        rst_n = 1'b1;
        reg_write_word(5'h00, {6'b0, test_setting, 1'b1});
        if (n != 20)
            reg_write_word(5'h01, 8'(n));
    endtask

    // leakage as a share of the Ii in use
    // Wait one reference cycle first, so ii_code comes from the pump register of the case's N.
    task automatic set_leak(input real share);
        #20;
        leak_a = share * ii_a();
    endtask

    // lock, trim and read-back after a start from reset
    task automatic expect_lock(input int n, input real limit_us, input real step_limit);
        bit ok;
        real took;
        wait_lock(limit_us, ok, took);
        check(ok, $sformatf("LOCK in %.1f us (limit %.0f us), band %0d, trim %0d, trial %0d",
                            took, limit_us, band, trim, trial));
        check(p == 5'(n), $sformatf("divider modulus %0d", p));
        if (ok) begin
            int start_edges;
            start_edges = fb_edges;
            #(100 * 20);
            check(fb_edges - start_edges >= 99 && fb_edges - start_edges <= 101,
                  $sformatf("fb edges in 100 reference cycles: %0d", fb_edges - start_edges));
            check(vi > VI_LOW && vi < VI_HIGH, $sformatf("vi in its window: %.3f V", vi));
            if (step_limit > 0.0)
                check(residual_lsb() <= step_limit && residual_lsb() >= -step_limit,
                      $sformatf("residual after trim %.2f steps (limit %.1f)", residual_lsb(), step_limit));
        end
    endtask

    // LOCK must fall within two lock windows of the first bench window off by two or more
    task automatic expect_lock_fall(input real limit_us, output real fell_us);
        real start;
        int  edges_start;
        int  window_cycles;
        real bad_at;
        start = $realtime;
        bad_at = -1.0;
        edges_start = fb_edges;
        window_cycles = 0;
        fell_us = -1.0;
        while (($realtime - start) < limit_us * 1e3) begin
            #20;
            window_cycles++;
            if (window_cycles == WINDOW_CYCLES) begin
                if (bad_at < 0.0 && (fb_edges - edges_start > WINDOW_CYCLES + 1
                                     || fb_edges - edges_start < WINDOW_CYCLES - 1))
                    bad_at = $realtime;
                window_cycles = 0;
                edges_start = fb_edges;
            end
            if (lock !== 1'b1) begin
                fell_us = ($realtime - start) * 1e-3;
                break;
            end
        end
        if (bad_at < 0.0)
            bad_at = $realtime;
        check(fell_us >= 0.0 && $realtime - bad_at <= 2.0 * (WINDOW_CYCLES + 24) * 20.0,
              $sformatf("LOCK fell %.2f us after the start, %.2f us after the first window off by two",
                        fell_us, ($realtime - bad_at) * 1e-3));
    endtask

    // cases
    initial begin
        bit ok;
        real took;
        real fell;
        logic [7:0] data;
        int moves;
        int overruns;
        logic [6:0] held_code;
        int half_steps_ok;
        real last_code;
        real code_now;
        real drift_end;
        real drift_start;
        real flag_start;
        int  flags;

        // Start RESET_N high, so the first case asserts it by an edge that resets every flop
        #1;
        $display("logic testbench: behavioural loop, F0 %.3f GHz, band step %.4f, Ki %.3f /V",
                 F0_HZ * 1e-9, BAND_STEP, KI_REL);

        // lock at three moduli
        start_case("lock at N = 20, leakage +1% of Ii", 20, 1'b1);
        set_leak(0.01);
        expect_lock(20, LOCK_LIMIT_US, 1.0);

        start_case("lock at N = 15, no leakage", 15, 1'b1);
        expect_lock(15, LOCK_LIMIT_US, 1.0);

        start_case("lock at N = 10, leakage -1% of Ii", 10, 1'b1);
        set_leak(-0.01);
        expect_lock(10, LOCK_LIMIT_US, 1.0);

        start_case("lock at N = 20 with the 512-cycle SAR period, leakage -1.5% of Ii", 20, 1'b0);
        set_leak(-0.015);
        expect_lock(20, LOCK_LIMIT_US, 1.0);

        // target 1% past a band centre in the R3 band table
        start_case("target 1% past the centre of band 7, bands 20% apart overlapping by 10%", 16, 1'b1);
        r3_table = 1'b1;
        expect_lock(16, LOCK_LIMIT_US, 1.0);
        check(band == 4'(R3_BAND), $sformatf("band kept %0d (nearer band %0d)", band, R3_BAND));
        check(vi - V_PRESET < 0.5 * (VI_HIGH - V_PRESET),
              $sformatf("vi pulled %.1f mV from v_preset", (vi - V_PRESET) * 1e3));

        // leave a coarse-path tail for the SAR ("Review of the first loop", R16)
        start_case("acquisition step of 200 mV on vi, default settle wait, leakage -2% of Ii", 16, 1'b1);
        r3_table = 1'b1;
        r3_centre = 0.8e9 / 1.08;
        set_leak(-0.02);
        expect_lock(16, LOCK_LIMIT_US, 1.0);
        check(vi - V_PRESET > 0.15, $sformatf("vi stepped %.0f mV from v_preset", (vi - V_PRESET) * 1e3));
        r3_centre = 0.8e9 / 1.01;

        // trim of either sign
        start_case("leakage +3% of Ii trimmed", 20, 1'b1);
        set_leak(0.03);
        expect_lock(20, LOCK_LIMIT_US, 1.0);
        check(trim < 7'd64, $sformatf("trim below midscale for leakage into vi: %0d", trim));

        start_case("leakage -3% of Ii trimmed", 20, 1'b1);
        set_leak(-0.03);
        expect_lock(20, LOCK_LIMIT_US, 1.0);
        check(trim > 7'd64, $sformatf("trim above midscale for leakage out of vi: %0d", trim));

        // past the trim range
        start_case("leakage +6% of Ii, past the trim range", 20, 1'b1);
        set_leak(0.06);
        expect_lock(20, LOCK_LIMIT_US, 0.0);
        reg_read(5'h02, data);
        check(data[2] === 1'b1, $sformatf("out-of-range flag set, trim %0d", trim));
        flags = flagged_cycles;
        #(20e3);
        reg_read(5'h02, data);
        check(lock === 1'b1 && data[0] === 1'b1 && flagged_cycles - flags > 0,
              $sformatf("LOCK holds 20 us later, with %0d of 1000 cycles flagged", flagged_cycles - flags));
        check(data[5] === 1'b1, "standing phase error flagged");

        // stopped fb
        start_case("fb stopped in lock", 20, 1'b1);
        expect_lock(20, LOCK_LIMIT_US, 0.0);
        fb_alive = 1'b0;
        expect_lock_fall(10.0, fell);
        #(LOCK_LIMIT_US * 1e3);
        reg_read(5'h02, data);
        check(data[3] === 1'b1 && lock === 1'b0,
              $sformatf("search failure flagged within %.0f us, status %b", LOCK_LIMIT_US, data));
        check(data[6] === 1'b1, "count time-out flagged");

        // stopped REF_CLK
        start_case("REF_CLK stopped in lock", 20, 1'b1);
        expect_lock(20, LOCK_LIMIT_US, 0.0);
        ref_run = 1'b0;
        #(10 * 20);
        check(lock === 1'b0 && preset === 1'b1, "LOCK low and vi preset within 10 fb cycles");
        #2000;
        ref_run = 1'b1;
        wait_lock(LOCK_LIMIT_US, ok, took);
        check(ok, $sformatf("lock regained %.1f us after REF_CLK returned", took));
        reg_read(5'h02, data);
        check(data[1] === 1'b1 && data[7] === 1'b1, $sformatf("loss-of-lock and REF stop flagged, status %b", data));

        // pump write while locked
        start_case("write of the active pump register in lock", 20, 1'b1);
        set_leak(0.02);
        expect_lock(20, LOCK_LIMIT_US, 1.0);
        reg_write_word(5'h14, 8'h8c);
        wait_state(5, 1.0, ok);
        check(ok, "trim restarted from its settle wait");
        check(ii_code == 4'd12, $sformatf("Ii code %0d", ii_code));
        expect_lock(20, LOCK_LIMIT_US, 1.0);

        // change of N while locked
        start_case("write of N in lock", 20, 1'b1);
        expect_lock(20, LOCK_LIMIT_US, 0.0);
        reg_write_word(5'h01, 8'd12);
        wait_state(2, 1.0, ok);
        #20;
        check(ok && lock === 1'b0, "band search restarted, LOCK low");
        expect_lock(12, LOCK_LIMIT_US, 1.0);

        // leakage drift after lock, tracked in half steps
        start_case("leakage ramp of +0.4% of Ii over 60 us after lock", 20, 1'b1);
        set_leak(0.01);
        expect_lock(20, LOCK_LIMIT_US, 1.0);
        leak_ramp = 0.004 * ii_a() / 60e-6;
        moves = 0;
        half_steps_ok = 1;
        last_code = real'(trim) - 0.5 * trial;
        for (int i = 0; i < 6000; i++) begin
            #20;
            if (i == 3000)
                leak_ramp = 0.0;
            code_now = real'(trim) - 0.5 * trial;
            if (code_now != last_code) begin
                moves++;
                if (code_now - last_code != 0.5 && code_now - last_code != -0.5)
                    half_steps_ok = 0;
                last_code = code_now;
            end
            if (lock !== 1'b1)
                half_steps_ok = 0;
        end
        check(half_steps_ok == 1 && moves >= 2, $sformatf("%0d tracking moves, each half a step, LOCK held", moves));
        check(residual_lsb() <= 1.0 && residual_lsb() >= -1.0,
              $sformatf("residual after the ramp %.2f steps", residual_lsb()));

        // temperature drift that pushes vi out of its window
        start_case("oscillator drift of -60% in 20 us after lock", 20, 1'b1);
        expect_lock(20, LOCK_LIMIT_US, 0.0);
        scale_ramp = -0.60 / 20e-6;
        fork
            #20e3 scale_ramp = 0.0;
        join_none
        expect_lock_fall(40.0, fell);
        wait_lock(LOCK_LIMIT_US, ok, took);
        check(ok, $sformatf("lock regained %.1f us later in band %0d", took, band));
        reg_read(5'h02, data);
        check(data[1] === 1'b1, "sticky loss-of-lock set");

        // hold the frequency on the proportional path with vi at the end of its window
        // Hold the detector's flag low, so that only the pinned trim can clear LOCK
        start_case("oscillator drift of -30% in 20 us after lock, held by the proportional path, flag held low",
                   20, 1'b1);
        flag_off = 1'b1;
        expect_lock(20, LOCK_LIMIT_US, 0.0);
        scale_ramp = -0.30 / 20e-6;
        #20e3;
        scale_ramp = 0.0;
        net_sum = 0.0;
        net_cycles = 0;
        #(WINDOW_CYCLES * 20);
        check(lock === 1'b1 && vi_clamped,
              $sformatf("frequency still exact with vi at %.3f V and a mean phase error of %.2f ns",
                        vi, net_sum / (net_cycles > 0 ? net_cycles : 1) * 1e9));
        drift_end = $realtime;
        wait_state(2, 2000.0, ok);
        check(ok, $sformatf("LOCK cleared by the standing phase error %.0f us after the drift, trim %0d",
                            ($realtime - drift_end) * 1e-3, trim));
        wait_lock(LOCK_LIMIT_US, ok, took);
        check(ok, $sformatf("lock regained %.1f us later in band %0d", took, band));

        // reset in the middle of the trim
        start_case("reset during the trim", 20, 1'b1);
        set_leak(0.02);
        wait_state(6, LOCK_LIMIT_US, ok);
        #(300 * 20);
        rst_n = 1'b0;
        #50;
        check(en === 1'b0 && preset === 1'b1 && pfd_en === 1'b0 && div_reset === 1'b1
              && lock === 1'b0 && trim == 7'd64 && trial === 1'b0,
              "outputs at their reset values while RESET_N is low");
        #100;
        rst_n = 1'b1;
        reg_write_word(5'h00, 8'h03);
        expect_lock(20, LOCK_LIMIT_US, 1.0);

        // Ii below the clamp
        start_case("write of Ii code 3 to the active pump register", 20, 1'b1);
        expect_lock(20, LOCK_LIMIT_US, 0.0);
        reg_write_word(5'h14, 8'h83);
        reg_read(5'h14, data);
        check(data == 8'h85 && ii_code == 4'd5, $sformatf("Ii code clamped to %0d, register %h", ii_code, data));
        reg_read(5'h02, data);
        check(data[4] === 1'b1, "Ii clamp flagged");
        expect_lock(20, LOCK_LIMIT_US, 1.0);

        // Settle at code 70 with the trial unit on, then hold that code by override
        start_case("trim override written in LOCKED with the trial unit on", 20, 1'b1);
        set_leak(-6.0 / TRIM_DIVIDER);
        expect_lock(20, LOCK_LIMIT_US, 1.0);
        ok = 1'b0;
        for (int i = 0; i < 10000 && !ok; i++) begin
            #20;
            ok = lock === 1'b1 && trial === 1'b1;
        end
        check(ok, $sformatf("trial unit on in lock at code %0d", trim));
        held_code = trim;
        reg_write_word(5'h05, {1'b0, held_code});
        reg_write_word(5'h00, 8'h0b);
        #40;
        check(trim == held_code && trial === 1'b0,
              $sformatf("override drives code %0d with the trial unit off (trial %0d)", trim, trial));
        #(20e3);
        check(lock === 1'b1 && trial === 1'b0 && residual_lsb() <= 1.0 && residual_lsb() >= -1.0,
              $sformatf("LOCK held 20 us under the override, residual %.2f steps", residual_lsb()));
        reg_write_word(5'h00, 8'h03);
        #40;
        check(trim == held_code && trial === 1'b1, "tracked code and trial unit back after the override");

        // sar_test set half-way through a 64-decision vote
        start_case("sar_test set in LOCKED in the middle of a vote", 20, 1'b0);
        set_leak(0.01);
        expect_lock(20, LOCK_LIMIT_US, 1.0);
        wait_period_count(40, 10.0, ok);
        overruns = counter_overruns;
        reg_write_word(5'h00, 8'h03);
        wait_period_count(31, 1.0, ok);
        check(ok, "next vote closes 32 decisions after the write");
        #(20e3);
        check(counter_overruns == overruns && lock === 1'b1,
              $sformatf("%0d cycles with the vote count past its end, LOCK held", counter_overruns - overruns));
        check(residual_lsb() <= 1.0 && residual_lsb() >= -1.0,
              $sformatf("residual %.2f steps after 20 us", residual_lsb()));

        // sar_test set 300 cycles into a 512-cycle SAR period
        start_case("sar_test set during the trim, past the end of the short period", 20, 1'b0);
        set_leak(-0.02);
        wait_state(6, LOCK_LIMIT_US, ok);
        #(600 * 20);
        wait_period_count(300, 20.0, ok);
        overruns = counter_overruns;
        reg_write_word(5'h00, 8'h03);
        wait_period_count(127, 4.0, ok);
        check(ok && counter_overruns == overruns,
              $sformatf("bit decided 128 cycles after the write, %0d cycles with the count past its period",
                        counter_overruns - overruns));
        expect_lock(20, LOCK_LIMIT_US, 1.0);

        // band that can't reach the target
        start_case("band 15 forced at N = 20", 20, 1'b1);
        reg_write_word(5'h04, 8'd15);
        reg_write_word(5'h00, 8'h07);
        wait_lock(LOCK_LIMIT_US, ok, took);
        reg_read(5'h02, data);
        check(!ok && data[3] === 1'b1, $sformatf("no LOCK and search failure flagged, status %b", data));

        // drift slowly until vi reaches the end of its window, with the detector
        start_case("oscillator drift of -30% over 300 us after lock, cleared by the phase check", 20, 1'b1);
        expect_lock(20, LOCK_LIMIT_US, 0.0);
        first_error_ns = -1.0;
        lock_fell_ns = -1.0;
        drift_start = $realtime;
        scale_ramp = -0.30 / 300e-6;
        fork
            #300e3 scale_ramp = 0.0;
        join_none
        wait_state(2, 400.0, ok);
        #20;
        check(ok && first_error_ns > drift_start && error_clamped,
              $sformatf("first error past the window %.2f us into the drift, with vi at its limit (%.3f V)",
                        (first_error_ns - drift_start) * 1e-3, error_vi));
        check(lock_fell_ns > first_error_ns && lock_fell_ns - first_error_ns <= PHASE_LIMIT_CYCLES * 20.0,
              $sformatf("LOCK low %.1f cycles (%.2f us) after the error passed the window (limit %0d cycles)",
                        (lock_fell_ns - first_error_ns) / 20.0, (lock_fell_ns - first_error_ns) * 1e-3,
                        PHASE_LIMIT_CYCLES));
        reg_read(5'h02, data);
        check(data[1] === 1'b1 && data[5] === 1'b1, $sformatf("loss-of-lock and standing phase error flagged, status %b", data));
        wait (scale_ramp == 0.0);
        wait_lock(LOCK_LIMIT_US, ok, took);
        check(ok, $sformatf("lock regained %.1f us after the drift ended, in band %0d", took, band));

        // standing error inside the window
        start_case("leakage step of +0.5% of Ii in lock, a standing error inside the window", 20, 1'b1);
        expect_lock(20, LOCK_LIMIT_US, 1.0);
        leak_a += 0.005 * ii_a();
        #(2e3);
        flags = flagged_cycles;
        largest_lag_s = 0.0;
        net_sum = 0.0;
        net_cycles = 0;
        #(20e3);
        reg_read(5'h02, data);
        check(lock === 1'b1 && flagged_cycles == flags && data[1] === 1'b0,
              $sformatf("LOCK held 20 us with a mean error of %.0f ps, largest %.0f ps, %0d flagged cycles",
                        net_sum / (net_cycles > 0 ? net_cycles : 1) * 1e12, largest_lag_s * 1e12,
                        flagged_cycles - flags));
        check(largest_lag_s > 0.4 * PHASE_WINDOW_S, $sformatf("largest error %.0f ps", largest_lag_s * 1e12));

        // one REF_CLK edge late
        start_case("REF_CLK rising edge 400 ps late once in lock", 20, 1'b1);
        expect_lock(20, LOCK_LIMIT_US, 1.0);
        flags = flagged_cycles;
        ref_late_ns = 0.4;
        #(3 * WINDOW_CYCLES * 20);
        reg_read(5'h02, data);
        check(lock === 1'b1 && flagged_cycles - flags == 1 && data[1] === 1'b0,
              $sformatf("LOCK held with %0d flagged cycle, status %b", flagged_cycles - flags, data));

        // the count of flagged cycles at its limit, then past it across two windows
        start_case("16 flagged cycles in a window, then the flag held from the window's cycle 48", 20, 1'b1);
        expect_lock(20, LOCK_LIMIT_US, 1.0);
        force_flags(10, dut.seq.PHASE_FLAGS);
        #(2 * WINDOW_CYCLES * 20);
        reg_read(5'h02, data);
        check(lock === 1'b1 && data[1] === 1'b0,
              $sformatf("LOCK held after %0d flagged cycles in one window, status %b", dut.seq.PHASE_FLAGS, data));
        lock_fell_ns = -1.0;
        force_flags(48, 0);
        flag_start = $realtime - 1.0;
        wait_state(2, 5.0, ok);
        #20;
        flag_force = 1'b0;
        check(ok && lock_fell_ns > flag_start && lock_fell_ns - flag_start <= PHASE_LIMIT_CYCLES * 20.0,
              $sformatf("LOCK low %.1f cycles after the flag rose (limit %0d cycles)",
                        (lock_fell_ns - flag_start) / 20.0, PHASE_LIMIT_CYCLES));
        reg_read(5'h02, data);
        check(data[1] === 1'b1 && data[5] === 1'b1, $sformatf("loss-of-lock and standing phase error flagged, status %b", data));
        expect_lock(20, LOCK_LIMIT_US, 1.0);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
