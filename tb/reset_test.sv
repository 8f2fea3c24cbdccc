// Reset test of the control logic

`timescale 1ns / 1ps

module reset_test;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       fb = 1'b0;
    logic       sample = 1'b0;
    logic       phase_flag = 1'b0;
    logic [4:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_rdata;
    logic       en, pfd_en, preset, div_reset, trial, lock;
    logic [4:0] p;
    logic [3:0] band, ip_code, ii_code;
    logic [6:0] trim;

    bit unknown [12];
    int count;

    bearclk_ctrl dut (.*);

    always #10 ref_clk = ~ref_clk;
    always #9.7 fb = ~fb;

    // mark every output that holds an X or Z bit
    task automatic scan(input string when);
        logic [11:0] flags;
        flags = {^reg_rdata === 1'bx, en === 1'bx || en === 1'bz, pfd_en === 1'bx || pfd_en === 1'bz,
                 preset === 1'bx || preset === 1'bz, div_reset === 1'bx || div_reset === 1'bz,
                 ^p === 1'bx, ^band === 1'bx, ^ip_code === 1'bx, ^ii_code === 1'bx,
                 ^trim === 1'bx, trial === 1'bx || trial === 1'bz, lock === 1'bx || lock === 1'bz};
        $display("%s: reg_rdata %b en %b pfd_en %b preset %b div_reset %b p %b band %b",
                 when, reg_rdata, en, pfd_en, preset, div_reset, p, band);
        $display("%s: ip_code %b ii_code %b trim %b trial %b lock %b",
                 when, ip_code, ii_code, trim, trial, lock);
        for (int i = 0; i < 12; i++)
            if (flags[i])
                unknown[i] = 1'b1;
    endtask

    initial begin
        $display("driving RESET_N low with both clocks running");
        #35 rst_n = 1'b0;
        #200;
        scan("in reset");
        #13 rst_n = 1'b1;
        #400;
        scan("after release");
        count = 0;
        for (int i = 0; i < 12; i++)
            if (unknown[i])
                count++;
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
