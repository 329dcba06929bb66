`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real HALF_NS = 15.625;  // 32 MHz

    logic clk;
    logic rst_n;
    logic en;
    logic level;
    logic bias_en;
    logic gate_en;
    logic drive_en;
    logic seg_en;
    logic ready;
    logic clock_on;
    int   unknown_outputs;
    int   high_in_reset;

    pa_seq dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .level    (level),
        .bias_en  (bias_en),
        .gate_en  (gate_en),
        .drive_en (drive_en),
        .seg_en   (seg_en),
        .ready    (ready)
    );

    // CLOCK
    initial begin
        clk = 1'b0;
        forever begin
            #(HALF_NS);
            if (clock_on)
                clk = ~clk;
        end
    end

    task automatic count_unknown(string point, logic in_reset);
        logic [4:0] outputs;
        int         found;
        int         high;

        outputs = {bias_en, gate_en, drive_en, seg_en, ready};
        found = 0;
        high = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if ($isunknown(outputs[bit_index]))
                found = found + 1;
            else if (in_reset && outputs[bit_index])
                high = high + 1;
        end
        unknown_outputs = unknown_outputs + found;
        high_in_reset = high_in_reset + high;
        $display("seq_reset: %s, bias,gate,drive,seg,ready %b, unknown %0d", point, outputs, found);
    endtask

    // SEQUENCE
    // The flops start as x. Reset is asserted with the clock stopped, so the
    // first and last checks see only the asynchronous clear. level is high
    // throughout, so seg_en is set before the last reset.
    initial begin
        unknown_outputs = 0;
        high_in_reset = 0;
        clock_on = 1'b0;
        en = 1'b0;
        level = 1'b1;
        rst_n = 1'b1;
        #5;
        rst_n = 1'b0;
        #5;
        count_unknown("reset asserted, no clock edge", 1'b1);

        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #(HALF_NS);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        count_unknown("four clocks after reset with en low", 1'b0);

        en = 1'b1;
        repeat (12) @(posedge clk);
        #1;
        count_unknown("twelve clocks after en rose at the high level", 1'b0);

        clock_on = 1'b0;
        #(4 * HALF_NS);
        rst_n = 1'b0;
        #5;
        count_unknown("reset asserted while on, no clock edge", 1'b1);

        // An output left high in reset is a failure, though not an unknown one.
        $display("unknown_outputs = %0d", unknown_outputs);
        if (high_in_reset != 0)
            $fatal(1, "seq_reset: %0d outputs high in reset", high_in_reset);
        $finish;
    end

endmodule
