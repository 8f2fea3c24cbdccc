// Register block

module bearclk_regs (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,

    // read-back
    input  logic [7:0] status,
    input  logic [3:0] state,
    input  logic [3:0] band,
    input  logic [6:0] trim,
    input  logic       trial,

    // settings
    output logic       enable,
    output logic       sar_test,
    output logic       band_override,
    output logic       trim_override,
    output logic [3:0] band_value,
    output logic [6:0] trim_value,
    output logic [7:0] settle_wait,
    output logic [4:0] p,
    output logic [3:0] ip_code,
    output logic [3:0] ii_code,
    output logic       ii_clamped,
    output logic       restart_search,
    output logic       restart_trim,
    output logic [4:0] sticky_clear     // ref stopped, timeout, phase, search, loss
);

    `include "pump_codes.svh"

    localparam logic [4:0] ADDR_CONTROL = 5'h00;
    localparam logic [4:0] ADDR_N       = 5'h01;
    localparam logic [4:0] ADDR_STATUS  = 5'h02;
    localparam logic [4:0] ADDR_STATE   = 5'h03;
    localparam logic [4:0] ADDR_BAND    = 5'h04;
    localparam logic [4:0] ADDR_TRIM    = 5'h05;
    localparam logic [4:0] ADDR_SETTLE  = 5'h06;
    localparam logic [4:0] ADDR_PUMP_LO = 5'h0a;
    localparam logic [4:0] ADDR_PUMP_HI = 5'h14;
    localparam logic [3:0] II_MIN = 4'd5;

    logic [4:0] n;
    logic [7:0] pump [11];
    logic [3:0] pump_index;
    logic [3:0] write_index;
    logic       pump_write;

    function automatic logic [7:0] pump_reset(input int index);
        case (index)
            0: return PUMP_CODE_N10;
            1: return PUMP_CODE_N11;
            2: return PUMP_CODE_N12;
            3: return PUMP_CODE_N13;
            4: return PUMP_CODE_N14;
            5: return PUMP_CODE_N15;
            6: return PUMP_CODE_N16;
            7: return PUMP_CODE_N17;
            8: return PUMP_CODE_N18;
            9: return PUMP_CODE_N19;
            default: return PUMP_CODE_N20;
        endcase
    endfunction

    // moduli above 20 use the N = 20 register
    assign pump_index = (n > 5'd20) ? 4'd10 : 4'(n - 5'd10);
    assign write_index = 4'(reg_addr - ADDR_PUMP_LO);
    assign pump_write = reg_write && reg_addr >= ADDR_PUMP_LO && reg_addr <= ADDR_PUMP_HI;

    // write port
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            sar_test <= 1'b0;
            band_override <= 1'b0;
            trim_override <= 1'b0;
            band_value <= 4'd0;
            trim_value <= 7'd64;
            settle_wait <= 8'd255;
            n <= 5'd20;
            ii_clamped <= 1'b0;
            restart_search <= 1'b0;
            restart_trim <= 1'b0;
            sticky_clear <= '0;
            for (int i = 0; i < 11; i++)
                pump[i] <= pump_reset(i);
        end else begin
            restart_search <= 1'b0;
            restart_trim <= 1'b0;
            sticky_clear <= '0;
            if (reg_write) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        enable <= reg_wdata[0];
                        sar_test <= reg_wdata[1];
                        band_override <= reg_wdata[2];
                        trim_override <= reg_wdata[3];
                    end
                    ADDR_N: begin
                        n <= (reg_wdata[4:0] < 5'd10) ? 5'd10 : reg_wdata[4:0];
                        restart_search <= 1'b1;
                    end
                    ADDR_STATUS: sticky_clear <= {reg_wdata[7:5], reg_wdata[3], reg_wdata[1]};
                    ADDR_BAND: band_value <= reg_wdata[3:0];
                    ADDR_TRIM: trim_value <= reg_wdata[6:0];
                    ADDR_SETTLE: settle_wait <= reg_wdata;
                    default: ;
                endcase
            end

            // Ii below the trim's reach is clamped and flagged
            if (pump_write) begin
                pump[write_index] <= {reg_wdata[7:4],
                    (reg_wdata[3:0] < II_MIN) ? II_MIN : reg_wdata[3:0]};
                if (reg_wdata[3:0] < II_MIN)
                    ii_clamped <= 1'b1;
                if (write_index == pump_index)
                    restart_trim <= 1'b1;
            end
            if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[4])
                ii_clamped <= 1'b0;
        end
    end

    // launch the modulus and pump codes on the falling edge
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            p <= 5'd20;
            ip_code <= PUMP_CODE_N20[7:4];
            ii_code <= (PUMP_CODE_N20[3:0] < II_MIN) ? II_MIN : PUMP_CODE_N20[3:0];
        end else begin
            p <= n;
            ip_code <= pump[pump_index][7:4];
            ii_code <= (pump[pump_index][3:0] < II_MIN) ? II_MIN : pump[pump_index][3:0];
        end
    end

    // read port
    always_comb begin
        reg_rdata = 8'h00;
        case (reg_addr)
            ADDR_CONTROL: reg_rdata = {4'b0, trim_override, band_override, sar_test, enable};
            ADDR_N: reg_rdata = {3'b0, n};
            ADDR_STATUS: reg_rdata = status;
            ADDR_STATE: reg_rdata = {4'b0, state};
            ADDR_BAND: reg_rdata = {4'b0, band};
            ADDR_TRIM: reg_rdata = {trial, trim};
            ADDR_SETTLE: reg_rdata = settle_wait;
            default:
                if (reg_addr >= ADDR_PUMP_LO && reg_addr <= ADDR_PUMP_HI)
                    reg_rdata = pump[4'(reg_addr - ADDR_PUMP_LO)];
        endcase
    end

endmodule
