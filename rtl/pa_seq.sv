// Wake-up and power-down sequencer for the amplifier's bias, gate and drive enables.
module pa_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic gate_en,
    output logic drive_en,
    output logic ready
);

    typedef enum logic [2:0] {
        OFF       = 3'd0,
        BIAS      = 3'd1,
        GATE      = 3'd2,
        ON        = 3'd3,
        DRIVE_OFF = 3'd4,
        GATE_OFF  = 3'd5
    } state_t;

    localparam logic [1:0] BIAS_LAST = 2'd3;  // bias_count that ends BIAS

    logic       en_meta;
    logic       en_sync;
    state_t     state;
    state_t     state_next;
    logic [1:0] bias_count;
    logic       bias_next;
    logic       gate_next;
    logic       drive_next;

    // EN SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // NEXT STATE
    always_comb begin
        state_next = state;
        case (state)
            OFF:       if (en_sync) state_next = BIAS;
            BIAS: begin
                if (!en_sync)
                    state_next = GATE_OFF;
                else if (bias_count == BIAS_LAST)
                    state_next = GATE;
            end
            GATE: begin
                if (en_sync)
                    state_next = ON;
                else
                    state_next = GATE_OFF;
            end
            ON:        if (!en_sync) state_next = DRIVE_OFF;
            DRIVE_OFF: state_next = GATE_OFF;
            GATE_OFF:  state_next = OFF;
            default:   state_next = OFF;
        endcase
    end

    // ENABLES FOR THE NEXT STATE
    always_comb begin
        bias_next  = 1'b0;
        gate_next  = 1'b0;
        drive_next = 1'b0;
        case (state_next)
            BIAS, GATE_OFF:  bias_next = 1'b1;
            GATE, DRIVE_OFF: begin
                bias_next = 1'b1;
                gate_next = 1'b1;
            end
            ON: begin
                bias_next  = 1'b1;
                gate_next  = 1'b1;
                drive_next = 1'b1;
            end
            default: ;
        endcase
    end

    // STATE AND OUTPUT REGISTERS
    // The enables are decoded from the next state and registered, so the
    // analog clamps only ever see flop outputs.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            bias_count <= 2'd0;
            bias_en    <= 1'b0;
            gate_en    <= 1'b0;
            drive_en   <= 1'b0;
            ready      <= 1'b0;
        end else begin
            state      <= state_next;
            bias_count <= (state == BIAS) ? bias_count + 2'd1 : 2'd0;
            bias_en    <= bias_next;
            gate_en    <= gate_next;
            drive_en   <= drive_next;
            ready      <= drive_next;
        end
    end

endmodule
