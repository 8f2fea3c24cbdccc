// Stand-in control logic for the behavioural loop tests, not the product logic

module bearclk_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       sample,
    input  logic       phase_flag,
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       en,
    output logic       pfd_en,
    output logic       preset,
    output logic       div_reset,
    output logic [4:0] p,
    output logic [3:0] band,
    output logic [3:0] ip_code,
    output logic [3:0] ii_code,
    output logic [6:0] trim,
    output logic       trial,
    output logic       lock
);

    logic [7:0] cycles;

    // count reference cycles from reset
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            cycles <= 8'd0;
        else if (cycles != 8'd255)
            cycles <= cycles + 8'd1;
    end

    // preset for 20 cycles, then close the loop on fixed codes
    assign en = 1'b1;
    assign preset = cycles < 8'd20;
    assign div_reset = cycles < 8'd20;
    assign pfd_en = cycles > 8'd20;
    assign p = 5'd20;
    assign band = 4'd3;
    assign ip_code = 4'd7;
    assign ii_code = 4'd11;
    assign trim = 7'd68;
    assign trial = 1'b0;
    assign lock = cycles >= 8'd100;
    assign reg_rdata = 8'd0;

endmodule
