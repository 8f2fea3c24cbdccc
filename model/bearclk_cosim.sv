// bearclk control logic for d_cosim
`timescale 1ps/1ps

// The first element of each XSPICE port array is the vector's top bit, so the
// deck lists the nets in the order of the concatenations below.
module bearclk_cosim #(
    parameter int N = 20
) (
    input  wire [4:0]  inputs,
    output wire [29:0] outputs
);

    wire        ref_clk = inputs[4];
    wire        rst_n = inputs[3];
    wire [7:0]  reg_rdata;
    wire        en, pfd_en, preset, div_reset, trial, lock;
    wire [4:0]  p;
    wire [3:0]  band, ip_code, ii_code;
    wire [6:0]  trim;
    logic       reg_write;
    logic       written;

    bearclk_ctrl ctrl (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb(inputs[2]), .sample(inputs[1]), .phase_flag(inputs[0]),
        .reg_addr(5'h01), .reg_wdata(8'(N)), .reg_write(reg_write), .reg_rdata(reg_rdata),
        .en(en), .pfd_en(pfd_en), .preset(preset), .div_reset(div_reset), .p(p),
        .band(band), .ip_code(ip_code), .ii_code(ii_code), .trim(trim), .trial(trial),
        .lock(lock)
    );

    // Write the N register once after reset release
    // The write lands in IDLE or BIAS, where the sequencer takes no restart, so the
    // first band search already runs at N.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_write <= 1'b0;
            written <= 1'b0;
        end else begin
            reg_write <= !written;
            written <= 1'b1;
        end
    end

    assign outputs = {en, pfd_en, preset, div_reset, p, band, ip_code, ii_code, trim,
                      trial, lock};

endmodule
