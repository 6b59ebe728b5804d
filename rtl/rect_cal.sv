// ---------------------------------------------------------------------------
// rect_cal.sv  successive-approximation trim of both comparators
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module rect_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       late,
    output logic [3:0] code_a,
    output logic [3:0] code_b,
    output logic       sel_b,
    output logic       latch_en,
    output logic       cal_done
);

    localparam logic [3:0] CODE_RESET  = 4'b1000;
    localparam int         SETTLE_CLKS = 32;
    localparam int         STEP_CLKS   = 5;

    typedef enum logic [1:0] {SETTLE, SEARCH, DONE} state_t;

    logic       gated_clk;
    logic [1:0] reset_sync;
    logic       rst_sync_n;
    logic [1:0] late_sync;
    state_t     state;
    logic [4:0] settle_count;
    logic [2:0] step;
    logic [2:0] phase;
    logic [3:0] trial_bit;

    // ------------------------------------------------------------ clock gate
    // The kit cell latches its enable while clk is low, so the gated clock
    // stops glitch-free after cal_done and restarts as soon as a reset clears it.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE (~cal_done),
        .CLK  (clk),
        .GCLK (gated_clk)
    );

    // ------------------------------------------------------------ reset synchroniser
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_sync_n = reset_sync[1];

    // ------------------------------------------------------------ late synchroniser
    always_ff @(posedge gated_clk or negedge rst_sync_n)
        if (!rst_sync_n) late_sync <= 2'b00;
        else             late_sync <= {late_sync[0], late};

    // ------------------------------------------------------------ search
    // Steps 0 to 3 trim side A and steps 4 to 7 side B, most significant bit
    // first. The bit is set on the edge that ends phase 0, and the latch is
    // enabled for phase 2 alone, so the trim current has settled for a whole
    // clock before the first sample and the latch draws one clock in five.
    // late holds its last answer after latch_en falls, and the bit is decided
    // at the end of phase 4 through the two synchroniser stages.
    assign trial_bit = 4'b1000 >> step[1:0];
    assign sel_b     = step[2];

    always_ff @(posedge gated_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state        <= SETTLE;
            settle_count <= '0;
            step         <= '0;
            phase        <= '0;
            code_a       <= CODE_RESET;
            code_b       <= CODE_RESET;
            latch_en     <= 1'b0;
            cal_done     <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    settle_count <= settle_count + 5'd1;
                    if (settle_count == 5'(SETTLE_CLKS - 1))
                        state <= SEARCH;
                end

                SEARCH: begin
                    latch_en <= (phase == 3'd1);

                    if (phase == 3'd0) begin
                        if (sel_b) code_b <= code_b | trial_bit;
                        else       code_a <= code_a | trial_bit;
                    end

                    if (phase == 3'(STEP_CLKS - 1)) begin
                        // late = 1 keeps the bit: a higher code opens the switch earlier
                        if (!late_sync[1]) begin
                            if (sel_b) code_b <= code_b & ~trial_bit;
                            else       code_a <= code_a & ~trial_bit;
                        end
                        phase <= '0;
                        step  <= step + 3'd1;
                        if (step == 3'd7) begin
                            state    <= DONE;
                            latch_en <= 1'b0;
                            cal_done <= 1'b1;
                        end
                    end else begin
                        phase <= phase + 3'd1;
                    end
                end

                default: begin
                    latch_en <= 1'b0;
                    cal_done <= 1'b1;
                end
            endcase
        end
    end

endmodule
