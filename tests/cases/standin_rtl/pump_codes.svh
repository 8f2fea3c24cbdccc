// Stand-in pump code table for the behavioural loop tests, the same codes at every N
localparam logic [7:0] PUMP_CODE_N10 = 8'h7b;
localparam logic [7:0] PUMP_CODE_N11 = 8'h7b;
localparam logic [7:0] PUMP_CODE_N12 = 8'h7b;
localparam logic [7:0] PUMP_CODE_N13 = 8'h7b;
localparam logic [7:0] PUMP_CODE_N14 = 8'h7b;
localparam logic [7:0] PUMP_CODE_N15 = 8'h7b;
localparam logic [7:0] PUMP_CODE_N16 = 8'h7b;
localparam logic [7:0] PUMP_CODE_N17 = 8'h7b;
localparam logic [7:0] PUMP_CODE_N18 = 8'h7b;
localparam logic [7:0] PUMP_CODE_N19 = 8'h7b;
localparam logic [7:0] PUMP_CODE_N20 = 8'h7b;
