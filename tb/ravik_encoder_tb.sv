// Self-checking testbench of the Ravik encoder.

`timescale 1ns/1ps

module ravik_encoder_tb;

    localparam realtime PERIOD = 10.0;
    localparam realtime DRIVE_DELAY = 1.0;   // after the rising edge, 4 ns before the therm bank samples
    localparam realtime LOOK_DELAY = 0.5;    // after the rising edge, once the registers have settled
    localparam int PHASES = 20;
    localparam int SAMPLES_FOR_READY = 16;   // second synchroniser stage and 15 counts of settling
    localparam int RISE_EDGES = 18;
    localparam int FALL_CYCLES = 3;          // vectors kept coming after ready_d falls
    localparam realtime CLEAR_DELAY = 0.1;   // ready_d low clears ready and the outputs within this
    localparam int REPORTED_FAILURES = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ready_d = 1'b0;
    logic [15:1] therm = '0;
    logic [3:0]  code;
    logic        over;
    logic        under;
    logic        ready;

    int checks = 0;
    int failures = 0;
    int seed = 11;

    ravik_encoder dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .ready_d (ready_d),
        .therm   (therm),
        .code    (code),
        .over    (over),
        .under   (under),
        .ready   (ready)
    );

    // The clock stops low while clk_running is low.
    logic clk_running = 1'b1;
    always #(PERIOD / 2) if (clk_running || clk) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED_FAILURES)
            $display("FAIL at %0.2f ns: %s", $realtime, what);
    endtask

    function automatic int pick(input int count);
        return ($random(seed) & 32'h7fff_ffff) % count;
    endfunction

    // REFERENCE
    function automatic logic [15:1] thermometer(input int ones);
        logic [15:1] vector;
        for (int k = 1; k <= 15; k++)
            vector[k] = k <= ones;
        return vector;
    endfunction

    function automatic logic [15:1] flip(input logic [15:1] vector, input int position);
        logic [15:1] result;
        result = vector;
        result[position] = ~result[position];
        return result;
    endfunction

    // A flipped bit two or more places from the transition is removed. Next to the
    // transition the vector is one flip away from two codes that lie two apart, and
    // the encoder gives the code between them.
    function automatic int single_flip_code(input int ones, input int position);
        if (position == ones - 1 || position == ones)
            return ones - 1 - 8;
        if (position == ones + 1 || position == ones + 2)
            return ones + 1 - 8;
        return ones - 8;
    endfunction

    // Every bit that disagrees with both of its neighbours takes their value, with a
    // one below therm[1] and a zero above therm[15], and the code counts the ones left.
    // This is how the encoder treats double bubbles, which a majority of three cannot
    // always remove. Two bubbles in adjacent bits on one side of the transition form a
    // run of two that it keeps, so the code moves by two, or by three when one bit
    // separates the pair from the transition. Two bubbles one bit apart make a bubble
    // of the bit between them and move the code by one, or by two next to the
    // transition. Bubbles further apart act as two single bubbles.
    function automatic int filtered_code(input logic [15:1] raw);
        logic [16:0] padded;
        int ones;
        padded = {1'b0, raw, 1'b1};
        ones = 0;
        for (int k = 1; k <= 15; k++)
            ones += (padded[k-1] == padded[k+1]) ? padded[k-1] : padded[k];
        return ones - 8;
    endfunction

    // STIMULUS
    int expected_driven = 0;   // code of the vector on therm
    int expected_latched = 0;  // code of the vector in the falling-edge bank

    always @(negedge clk)
        expected_latched = expected_driven;

    task automatic apply(input logic [15:1] vector, input int expected);
        @(posedge clk);
        #(DRIVE_DELAY);
        therm = vector;
        expected_driven = expected;
    endtask

    task automatic apply_random(input int cycles);
        logic [15:1] vector;
        for (int n = 0; n < cycles; n++) begin
            case (pick(4))
                0: vector = 15'($random(seed));
                1: vector = flip(thermometer(pick(16)), 1 + pick(15));
                default: vector = thermometer(pick(16));
            endcase
            apply(vector, filtered_code(vector));
        end
    endtask

    // READY MODEL
    // ready_d low clears ready, the settling count and the output bank at once. ready is
    // high exactly when rst_n is high and the 16 rising edges before the last one sampled
    // ready_d high with no fall of ready_d since the first of them. The last sample is still
    // in the first synchroniser stage, which no logic reads. A change on the edge itself may
    // be sampled either way, so one run counts such a sample as low and the other as high;
    // a fall on the edge clears the synchroniser either way.
    realtime edge_time = -1.0;
    realtime previous_edge_time = -1.0;
    realtime ready_d_changed = -1.0;
    realtime ready_d_fell = -1.0;
    realtime ready_d_rose = -1.0;
    logic    ready_d_before = 1'b0;
    int      run_sure = 0;
    int      run_maybe = 0;
    int      settled_sure = 0;                 // run_sure without the last sample
    int      settled_maybe = 0;

    task automatic set_ready_d(input logic level);
        ready_d_before = ready_d;
        ready_d = level;
        ready_d_changed = $realtime;
        if (level) begin
            ready_d_rose = $realtime;
        end else begin
            ready_d_fell = $realtime;
            run_sure = 0;
            run_maybe = 0;
            settled_sure = 0;
            settled_maybe = 0;
        end
    endtask

    // Every fall of ready_d clears ready, code and flags within CLEAR_DELAY, whether the
    // clock runs or not.
    always @(negedge ready_d) begin
        #(CLEAR_DELAY);
        checks++;
        if (ready !== 1'b0 || code !== 4'd0 || over !== 1'b0 || under !== 1'b0)
            fail($sformatf("ready %b code %b over %b under %b %0.2f ns after ready_d fell",
                           ready, code, over, under, CLEAR_DELAY));
    end

    task automatic check_outputs;
        logic [3:0] expected_bits;
        logic must_be_high;
        logic may_be_high;

        // A fall of ready_d at this very instant has not reached the registers yet; the
        // monitor checks that case CLEAR_DELAY later.
        if (ready_d_fell == $realtime)
            return;
        must_be_high = rst_n && settled_sure >= SAMPLES_FOR_READY;
        may_be_high = rst_n && settled_maybe >= SAMPLES_FOR_READY;
        checks++;
        if (ready !== 1'b0 && ready !== 1'b1)
            fail("ready unknown");
        else if (ready && !may_be_high)
            fail("ready high before ready_d has passed both synchroniser stages and 15 counts");
        else if (!ready && must_be_high)
            fail("ready still low after both synchroniser stages and 15 counts with ready_d high");

        // The code presented now was sampled by the comparators on the edge before this
        // one, so with ready high ready_d must have risen before that edge and not fallen since.
        checks++;
        if (ready === 1'b1 && !(ready_d === 1'b1 && ready_d_rose < previous_edge_time
                                && ready_d_fell < previous_edge_time))
            fail($sformatf("ready high on a sample taken at %0.2f ns, with ready_d rising at %0.2f ns and falling at %0.2f ns",
                           previous_edge_time, ready_d_rose, ready_d_fell));

        checks++;
        expected_bits = expected_latched[3:0];
        if (ready === 1'b1) begin
            if (code !== expected_bits || over !== (expected_latched == 7)
                    || under !== (expected_latched == -8))
                fail($sformatf("code %b over %b under %b, expected code %0d", code, over, under,
                               expected_latched));
        end else if (code !== 4'd0 || over !== 1'b0 || under !== 1'b0) begin
            fail($sformatf("code %b over %b under %b while ready is low", code, over, under));
        end
    endtask

    task automatic sample_ready_d;
        logic sure;
        logic maybe;

        if (ready_d_fell >= edge_time) begin
            // fell on this edge or after it: the synchroniser is cleared
            settled_sure = 0;
            settled_maybe = 0;
            run_sure = 0;
            run_maybe = 0;
            return;
        end
        if (ready_d_changed > edge_time) begin
            sure = ready_d_before;
            maybe = ready_d_before;
        end else if (ready_d_changed == edge_time) begin
            sure = ready_d_before & ready_d;
            maybe = ready_d_before | ready_d;
        end else begin
            sure = ready_d;
            maybe = ready_d;
        end
        settled_sure = rst_n ? run_sure : 0;
        settled_maybe = rst_n ? run_maybe : 0;
        run_sure = (rst_n && sure) ? run_sure + 1 : 0;
        run_maybe = (rst_n && maybe) ? run_maybe + 1 : 0;
    endtask

    always @(posedge clk) begin
        previous_edge_time = edge_time;
        edge_time = $realtime;
        #(LOOK_DELAY);
        check_outputs();
        sample_ready_d();
    end

    // READY SEQUENCES
    // Changes ready_d at the given offset after a rising edge and keeps vectors coming. A
    // fall must clear ready at once (the monitor above); for a rise the task counts rising
    // edges until ready follows. An edge that coincides with the rise counts as the first,
    // and may sample either level.
    task automatic ready_step(input logic level, input realtime offset, input int cycles);
        int edges;

        fork
            apply_random(cycles);
            begin
                @(posedge clk);
                if (offset > 0.0)
                    #(offset);
                set_ready_d(level);
                if (!level) begin
                    #(CLEAR_DELAY + 0.01);
                    checks++;
                    if (ready !== 1'b0)
                        fail($sformatf("ready still high after ready_d fell at offset %0.2f ns", offset));
                end else begin
                    edges = (offset == 0.0) ? 1 : 0;
                    do begin
                        @(posedge clk);
                        edges++;
                        #(LOOK_DELAY + 0.1);
                    end while (ready !== 1'b1 && edges < 2 * RISE_EDGES);
                    checks++;
                    if (edges < RISE_EDGES || edges > ((offset == 0.0) ? RISE_EDGES + 1 : RISE_EDGES))
                        fail($sformatf("ready rose on edge %0d after ready_d at offset %0.2f ns, expected %0d",
                                       edges, offset, RISE_EDGES));
                end
            end
        join
    endtask

    // Stops the clock low, drops ready_d while it is stopped, and starts it again.
    task automatic ready_fall_clock_stopped(input realtime stopped);
        @(posedge clk);
        #(DRIVE_DELAY);
        clk_running = 1'b0;
        @(negedge clk);
        #(stopped / 2);
        set_ready_d(1'b0);
        #(stopped / 2);
        checks++;
        if (ready !== 1'b0 || code !== 4'd0 || over !== 1'b0 || under !== 1'b0)
            fail("ready or an output still high with the clock stopped and ready_d low");
        clk_running = 1'b1;
    endtask

    task automatic reset_in_run(input int low_cycles);
        int edges;

        fork
            apply_random(low_cycles + RISE_EDGES + 4);
            begin
                @(posedge clk);
                #(DRIVE_DELAY);
                rst_n = 1'b0;
                repeat (low_cycles)
                    @(posedge clk);
                #(DRIVE_DELAY);
                rst_n = 1'b1;
                edges = 0;
                do begin
                    @(posedge clk);
                    edges++;
                    #(LOOK_DELAY + 0.1);
                end while (ready !== 1'b1 && edges < 2 * RISE_EDGES);
                checks++;
                if (edges != RISE_EDGES)
                    fail($sformatf("ready rose on edge %0d after reset, expected %0d", edges, RISE_EDGES));
            end
        join
    endtask

    // SEQUENCE
    int pairs;
    int moved;
    int lowest;
    int highest;

    initial begin
        // power-up in reset with the reference not ready
        repeat (4)
            apply(thermometer(8), 0);
        @(posedge clk);
        #(DRIVE_DELAY);
        rst_n = 1'b1;
        ready_step(1'b1, 3.3, RISE_EDGES + 6);

        // every code, rising, falling, and after every other code
        for (int ones = 0; ones <= 15; ones++)
            apply(thermometer(ones), ones - 8);
        for (int ones = 15; ones >= 0; ones--)
            apply(thermometer(ones), ones - 8);
        for (int from = 0; from <= 15; from++)
            for (int to = 0; to <= 15; to++) begin
                apply(thermometer(from), from - 8);
                apply(thermometer(to), to - 8);
            end

        // single bubbles
        for (int ones = 0; ones <= 15; ones++)
            for (int position = 1; position <= 15; position++)
                apply(flip(thermometer(ones), position), single_flip_code(ones, position));

        // double bubbles
        pairs = 0;
        moved = 0;
        lowest = 0;
        highest = 0;
        for (int ones = 0; ones <= 15; ones++)
            for (int first = 1; first <= 14; first++)
                for (int second = first + 1; second <= 15; second++) begin
                    logic [15:1] vector;
                    int expected;
                    vector = flip(flip(thermometer(ones), first), second);
                    expected = filtered_code(vector);
                    apply(vector, expected);
                    pairs++;
                    if (expected != ones - 8)
                        moved++;
                    lowest = (expected - ones + 8 < lowest) ? expected - ones + 8 : lowest;
                    highest = (expected - ones + 8 > highest) ? expected - ones + 8 : highest;
                end
        $display("double bubbles: %0d vectors, %0d move the code, by %0d to %0d codes",
                 pairs, moved, lowest, highest);

        apply_random(400);

        // ready_d at every phase of clk
        for (int phase = 0; phase < PHASES; phase++) begin
            ready_step(1'b0, phase * PERIOD / PHASES, FALL_CYCLES + 4);
            ready_step(1'b1, phase * PERIOD / PHASES, RISE_EDGES + 4);
        end

        // ready_d pulses: a low one across one edge, a high one shorter than the settling
        fork
            apply_random(RISE_EDGES + 8);
            begin
                @(posedge clk);
                #2.7;
                set_ready_d(1'b0);
                @(posedge clk);
                #1.0;
                set_ready_d(1'b1);
            end
        join
        ready_step(1'b0, 4.4, FALL_CYCLES + 4);
        fork
            apply_random(RISE_EDGES + 10);
            begin
                repeat (3)
                    @(posedge clk);
                #7.9;
                set_ready_d(1'b1);
                repeat (10)
                    @(posedge clk);
                #1.3;
                set_ready_d(1'b0);
            end
        join
        ready_step(1'b1, 8.8, RISE_EDGES + 4);

        // a low pulse of ready_d between two edges restarts the settling
        fork
            apply_random(RISE_EDGES + 8);
            begin
                @(posedge clk);
                #2.0;
                set_ready_d(1'b0);
                #3.0;
                set_ready_d(1'b1);
            end
        join

        // ready_d falls while the clock is stopped, and ready comes back after it
        ready_fall_clock_stopped(200.0);
        ready_step(1'b1, 6.1, RISE_EDGES + 4);

        // rst_n in the middle of a run
        reset_in_run(1);
        reset_in_run(3);
        reset_in_run(RISE_EDGES + 2);

        apply_random(4);
        @(posedge clk);
        #(PERIOD / 4);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
