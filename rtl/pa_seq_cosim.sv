// Sequencer with its ports packed into one input and one output vector for d_cosim.
module pa_seq_cosim (
    input  logic [3:0] digital_in,  // clk, rst_n, en, level
    output logic [4:0] digital_out  // bias_en, gate_en, drive_en, seg_en, ready
);

    // The packing is fixed because vlnggen lists ports in its own order, and
    // the d_cosim instance maps its vector to the most significant bit first.
    pa_seq sequencer (
        .clk      (digital_in[3]),
        .rst_n    (digital_in[2]),
        .en       (digital_in[1]),
        .level    (digital_in[0]),
        .bias_en  (digital_out[4]),
        .gate_en  (digital_out[3]),
        .drive_en (digital_out[2]),
        .seg_en   (digital_out[1]),
        .ready    (digital_out[0])
    );

endmodule
