// ---------------------------------------------------------------------------
// logic_reset_tb.sv  reset and unknown-output test of rect_cal
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real CLK_HALF_NS = 73.75;
    localparam int  RUN_CLKS    = 120;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       late = 1'b0;
    logic [3:0] code_a, code_b;
    logic       sel_b, latch_en, cal_done;

    int unsigned seed = 1;
    int          unknown = 0;
    int          wrong = 0;
    int          samples = 0;
    int          completed = 0;

    rect_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .late     (late),
        .code_a   (code_a),
        .code_b   (code_b),
        .sel_b    (sel_b),
        .latch_en (latch_en),
        .cal_done (cal_done)
    );

    always #(CLK_HALF_NS) clk = ~clk;

    // ------------------------------------------------------------ late stimulus
    // late changes at random times, asynchronous to clk, as the latch does.
    initial forever begin
        #($urandom(seed) % 97 + 3);
        late = $urandom(seed) % 2;
    end

    // ------------------------------------------------------------ output check
    task automatic check_outputs(input string where);
        logic [11:0] outputs;
        outputs = {code_a, code_b, sel_b, latch_en, cal_done, 1'b0};
        samples++;
        for (int i = 1; i < 12; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                $display("unknown output bit %0d at %0t (%s)", i, $time, where);
            end
    endtask

    task automatic run_calibration(input int reset_ns);
        rst_n = 1'b0;
        #(reset_ns);
        check_outputs("in reset");
        if (code_a !== 4'b1000 || code_b !== 4'b1000 || sel_b !== 1'b0 ||
            latch_en !== 1'b0 || cal_done !== 1'b0) begin
            wrong++;
            $display("reset state wrong: code_a %b code_b %b sel_b %b latch_en %b cal_done %b",
                     code_a, code_b, sel_b, latch_en, cal_done);
        end
        #($urandom(seed) % 50 + 1);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < RUN_CLKS; cycle++) begin
            @(negedge clk);
            check_outputs("running");
        end
        if (cal_done === 1'b1) completed++;
        $display("calibration code_a %b code_b %b cal_done %b", code_a, code_b, cal_done);
    endtask

    // ------------------------------------------------------------ sequence
    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        rst_n = 1'b0;
        #1;
        check_outputs("power-up reset");

        run_calibration(400);

        // reset after the clock has stopped, then a reset in mid-search
        run_calibration(300 + $urandom(seed) % 200);
        rst_n = 1'b0;
        #(200);
        rst_n = 1'b1;
        repeat (50) @(negedge clk);
        check_outputs("mid-search");
        run_calibration(250);

        $display("samples %0d", samples);
        $display("completed %0d", completed);
        $display("unknown %0d", unknown);
        $display("wrong %0d", wrong);
        $finish;
    end

endmodule
