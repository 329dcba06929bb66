`timescale 1ps / 1ps

module seq_bench;

    // TIMING AND CASE COUNTS
    localparam longint PERIOD_PS = 31250;  // 32 MHz
    localparam longint HALF_PS = PERIOD_PS / 2;
    localparam longint SAMPLE_PS = PERIOD_PS / 4;
    localparam int BIAS_PERIODS = 4;
    localparam int OFF_EDGES = 5;
    localparam int RANDOM_CASES = 4000;
    localparam int MAX_PERIODS = 400000;
    localparam int MAX_REPORTED = 20;
    localparam int unsigned SEED = 32'h2c6a91e5;

    logic clk;
    logic rst_n;
    logic en;
    logic bias_en;
    logic gate_en;
    logic drive_en;
    logic ready;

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
    // Rising edges fall on odd multiples of HALF_PS.
    initial begin
        clk = 1'b0;
        forever #(HALF_PS) clk = ~clk;
    end

    // RANDOM NUMBERS
    // A local xorshift generator keeps the sequence independent of the simulator.
    int unsigned random_state = SEED;

    function automatic longint random_below(longint limit);
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return longint'(random_state) % limit;
    endfunction

    // REFERENCE MODEL
    typedef enum logic [2:0] {
        OFF, BIAS, GATE, ON, DRIVE_OFF, GATE_OFF
    } model_state_t;

    localparam int STATE_COUNT = 6;

    model_state_t model_state;
    logic [1:0]   model_en;  // two sampling flops on en
    int           model_bias_periods;
    int           falls_in_bias;
    int           falls_in_gate;
    int           falls_in_on;
    int           rises_in_shutdown;

    initial begin
        falls_in_bias     = 0;
        falls_in_gate     = 0;
        falls_in_on       = 0;
        rises_in_shutdown = 0;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_state        <= OFF;
            model_en           <= 2'b00;
            model_bias_periods <= 0;
        end else begin
            model_en <= {model_en[0], en};
            case (model_state)
                OFF: begin
                    model_bias_periods <= 0;
                    if (model_en[1])
                        model_state <= BIAS;
                end
                BIAS: begin
                    model_bias_periods <= model_bias_periods + 1;
                    if (!model_en[1]) begin
                        model_state <= GATE_OFF;
                        falls_in_bias <= falls_in_bias + 1;
                    end else if (model_bias_periods + 1 == BIAS_PERIODS) begin
                        model_state <= GATE;
                    end
                end
                GATE: begin
                    if (model_en[1]) begin
                        model_state <= ON;
                    end else begin
                        model_state <= GATE_OFF;
                        falls_in_gate <= falls_in_gate + 1;
                    end
                end
                ON: begin
                    if (!model_en[1]) begin
                        model_state <= DRIVE_OFF;
                        falls_in_on <= falls_in_on + 1;
                    end
                end
                DRIVE_OFF: begin
                    model_state <= GATE_OFF;
                    if (model_en[1])
                        rises_in_shutdown <= rises_in_shutdown + 1;
                end
                default: begin
                    model_state <= OFF;
                    if (model_en[1])
                        rises_in_shutdown <= rises_in_shutdown + 1;
                end
            endcase
        end
    end

    function automatic logic [3:0] model_outputs(model_state_t state);
        case (state)
            BIAS, GATE_OFF:  return 4'b1000;
            GATE, DRIVE_OFF: return 4'b1100;
            ON:              return 4'b1111;
            default:         return 4'b0000;
        endcase
    endfunction

    // FAILURE LOG
    int failures = 0;
    int checks_state = 0;
    int checks_legal = 0;
    int checks_ready = 0;
    int checks_order = 0;
    int checks_bias_hold = 0;
    int checks_off = 0;
    int checks_reset = 0;
    int checks_edge = 0;

    function automatic void fail(string kind, string detail);
        failures = failures + 1;
        if (failures <= MAX_REPORTED)
            $display("FAIL %0t ps %s: %s", $time, kind, detail);
    endfunction

    // PER-PERIOD CHECKS
    // Outputs are sampled a quarter period after each rising edge. Stimulus
    // is kept off the rising edges and these sample points, so the bench
    // and the design never race on the same time step.
    logic [3:0] outputs;
    logic [3:1] previous = 3'b000;  // bias, gate and drive of the last sample
    logic [3:0] expected;
    logic       reset_seen = 1'b1;
    int         bias_only_run = 0;
    logic       off_pending = 1'b0;
    int         off_edges = 0;
    int         off_last_busy = 0;
    int         off_worst = 0;
    int         periods = 0;

    assign outputs = {bias_en, gate_en, drive_en, ready};

    initial forever begin
        @(posedge clk);
        periods = periods + 1;
        if (periods > MAX_PERIODS)
            $fatal(1, "seq_bench: no end after %0d periods", MAX_PERIODS);
        if (off_pending)
            off_edges = off_edges + 1;
        #(SAMPLE_PS);
        check_period();
    end

    task automatic check_period();
        logic bias;
        logic gate;
        logic drive;
        logic was_bias;
        logic was_gate;
        logic was_drive;

        bias      = outputs[3];
        gate      = outputs[2];
        drive     = outputs[1];
        was_bias  = previous[3];
        was_gate  = previous[2];
        was_drive = previous[1];
        expected  = model_outputs(model_state);

        // state table
        checks_state = checks_state + 1;
        if (outputs !== expected)
            fail("state", $sformatf("bias,gate,drive,ready %b, expected %b in %s",
                                    outputs, expected, model_state.name()));

        checks_legal = checks_legal + 1;
        if (!(outputs inside {4'b0000, 4'b1000, 4'b1100, 4'b1111}))
            fail("legal", $sformatf("bias,gate,drive,ready %b", outputs));

        checks_ready = checks_ready + 1;
        if (ready !== (bias && gate && drive))
            fail("ready", $sformatf("ready %b with bias,gate,drive %b", ready, outputs[3:1]));

        // enable order against the previous period
        if (!reset_seen) begin
            checks_order = checks_order + 1;
            if (drive && !was_drive && !(was_gate && was_bias))
                fail("order", "drive_en rose before gate_en and bias_en");
            if (gate && !was_gate && !was_bias)
                fail("order", "gate_en rose before bias_en");
            if (!gate && was_gate && was_drive)
                fail("order", "gate_en fell while drive_en was high");
            if (!bias && was_bias && was_gate)
                fail("order", "bias_en fell while gate_en was high");

            if (gate && !was_gate) begin
                checks_bias_hold = checks_bias_hold + 1;
                if (bias_only_run != BIAS_PERIODS)
                    fail("bias_hold", $sformatf("gate_en rose after %0d periods of bias alone",
                                                bias_only_run));
            end
        end
        if (outputs == 4'b1000 && !reset_seen)
            bias_only_run = bias_only_run + 1;
        else if (outputs == 4'b1000)
            bias_only_run = 1;
        else
            bias_only_run = 0;

        // shutdown within OFF_EDGES rising edges of en falling
        if (off_pending) begin
            if (outputs != 4'b0000)
                off_last_busy = off_edges;
            if (off_edges >= OFF_EDGES) begin
                checks_off = checks_off + 1;
                if (outputs != 4'b0000)
                    fail("off", $sformatf("not OFF %0d edges after en fell", off_edges));
                else if (off_last_busy + 1 > off_worst)
                    off_worst = off_last_busy + 1;
                off_pending = 1'b0;
            end
        end

        previous   = outputs[3:1];
        reset_seen = 1'b0;
    endtask

    initial forever begin
        @(negedge en);
        off_pending   = 1'b1;
        off_edges     = 0;
        off_last_busy = -1;
    end

    initial forever begin
        @(posedge en);
        off_pending = 1'b0;
    end

    // ASYNCHRONOUS RESET
    int resets_in_state [STATE_COUNT] = '{default: 0};

    initial forever begin
        @(negedge rst_n);
        reset_seen = 1'b1;
        resets_in_state[model_state] = resets_in_state[model_state] + 1;
        #1;
        checks_reset = checks_reset + 1;
        if (outputs !== 4'b0000)
            fail("reset", $sformatf("bias,gate,drive,ready %b 1 ps after rst_n fell", outputs));
    end

    // OUTPUTS MOVE ONLY ON A RISING EDGE OR RESET
    initial forever begin
        @(outputs);
        checks_edge = checks_edge + 1;
        if (rst_n && (longint'($time) - HALF_PS) % PERIOD_PS != 0)
            fail("edge", $sformatf("outputs changed to %b away from a clock edge", outputs));
    end

    // STIMULUS HELPERS
    // Every input change goes through advance(), which moves a change that
    // would land on a rising edge or a sample point by 1 ps.
    task automatic advance(longint delay_ps);
        longint target;
        longint phase;

        target = longint'($time) + delay_ps;
        if (target <= longint'($time))
            target = longint'($time) + 1;
        phase = (target - HALF_PS) % PERIOD_PS;
        if (phase < 0)
            phase = phase + PERIOD_PS;
        if (phase == 0 || phase == SAMPLE_PS)
            target = target + 1;
        #(target - longint'($time));
    endtask

    task automatic to_phase(longint phase_ps);
        @(posedge clk);
        advance(phase_ps);
    endtask

    task automatic settle();
        en = 1'b0;
        advance(12 * PERIOD_PS);
    endtask

    task automatic reach(model_state_t state);
        int waited;

        waited = 0;
        while (model_state != state) begin
            @(posedge clk);
            #1;
            waited = waited + 1;
            if (waited > 40)
                $fatal(1, "seq_bench: model never reached %s", state.name());
        end
    endtask

    task automatic reset_pulse(longint width_ps);
        rst_n = 1'b0;
        advance(width_ps < 2 ? 2 : width_ps);
        rst_n = 1'b1;
    endtask

    // STIMULUS
    longint phases [6] = '{1, 2, 1000, HALF_PS, PERIOD_PS - 2, PERIOD_PS - 1};
    int     cases;

    initial begin
        model_state_t target;

        cases = 0;
        rst_n = 1'b1;
        en    = 1'b0;
        advance(1000);
        reset_pulse(2 * PERIOD_PS);
        advance(3 * PERIOD_PS);

        // full wake-up and shutdown
        en = 1'b1;
        advance(20 * PERIOD_PS);
        settle();
        cases = cases + 1;

        // en pulses from a quarter period to fifteen periods
        foreach (phases[p]) begin
            for (int quarters = 1; quarters <= 60; quarters++) begin
                to_phase(phases[p]);
                en = 1'b1;
                advance(quarters * PERIOD_PS / 4 + random_below(97));
                settle();
                cases = cases + 1;
            end
        end

        // en low gaps after a full wake-up, rising again in every shutdown state
        foreach (phases[p]) begin
            for (int quarters = 1; quarters <= 40; quarters++) begin
                to_phase(phases[p]);
                en = 1'b1;
                advance(12 * PERIOD_PS);
                en = 1'b0;
                advance(quarters * PERIOD_PS / 4 + random_below(97));
                en = 1'b1;
                advance(12 * PERIOD_PS);
                settle();
                cases = cases + 1;
            end
        end

        // en toggling a few picoseconds from rising edges
        for (int width = 1; width <= 14; width++) begin
            for (int side = 0; side < 4; side++) begin
                int     distance;
                longint near;

                distance = side / 2 + 1;
                near = longint'(distance);
                if (side % 2 == 1)
                    near = PERIOD_PS - near;
                to_phase(near);
                en = 1'b1;
                advance(width * PERIOD_PS);
                en = 1'b0;
                advance(2 * PERIOD_PS);
                en = 1'b1;
                advance(PERIOD_PS);
                settle();
                cases = cases + 1;
            end
        end

        // reset in every state, at several points of the period
        for (int state = 0; state < STATE_COUNT; state++) begin
            foreach (phases[p]) begin
                target = model_state_t'(state);
                en = 1'b1;
                if (target == OFF) begin
                    en = 1'b0;
                end else if (target == DRIVE_OFF || target == GATE_OFF) begin
                    reach(ON);
                    en = 1'b0;
                end
                reach(target);
                advance(phases[p] - 1);  // reach() returns 1 ps after an edge
                reset_pulse(random_below(3 * PERIOD_PS));
                advance(PERIOD_PS / 3);
                settle();
                cases = cases + 1;
            end
        end

        // random en sequences with occasional resets
        for (int count = 0; count < RANDOM_CASES; count++) begin
            longint span;

            case (random_below(3))
                0:       span = random_below(2 * PERIOD_PS);
                1:       span = random_below(12 * PERIOD_PS);
                default: span = random_below(30 * PERIOD_PS);
            endcase
            en = ~en;
            if (random_below(25) == 0) begin
                longint reset_at;

                reset_at = random_below(span + 1);
                advance(reset_at);
                reset_pulse(random_below(3 * PERIOD_PS));
                advance(span - reset_at);
            end else begin
                advance(span + 1);
            end
            cases = cases + 1;
        end
        settle();

        report();
        $finish;
    end

    // SUMMARY
    task automatic report();
        string        reset_list;
        model_state_t named;

        for (int state = 0; state < STATE_COUNT; state++) begin
            named = model_state_t'(state);
            reset_list = {reset_list, $sformatf(" %s %0d", named.name(), resets_in_state[state])};
            if (resets_in_state[state] == 0)
                fail("coverage", $sformatf("no reset in %s", named.name()));
        end
        if (falls_in_bias == 0)
            fail("coverage", "en never fell in BIAS");
        if (falls_in_gate == 0)
            fail("coverage", "en never fell in GATE");
        if (checks_off == 0)
            fail("coverage", "shutdown time never checked");

        $display("seq_bench: seed 0x%08h, %0d cases (%0d random), %0d clock periods",
                 SEED, cases, RANDOM_CASES, periods);
        $display("seq_bench: checks state %0d, legal %0d, ready %0d, order %0d, bias_hold %0d, off %0d, reset %0d, edge %0d",
                 checks_state, checks_legal, checks_ready, checks_order, checks_bias_hold,
                 checks_off, checks_reset, checks_edge);
        $display("seq_bench: en fell in BIAS %0d, GATE %0d and ON %0d, rose in shutdown %0d",
                 falls_in_bias, falls_in_gate, falls_in_on, rises_in_shutdown);
        $display("seq_bench: worst %0d edges from en fall to OFF, resets in%s", off_worst, reset_list);
        $display("failures = %0d", failures);
    endtask

endmodule
