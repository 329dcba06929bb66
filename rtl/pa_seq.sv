// Wake-up and power-down sequencer for the amplifier's bias, gate and drive enables.
module pa_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic level,     // 1 for the high power level
    output logic bias_en,
    output logic gate_en,
    output logic drive_en,
    output logic seg_en,    // main segment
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
    logic       level_meta;
    logic       level_sync;
    logic       level_held;
    state_t     state;
    state_t     state_next;
    logic [1:0] bias_count;
    logic       bias_next;
    logic       gate_next;
    logic       drive_next;

    // INPUT SYNCHRONISERS
    // level has a synchroniser equal to en's, so a level that settles a clock
    // period or more before en rises is in level_sync when en_sync rises. One
    // that changes in the same period as en can resolve a period late in a
    // metastable first flop, and then waits for the next packet.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta    <= 1'b0;
            en_sync    <= 1'b0;
            level_meta <= 1'b0;
            level_sync <= 1'b0;
        end else begin
            en_meta    <= en;
            en_sync    <= en_meta;
            level_meta <= level;
            level_sync <= level_meta;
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
            seg_en     <= 1'b0;
            ready      <= 1'b0;
        end else begin
            state      <= state_next;
            bias_count <= (state == BIAS) ? bias_count + 2'd1 : 2'd0;
            bias_en    <= bias_next;
            gate_en    <= gate_next;
            drive_en   <= drive_next;
            seg_en     <= gate_next && level_held;
            ready      <= drive_next;
        end
    end

    // LEVEL OF THE PACKET
    // The level is taken only as the sequencer leaves OFF and is held until it
    // is back in OFF, so a level change never reaches the segments mid-packet.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            level_held <= 1'b0;
        else if (state == OFF && state_next == BIAS)
            level_held <= level_sync;
    end

endmodule
