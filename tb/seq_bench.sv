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
    logic level;
    logic bias_en;
    logic gate_en;
    logic drive_en;
    logic seg_en;
    logic ready;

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
    logic [1:0]   model_en;     // two sampling flops on en
    logic [1:0]   model_level;  // two sampling flops on level
    logic         model_held;   // level of the packet, taken on leaving OFF
    int           model_bias_periods;
    int           falls_in_bias [2];
    int           falls_in_gate [2];
    int           falls_in_on [2];
    int           rises_in_shutdown;

    initial begin
        falls_in_bias     = '{default: 0};
        falls_in_gate     = '{default: 0};
        falls_in_on       = '{default: 0};
        rises_in_shutdown = 0;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_state        <= OFF;
            model_en           <= 2'b00;
            model_level        <= 2'b00;
            model_held         <= 1'b0;
            model_bias_periods <= 0;
        end else begin
            model_en    <= {model_en[0], en};
            model_level <= {model_level[0], level};
            case (model_state)
                OFF: begin
                    model_bias_periods <= 0;
                    if (model_en[1]) begin
                        model_state <= BIAS;
                        model_held  <= model_level[1];
                    end
                end
                BIAS: begin
                    model_bias_periods <= model_bias_periods + 1;
                    if (!model_en[1]) begin
                        model_state <= GATE_OFF;
                        falls_in_bias[model_held] <= falls_in_bias[model_held] + 1;
                    end else if (model_bias_periods + 1 == BIAS_PERIODS) begin
                        model_state <= GATE;
                    end
                end
                GATE: begin
                    if (model_en[1]) begin
                        model_state <= ON;
                    end else begin
                        model_state <= GATE_OFF;
                        falls_in_gate[model_held] <= falls_in_gate[model_held] + 1;
                    end
                end
                ON: begin
                    if (!model_en[1]) begin
                        model_state <= DRIVE_OFF;
                        falls_in_on[model_held] <= falls_in_on[model_held] + 1;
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
    int checks_segment = 0;
    int checks_segment_edge = 0;
    int checks_level_taken = 0;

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
    logic       previous_segment = 1'b0;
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
        logic segment;

        segment   = seg_en;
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

        // main segment against gate_en and the held level
        checks_segment = checks_segment + 1;
        if (segment !== (expected[2] && model_held))
            fail("segment", $sformatf("seg_en %b, expected %b in %s with held level %b",
                                      segment, expected[2] && model_held,
                                      model_state.name(), model_held));
        if (segment && !(gate && model_held))
            fail("segment", $sformatf("seg_en high with gate_en %b and held level %b",
                                      gate, model_held));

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

            checks_segment_edge = checks_segment_edge + 1;
            if (segment != previous_segment && gate == was_gate)
                fail("segment_edge", $sformatf("seg_en moved to %b while gate_en stayed %b",
                                               segment, gate));
            if (model_held && gate != was_gate && segment != gate)
                fail("segment_edge", $sformatf("seg_en stayed %b when gate_en moved at the high level",
                                               segment));

            if (gate && !was_gate) begin
                segment_packets[segment] = segment_packets[segment] + 1;
                if (taken_valid) begin
                    checks_level_taken = checks_level_taken + 1;
                    if (taken_with_en)
                        taken_with_en_checks = taken_with_en_checks + 1;
                    if (segment !== taken_level)
                        fail("level_taken", $sformatf("seg_en %b, level was %b when en rose",
                                                      segment, taken_level));
                end
            end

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

        previous         = outputs[3:1];
        previous_segment = segment;
        reset_seen       = 1'b0;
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

    // LEVEL TAKEN BY THE PACKET
    // A rise of en with both sampling flops low starts the next packet, so a
    // level set no later than that rise and not changed since must reach
    // seg_en when gate_en rises. A level change in the same time step as the
    // rise counts as set with en, whichever process runs first.
    logic   taken_valid = 1'b0;
    logic   taken_level;
    logic   taken_with_en;
    longint en_rise_time = -1;
    longint level_change_time = -1;
    int     taken_with_en_checks = 0;
    int     segment_packets [2] = '{default: 0};
    int     en_falls [2][STATE_COUNT] = '{default: '{default: 0}};
    int     level_changes [STATE_COUNT] = '{default: 0};

    initial forever begin
        @(posedge en);
        en_rise_time  = longint'($time);
        taken_valid   = (model_en == 2'b00);
        taken_level   = level;
        taken_with_en = (level_change_time == en_rise_time);
    end

    initial forever begin
        @(level);
        level_change_time = longint'($time);
        level_changes[model_state] = level_changes[model_state] + 1;
        if (level_change_time == en_rise_time) begin
            taken_level   = level;
            taken_with_en = 1'b1;
        end else begin
            taken_valid = 1'b0;
        end
    end

    initial forever begin
        @(negedge en);
        en_falls[model_held][model_state] = en_falls[model_held][model_state] + 1;
    end

    // ASYNCHRONOUS RESET
    int resets_in_state [2][STATE_COUNT] = '{default: '{default: 0}};

    initial forever begin
        @(negedge rst_n);
        reset_seen = 1'b1;
        resets_in_state[model_held][model_state] = resets_in_state[model_held][model_state] + 1;
        #1;
        checks_reset = checks_reset + 1;
        if (outputs !== 4'b0000 || seg_en !== 1'b0)
            fail("reset", $sformatf("bias,gate,drive,ready %b and seg_en %b 1 ps after rst_n fell",
                                    outputs, seg_en));
    end

    // OUTPUTS MOVE ONLY ON A RISING EDGE OR RESET
    initial forever begin
        @(outputs or seg_en);
        checks_edge = checks_edge + 1;
        if (rst_n && (longint'($time) - HALF_PS) % PERIOD_PS != 0)
            fail("edge", $sformatf("outputs changed to %b, seg_en %b, away from a clock edge",
                                   outputs, seg_en));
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

    // a packet of twelve periods, then shutdown
    task automatic packet();
        en = 1'b1;
        advance(12 * PERIOD_PS);
        settle();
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

    // Drives en until the model is in the given state and returns at the
    // given time after a rising edge. OFF and the shutdown states are reached
    // through a packet, so that the level is held in them too.
    task automatic enter(model_state_t state, longint phase_ps);
        en = 1'b1;
        if (state == OFF || state == DRIVE_OFF || state == GATE_OFF) begin
            reach(ON);
            en = 1'b0;
        end
        reach(state);
        advance(phase_ps - 1);  // reach() returns 1 ps after an edge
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
        cases = 0;
        rst_n = 1'b1;
        en    = 1'b0;
        level = 1'b0;
        advance(1000);
        reset_pulse(2 * PERIOD_PS);
        advance(3 * PERIOD_PS);

        // the directed cases once at each level
        for (int high = 0; high < 2; high++) begin
            level = high[0];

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
                    packet();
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
                    enter(model_state_t'(state), phases[p]);
                    reset_pulse(random_below(3 * PERIOD_PS));
                    advance(PERIOD_PS / 3);
                    settle();
                    cases = cases + 1;
                end
            end
        end

        // level changes in every state of a packet, then a packet at the new level
        for (int start = 0; start < 2; start++) begin
            for (int state = 1; state < STATE_COUNT; state++) begin
                foreach (phases[p]) begin
                    level = start[0];
                    enter(model_state_t'(state), phases[p]);
                    level = ~level;
                    advance(12 * PERIOD_PS);
                    settle();
                    packet();
                    cases = cases + 1;
                end
            end
        end

        // level set with en and up to three periods ahead of it
        foreach (phases[p]) begin
            for (int lead = 0; lead <= 3; lead++) begin
                to_phase(phases[p]);
                level = ~level;
                if (lead > 0)
                    advance(lead * PERIOD_PS);
                packet();
                cases = cases + 1;
            end
        end

        // random en and level sequences with occasional resets
        for (int count = 0; count < RANDOM_CASES; count++) begin
            longint span;
            longint level_at;

            case (random_below(3))
                0:       span = random_below(2 * PERIOD_PS);
                1:       span = random_below(12 * PERIOD_PS);
                default: span = random_below(30 * PERIOD_PS);
            endcase
            level_at = -1;
            case (random_below(6))
                0:       level = ~level;
                1:       level_at = random_below(span + 1);
                default: ;
            endcase
            en = ~en;
            if (random_below(25) == 0) begin
                longint reset_at;

                reset_at = random_below(span + 1);
                advance(reset_at);
                reset_pulse(random_below(3 * PERIOD_PS));
                advance(span - reset_at);
            end else if (level_at >= 0) begin
                advance(level_at);
                level = ~level;
                advance(span - level_at + 1);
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
        string        fall_list;
        string        change_list;
        model_state_t named;

        for (int held = 0; held < 2; held++) begin
            reset_list = {reset_list, $sformatf(" level %0d:", held)};
            fall_list = {fall_list, $sformatf(" level %0d:", held)};
            for (int state = 0; state < STATE_COUNT; state++) begin
                named = model_state_t'(state);
                reset_list = {reset_list, $sformatf(" %s %0d", named.name(), resets_in_state[held][state])};
                fall_list = {fall_list, $sformatf(" %s %0d", named.name(), en_falls[held][state])};
                if (resets_in_state[held][state] == 0)
                    fail("coverage", $sformatf("no reset in %s at held level %0d", named.name(), held));
                if (en_falls[held][state] == 0)
                    fail("coverage", $sformatf("en never fell in %s at held level %0d", named.name(), held));
            end
            if (falls_in_bias[held] == 0)
                fail("coverage", $sformatf("en never fell in BIAS at held level %0d", held));
            if (falls_in_gate[held] == 0)
                fail("coverage", $sformatf("en never fell in GATE at held level %0d", held));
            if (segment_packets[held] == 0)
                fail("coverage", $sformatf("no packet reached GATE with seg_en %0d", held));
        end
        for (int state = 1; state < STATE_COUNT; state++) begin
            named = model_state_t'(state);
            change_list = {change_list, $sformatf(" %s %0d", named.name(), level_changes[state])};
            if (level_changes[state] == 0)
                fail("coverage", $sformatf("level never changed in %s", named.name()));
        end
        if (checks_off == 0)
            fail("coverage", "shutdown time never checked");
        if (taken_with_en_checks == 0)
            fail("coverage", "no packet with level set together with en");

        $display("seq_bench: seed 0x%08h, %0d cases (%0d random), %0d clock periods",
                 SEED, cases, RANDOM_CASES, periods);
        $display("seq_bench: checks state %0d, legal %0d, ready %0d, order %0d, bias_hold %0d, off %0d, reset %0d, edge %0d",
                 checks_state, checks_legal, checks_ready, checks_order, checks_bias_hold,
                 checks_off, checks_reset, checks_edge);
        $display("seq_bench: checks segment %0d, segment_edge %0d, level_taken %0d (%0d set with en)",
                 checks_segment, checks_segment_edge, checks_level_taken, taken_with_en_checks);
        $display("seq_bench: packets reaching GATE with seg_en low %0d and high %0d",
                 segment_packets[0], segment_packets[1]);
        $display("seq_bench: sequencer saw en fall in BIAS %0d/%0d, GATE %0d/%0d and ON %0d/%0d at held level 0/1, rose in shutdown %0d",
                 falls_in_bias[0], falls_in_bias[1], falls_in_gate[0], falls_in_gate[1],
                 falls_in_on[0], falls_in_on[1], rises_in_shutdown);
        $display("seq_bench: en fell in%s", fall_list);
        $display("seq_bench: level changed in%s", change_list);
        $display("seq_bench: worst %0d edges from en fall to OFF, resets in%s", off_worst, reset_list);
        $display("failures = %0d", failures);
    endtask

endmodule
