// Logic testbench with the modulator model

module logic_bench;
    timeunit 1ns;
    timeprecision 1ps;

    localparam real FAST_PERIOD = 125.0;
    localparam real SLOW_PERIOD = 1000.0;
    localparam int FAST_COUNT = 40;
    localparam int SLOW_COUNT = 20;
    localparam int RATIO = 32;
    localparam int TAPS = 3 * RATIO - 2;
    localparam int FULL_SCALE = 32768;
    localparam real TWO_PI = 6.283185307179586;
    localparam real LEVELS [3] = '{0.3, -0.6, 0.0};

    typedef enum {MODEL, ONES, ZEROS, RANDOM} source_t;

    // Stimulus
    logic clk = 1'b0;
    logic en = 1'b0;
    logic slow = 1'b0;
    real period = FAST_PERIOD;
    real u = 0.0;
    real level = 0.0;
    real amplitude = 0.0;
    real cycles_per_clock = 0.0;
    longint clock_index = 0;
    source_t source = MODEL;
    logic direct_bit = 1'b0;
    int unsigned noise = 32'h1234_5678;

    // Design and model
    logic model_bs;
    logic bs;
    logic run;
    logic slowq;
    logic [16:0] data;
    logic valid;
    logic strobe;
    int word;

    pecan_notch_model model (
        .clk(clk), .run(run), .u(u), .bs(model_bs)
    );

    pecan_notch_logic dut (
        .CLK(clk), .EN(en), .SLOW(slow), .BS(bs),
        .RUN(run), .SLOWQ(slowq), .DATA(data), .VALID(valid), .STROBE(strobe)
    );

    assign bs = source == MODEL ? model_bs : direct_bit;
    assign word = 32'($signed(data));

    // Reference state
    int kernel [TAPS];
    int bits [$];
    int enabled_edges = 0;
    int words = 0;
    logic expect_released = 1'b0;
    logic expect_held = 1'b0;
    logic expect_run = 1'b0;
    logic expect_bit = 1'b0;
    logic expect_strobe = 1'b0;
    logic expect_valid = 1'b0;
    int expect_data = 0;

    // Results
    int case_number = 0;
    int wake_number = 0;
    int checks = 0;
    int failures = 0;
    int compared_words = 0;
    int release_edge = -1;
    int run_edge = -1;
    int strobes = 0;
    int valid_words [$];

    function automatic int reference_word();
        int sum = 0;
        int last = bits.size() - 1;
        for (int k = 0; k < TAPS && k <= last; k++)
            sum += kernel[k] * bits[last - k];
        return sum;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.3f ns, wake %0d: %s", $realtime, wake_number, message);
    endtask

    task automatic expect_level(string name, logic got, logic want);
        checks++;
        if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
    endtask

    // Build the sinc3 kernel from three boxcars
    initial begin
        int box [TAPS];
        int next [TAPS];
        for (int k = 0; k < TAPS; k++) box[k] = k < RATIO ? 1 : 0;
        kernel = box;
        repeat (2) begin
            for (int k = 0; k < TAPS; k++) begin
                next[k] = 0;
                for (int j = 0; j <= k; j++) next[k] += kernel[j] * box[k - j];
            end
            kernel = next;
        end

        // Check the kernel's gain and peak, 32^3 and 3 * 32^2 / 4
        if (kernel.sum() != FULL_SCALE || kernel[TAPS / 2] != 768)
            $fatal(1, "sinc3 kernel has gain %0d and peak %0d", kernel.sum(), kernel[TAPS / 2]);
    end

    // Drive the input in phase 1
    always @(posedge clk) begin
        clock_index++;
        u = level + amplitude * $sin(TWO_PI * cycles_per_clock * real'(clock_index));
    end

    // Drive BS directly 0.17 to 1.6 ns after CLK falls
    always @(negedge clk) begin
        logic next_bit;
        real delay;
        noise ^= noise << 13;
        noise ^= noise >> 17;
        noise ^= noise << 5;
        next_bit = source == ONES ? 1'b1 : source == ZEROS ? 1'b0 : noise[7];
        delay = 0.17 + 1.43 * real'(noise % 1000) / 999.0;
        direct_bit <= #(delay) next_bit;
    end

    // Follow the design from its ports
    // The reference filter is the direct sinc3 sum over the bits registered since RUN.
    always @(posedge clk or negedge en) begin
        if (!en) begin
            enabled_edges = 0;
            expect_released = 1'b0;
            expect_run = 1'b0;
            expect_bit = 1'b0;
            expect_strobe = 1'b0;
            expect_valid = 1'b0;
            expect_data = 0;
            words = 0;
            bits.delete();
        end else begin
            enabled_edges++;
            expect_strobe = 1'b0;
            if (expect_run) begin
                bits.push_back(expect_bit ? 1 : -1);
                if (bits.size() % RATIO == 0) begin
                    expect_data = reference_word();
                    expect_strobe = 1'b1;
                    words++;
                    if (words >= 3) expect_valid = 1'b1;
                end
            end
            expect_bit = bs;
            expect_released = enabled_edges >= 2;
            expect_run = expect_released
                && enabled_edges >= 2 + (expect_held ? SLOW_COUNT : FAST_COUNT);
        end
    end

    // Take the speed at EN's rise
    always @(posedge en) expect_held = slow;

    // Compare after each rising edge
    always @(posedge clk) begin
        #0.1;
        expect_level("RUN", run, expect_run);
        expect_level("SLOWQ", slowq, en ? expect_held : slow);
        expect_level("STROBE", strobe, expect_strobe);
        expect_level("VALID", valid, expect_valid);
        if (expect_strobe || strobe) begin
            checks++;
            compared_words++;
            if (word != expect_data)
                fail($sformatf("word %0d is %0d, expected %0d", words, word, expect_data));
        end

        // Count the release and the wake from it
        if (en && dut.released && release_edge < 0) begin
            release_edge = enabled_edges;
            checks++;
            if (release_edge != 2) fail($sformatf("reset released at edge %0d after EN, expected 2", release_edge));
        end
        if (en && run && run_edge < 0) begin
            run_edge = enabled_edges;
            checks++;
            if (run_edge - release_edge != (slowq ? SLOW_COUNT : FAST_COUNT))
                fail($sformatf("RUN rose %0d clocks after the release, expected %0d",
                               run_edge - release_edge, slowq ? SLOW_COUNT : FAST_COUNT));
        end

        // Count words, VALID must come with the third
        if (strobe) begin
            strobes++;
            if (valid) valid_words.push_back(word);
        end
        if (valid && strobe && strobes <= 3) begin
            checks++;
            if (strobes != 3) fail($sformatf("VALID rose with word %0d", strobes));
        end
    end

    // Check the reset state as soon as EN falls
    always @(negedge en) begin
        #0.1;
        expect_level("RUN", run, 1'b0);
        expect_level("VALID", valid, 1'b0);
        expect_level("STROBE", strobe, 1'b0);
        expect_level("SLOWQ", slowq, slow);
        checks++;
        if (word != 0) fail($sformatf("DATA is %0d after EN fell, expected 0", word));
    end

    // Check that SLOWQ follows SLOW only while EN is low
    always @(slow) begin
        #0.1;
        expect_level("SLOWQ", slowq, en ? expect_held : slow);
    end

    // Clock, enable and stimulus steps
    task automatic clocks(int count);
        repeat (count) begin
            #(period / 2) clk = 1'b1;
            #(period / 2) clk = 1'b0;
        end
    endtask

    task automatic enable();
        wake_number++;
        release_edge = -1;
        run_edge = -1;
        strobes = 0;
        valid_words.delete();
        en = 1'b1;
    endtask

    task automatic power_down(real hold_ns);
        en = 1'b0;
        #(hold_ns);
    endtask

    task automatic speed(logic value);
        slow = value;
        period = value ? SLOW_PERIOD : FAST_PERIOD;
    endtask

    task automatic sine(real size, real cycles);
        level = 0.0;
        amplitude = size;
        cycles_per_clock = cycles;
    endtask

    task automatic dc(real value);
        level = value;
        amplitude = 0.0;
    endtask

    // Wake with the clock low and run whole words after RUN
    task automatic burst(int word_count);
        #(period / 4);
        enable();
        #(period / 4);
        clocks(2 + (slow ? SLOW_COUNT : FAST_COUNT) + RATIO * word_count);
    endtask

    // Check the valid words of a burst against a level
    task automatic expect_valid_words(string name, int count, int low, int high);
        checks++;
        if (valid_words.size() < count)
            fail($sformatf("%s gave %0d valid words, expected %0d", name, valid_words.size(), count));
        foreach (valid_words[i]) begin
            checks++;
            if (valid_words[i] < low || valid_words[i] > high)
                fail($sformatf("%s word %0d is %0d, expected %0d to %0d", name, i, valid_words[i], low, high));
        end
    endtask

    task automatic expect_mean(string name, int count, real want, real tolerance);
        real mean = 0.0;
        checks++;
        if (valid_words.size() < count) begin
            fail($sformatf("%s gave %0d valid words, expected %0d", name, valid_words.size(), count));
            return;
        end
        foreach (valid_words[i]) mean += real'(valid_words[i]);
        mean /= real'(valid_words.size());
        $display("%s: mean of %0d valid words %0.1f, expected %0.1f", name, valid_words.size(), mean, want);
        checks++;
        if (mean < want - tolerance || mean > want + tolerance)
            fail($sformatf("%s mean word %0.1f, expected %0.1f within %0.1f", name, mean, want, tolerance));
    endtask

    task automatic report_case(string name);
        case_number++;
        $display("case %0d: %s (%0d failures so far)", case_number, name, failures);
    endtask

    initial begin
        #(10.0);

        // Fast mode, sine
        report_case("fast mode, sine at -6 dBFS");
        speed(1'b0);
        sine(0.5, 5.0 / 1024.0);
        burst(20);
        expect_valid_words("sine", 18, -FULL_SCALE, FULL_SCALE);
        power_down(500.0);

        // DC levels
        foreach (LEVELS[i]) begin
            real value;
            value = LEVELS[i];
            report_case($sformatf("fast mode, DC %0.2f FS", value));
            dc(value);
            burst(10);
            expect_mean($sformatf("DC %0.2f", value), 8, value * FULL_SCALE, 0.01 * FULL_SCALE);
            power_down(500.0);
        end

        // All ones and all zeros
        report_case("all-ones bitstream");
        source = ONES;
        burst(6);
        expect_valid_words("all ones", 4, FULL_SCALE, FULL_SCALE);
        power_down(500.0);

        report_case("all-zeros bitstream");
        source = ZEROS;
        burst(6);
        expect_valid_words("all zeros", 4, -FULL_SCALE, -FULL_SCALE);
        power_down(500.0);

        // Random bits with a spread of delays
        report_case("random bitstream, BS 0.17 to 1.6 ns after CLK falls");
        source = RANDOM;
        burst(8);
        power_down(500.0);
        source = MODEL;
        sine(0.7, 3.0 / 1024.0);

        // EN pulses shorter than a clock
        report_case("EN high for 0.4 clock, clock held low");
        enable();
        #(0.4 * period);
        power_down(period);
        clocks(4);

        report_case("EN high for 0.4 clock between rising edges");
        #(0.05 * period);
        enable();
        #(0.4 * period) en = 1'b0;
        #(0.05 * period) clk = 1'b1;
        #(0.5 * period) clk = 1'b0;
        clocks(4);

        report_case("EN high for 0.6 clock across one rising edge");
        #(0.2 * period);
        enable();
        #(0.3 * period) clk = 1'b1;
        #(0.3 * period) en = 1'b0;
        #(0.2 * period) clk = 1'b0;
        clocks(4);
        power_down(500.0);

        report_case("EN low for 0.4 clock while running");
        burst(4);
        #(0.05 * period);
        en = 1'b0;
        #(0.4 * period);
        enable();
        #(0.05 * period);
        clocks(2 + FAST_COUNT + RATIO * 5);
        expect_valid_words("after a short EN low pulse", 3, -FULL_SCALE, FULL_SCALE);

        report_case("EN low for 0.6 clock across one rising edge while running");
        clocks(17);
        #(0.2 * period);
        en = 1'b0;
        #(0.3 * period) clk = 1'b1;
        #(0.3 * period) enable();
        #(0.2 * period) clk = 1'b0;
        clocks(2 + FAST_COUNT + RATIO * 5);
        expect_valid_words("after EN low across an edge", 3, -FULL_SCALE, FULL_SCALE);
        power_down(500.0);

        // Clock stopped within one edge of EN falling, restarted with EN
        report_case("EN falls 0.2 ns after the last rising edge, mid-word");
        burst(4);
        clocks(13);
        #(period / 2) clk = 1'b1;
        #(0.2) en = 1'b0;
        #(period / 2 - 0.2) clk = 1'b0;
        #(3000.0);
        burst(5);
        expect_valid_words("after a stop after the edge", 3, -FULL_SCALE, FULL_SCALE);

        report_case("EN falls 0.2 ns before the last rising edge, mid-word");
        clocks(9);
        #(period / 2 - 0.2) en = 1'b0;
        #(0.2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
        #(3000.0);
        burst(5);
        expect_valid_words("after a stop before the edge", 3, -FULL_SCALE, FULL_SCALE);

        report_case("clock stopped half a clock before EN falls, in word 2");
        power_down(500.0);
        burst(0);
        clocks(RATIO + 21);
        #(period / 2);
        en = 1'b0;
        #(3000.0);
        burst(5);
        expect_valid_words("after a stop in word 2", 3, -FULL_SCALE, FULL_SCALE);
        power_down(500.0);

        // SLOW changed while EN is high
        report_case("SLOW raised before the release in fast mode");
        speed(1'b0);
        #(period / 4);
        enable();
        #(period / 8);
        slow = 1'b1;
        clocks(1);
        slow = 1'b0;
        clocks(1);
        slow = 1'b1;
        clocks(FAST_COUNT + RATIO * 4);
        expect_valid_words("SLOW raised before the release", 1, -FULL_SCALE, FULL_SCALE);
        power_down(500.0);

        report_case("SLOW raised after the release in fast mode");
        speed(1'b0);
        #(period / 4);
        enable();
        #(period / 4);
        clocks(5);
        slow = 1'b1;
        clocks(FAST_COUNT + RATIO * 4);
        slow = 1'b0;
        clocks(RATIO);
        slow = 1'b1;
        clocks(RATIO);
        power_down(500.0);

        report_case("slow mode after the fast burst");
        speed(1'b1);
        sine(0.5, 5.0 / 1024.0);
        #(period / 4);
        enable();
        #(period / 4);
        clocks(7);
        slow = 1'b0;
        clocks(SLOW_COUNT + RATIO * 8);
        slow = 1'b1;
        clocks(RATIO);
        slow = 1'b0;
        expect_valid_words("slow mode", 6, -FULL_SCALE, FULL_SCALE);
        power_down(2000.0);

        report_case("fast mode after the slow burst");
        speed(1'b0);
        burst(4);
        power_down(500.0);

        // EN dropped mid-word with the clock running
        report_case("EN dropped in word 6 with the clock running");
        sine(0.6, 7.0 / 1024.0);
        burst(5);
        clocks(17);
        #(period / 4) en = 1'b0;
        #(period / 4);
        clocks(10);
        burst(6);
        expect_valid_words("after a drop in word 6", 4, -FULL_SCALE, FULL_SCALE);

        report_case("EN dropped in word 2 with the clock running");
        clocks(3);
        #(period / 4) en = 1'b0;
        #(period / 4);
        clocks(5);
        burst(1);
        clocks(11);
        #(period / 4) en = 1'b0;
        #(period / 4);
        clocks(5);
        burst(5);
        expect_valid_words("after a drop in word 2", 3, -FULL_SCALE, FULL_SCALE);
        power_down(500.0);

        // Results
        $display("words = %0d", compared_words);
        $display("checks = %0d", checks);
        if (compared_words < 100) $fatal(1, "only %0d words were compared", compared_words);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
