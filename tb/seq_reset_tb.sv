`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real HALF_NS = 15.625;  // 32 MHz

    logic clk;
    logic rst_n;
    logic en;
    logic bias_en;
    logic gate_en;
    logic drive_en;
    logic ready;
    logic clock_on;
    int   unknown_outputs;

    pa_seq dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .bias_en  (bias_en),
        .gate_en  (gate_en),
        .drive_en (drive_en),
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

    task automatic count_unknown(string point);
        logic [3:0] outputs;
        int         found;

        outputs = {bias_en, gate_en, drive_en, ready};
        found = 0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(outputs[bit_index]))
                found = found + 1;
        unknown_outputs = unknown_outputs + found;
        $display("seq_reset: %s, bias,gate,drive,ready %b, unknown %0d", point, outputs, found);
    endtask

    // SEQUENCE
    // The flops start as x. Reset is asserted with the clock stopped, so the
    // first check sees only the asynchronous clear.
    initial begin
        unknown_outputs = 0;
        clock_on = 1'b0;
        en = 1'b0;
        rst_n = 1'b1;
        #5;
        rst_n = 1'b0;
        #5;
        count_unknown("reset asserted, no clock edge");

        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #(HALF_NS);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        count_unknown("four clocks after reset with en low");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
