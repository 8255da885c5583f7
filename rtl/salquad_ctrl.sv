module salquad_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [4:0] f0_code,
    input  logic [2:0] q_code,
    input  logic [2:0] mode,
    output logic [4:0] f0_sel,
    output logic [2:0] q_sel,
    output logic       en_a8,
    output logic       en_lp8,
    output logic       en_bp8,
    output logic       en_bp16,
    output logic       en_hp8
);

    localparam logic [2:0] MODE_LP = 3'd0;
    localparam logic [2:0] MODE_BP = 3'd1;
    localparam logic [2:0] MODE_HP = 3'd2;
    localparam logic [2:0] MODE_BS = 3'd3;
    localparam logic [2:0] MODE_AP = 3'd4;

    localparam logic [4:0] F0_RESET = 5'd18;
    localparam logic [2:0] Q_RESET  = 3'd3;

    // enable order: a8 lp8 bp8 bp16 hp8
    localparam logic [4:0] ENABLE_LP   = 5'b01000;
    localparam logic [4:0] ENABLE_BP   = 5'b00100;
    localparam logic [4:0] ENABLE_HP   = 5'b00001;
    localparam logic [4:0] ENABLE_BS   = 5'b01001;
    localparam logic [4:0] ENABLE_AP   = 5'b10110;
    localparam logic [4:0] ENABLE_MUTE = 5'b00000;

    logic [4:0] enable_next;

    // mode decode
    always_comb begin
        case (mode)
            MODE_LP: enable_next = ENABLE_LP;
            MODE_BP: enable_next = ENABLE_BP;
            MODE_HP: enable_next = ENABLE_HP;
            MODE_BS: enable_next = ENABLE_BS;
            MODE_AP: enable_next = ENABLE_AP;
            default: enable_next = ENABLE_MUTE;
        endcase
    end

    // output registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            f0_sel <= F0_RESET;
            q_sel  <= Q_RESET;
            {en_a8, en_lp8, en_bp8, en_bp16, en_hp8} <= ENABLE_BP;
        end else if (load) begin
            f0_sel <= f0_code;
            q_sel  <= q_code;
            {en_a8, en_lp8, en_bp8, en_bp16, en_hp8} <= enable_next;
        end
    end

endmodule
