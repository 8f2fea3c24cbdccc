// Control logic in the SAR test setting for d_cosim
`timescale 1ps/1ps

// The first element of each XSPICE port array is the vector's top bit, so the
// deck lists the nets in the order of the concatenations below.
module bearclk_trim_cosim #(
    parameter int BAND = 0,
    parameter int SETTLE = 1,
    parameter int PUMP = 8'h66
) (
    input  wire [3:0]  inputs,
    output wire [19:0] outputs
);

    wire        ref_clk = inputs[3];
    wire        rst_n = inputs[2];
    wire [7:0]  reg_rdata;
    wire        en, pfd_en, preset, div_reset, trial, lock;
    wire [4:0]  p;
    wire [3:0]  band, ip_code, ii_code;
    wire [6:0]  trim;
    logic [4:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_write;
    logic [2:0] step;
    logic       sar_done;
    logic [6:0] sar_code;

    bearclk_ctrl ctrl (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb(inputs[1]), .sample(inputs[0]),
        // Tie the flag low, because the deck has no lock detector and the check acts only in LOCKED
        .phase_flag(1'b0),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
        .en(en), .pfd_en(pfd_en), .preset(preset), .div_reset(div_reset), .p(p),
        .band(band), .ip_code(ip_code), .ii_code(ii_code), .trim(trim), .trial(trial),
        .lock(lock)
    );

    // Write the settings during the bias wait
    // CONTROL takes enable, sar_test and band_override, then BAND, SETTLE and the N = 20 pump register.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= '0;
            reg_write <= 1'b0;
            reg_addr <= '0;
            reg_wdata <= '0;
        end else begin
            reg_write <= step < 3'd4;
            case (step)
                3'd0: begin reg_addr <= 5'h00; reg_wdata <= 8'h07; end
                3'd1: begin reg_addr <= 5'h04; reg_wdata <= 8'(BAND); end
                3'd2: begin reg_addr <= 5'h06; reg_wdata <= 8'(SETTLE); end
                3'd3: begin reg_addr <= 5'h14; reg_wdata <= 8'(PUMP); end
                default: ;
            endcase
            if (step < 3'd4)
                step <= step + 3'd1;
        end
    end

    // Keep the SAR's own result from the first cycle of CONFIRM
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sar_done <= 1'b0;
            sar_code <= '0;
        end else if (!sar_done && ctrl.state_code == 4'd7) begin
            sar_done <= 1'b1;
            sar_code <= trim;
        end
    end

    assign outputs = {pfd_en, preset, div_reset, lock, sar_done, trial, trim, sar_code};

endmodule
