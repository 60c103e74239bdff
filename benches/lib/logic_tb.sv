// Self-checking bench of the equalization logic
`timescale 1ns / 1ps

module logic_tb;

    localparam int  BITS     = 5;
    localparam int  SLICES   = 7;
    localparam int  LEVELS   = $clog2(SLICES + 1);
    localparam int  TOP      = 31;
    localparam int  FRACTION = 12;
    localparam int  ONE      = 2 ** FRACTION;
    localparam int  GEAR_CAP = 8;
    localparam real PERIOD   = 5.0;
    localparam real EQ_DELAY = 0.35;
    localparam real SETTLE   = 1.0;
    localparam int  PRINTED  = 40;

    real                    vin = 0.0;
    logic                   clk = 1'b0;
    logic                   clk_eq = 1'b0;
    logic                   rst_n = 1'b1;
    logic                   train = 1'b0;
    logic                   load = 1'b0;
    logic [LEVELS-1:0]      load_index = '0;
    logic [BITS-1:0]        load_code = '0;
    logic [LEVELS-1:0]      code;
    logic [SLICES*BITS-1:0] thresholds;
    int                     cycle = 0;

    quantizer_model #(.BITS(BITS), .SLICES(SLICES)) model (.vin, .clk, .thresholds, .code);

    equalizer #(.WIDTH(BITS), .SLICES(SLICES)) equalization (
        .clk(clk_eq), .rst_n, .train, .load, .load_index, .load_code, .code, .thresholds
    );

    // Running averages inside the equalizer
    logic [BITS+FRACTION-1:0] average [1:SLICES];
    for (genvar k = 1; k <= SLICES; k++) begin : probe
        always @* average[k] = equalization.slice[k].average;
    end

    // Clocks as in the entropy bench, CLK_EQ 0.35 ns after every fourth CLK edge
    always #(PERIOD / 2) clk = !clk;

    always @(posedge clk) begin
        clk_eq <= #(EQ_DELAY) (cycle % 4 < 2);
        cycle <= cycle + 1;
    end

    // Random streams and input shapes

    int    seed = 5;
    int    state;
    string shape = "gaussian";
    real   centre = 0.0;

    function automatic real uniform();
        return ($unsigned($random(state)) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    function automatic int pick(int count);
        return $rtoi(uniform() * count);
    endfunction

    function automatic real sample();
        if (shape == "uniform")
            return -0.4 + 0.8 * uniform();
        if (shape == "gaussian")
            return 0.132 * gaussian();
        if (shape == "exponential")
            return -0.4 - 0.160 * $ln(uniform());
        if (shape == "bimodal")
            return (uniform() < 0.5 ? -0.2 : 0.2) + 0.040 * gaussian();
        if (shape == "narrow")
            return centre + 0.050 * gaussian();
        return shape == "low" ? -1.0 : 1.0;
    endfunction

    always @(negedge clk)
        vin = sample();

    // Counts

    int    checks = 0;
    int    failures = 0;
    string phase = "";
    int    phase_checks, phase_failures, phase_cycles;
    int    phase_loads, phase_holds, phase_resets, floor_hits, ceiling_hits;

    task automatic verify(bit condition, string text);
        checks++;
        phase_checks++;
        if (!condition) begin
            failures++;
            phase_failures++;
            if (failures <= PRINTED)
                $display("miss at %0.2f ns, %s: %s", $realtime, phase, text);
            else if (failures == PRINTED + 1)
                $display("further misses are counted but not printed");
        end
    endtask

    function automatic int threshold(int k);
        return int'(thresholds[k*BITS-1 -: BITS]);
    endfunction

    // Reference model, written from the rules of the logic

    int reference_code    [1:SLICES];
    int reference_average [1:SLICES];
    int reference_updates [1:SLICES];
    bit reference_pending [1:SLICES];
    bit reference_train;

    task automatic reference_reset();
        for (int k = 1; k <= SLICES; k++) begin
            reference_code[k] = 4 * k;
            reference_average[k] = 4 * k * ONE;
            reference_updates[k] = 0;
            reference_pending[k] = 1'b0;
        end
        reference_train = 1'b0;
    endtask

    // Tk adapts on the codes of its own partition, k - span to k + span - 1
    function automatic bit decides(int k, int sampled);
        int span = k & -k;
        return sampled >= k - span && sampled < k + span;
    endfunction

    function automatic int gear(int updates);
        int g = 0;
        while (g < GEAR_CAP && 2 ** (g + 1) <= updates)
            g++;
        return g;
    endfunction

    function automatic int nearest(int average);
        int value = $rtoi($floor(average / real'(ONE) + 0.5));
        return value > TOP ? TOP : value;
    endfunction

    // Move one code toward the decision; the average follows on the next edge
    task automatic advance(int k, bit up);
        int target = reference_code[k] + (up ? 1 : -1);

        if (target < 0) begin
            target = 0;
            floor_hits++;
        end
        if (target > TOP) begin
            target = TOP;
            ceiling_hits++;
        end
        reference_code[k] = target;
        reference_pending[k] = 1'b1;
    endtask

    // Average of the code that the previous edge's update set, with the geared weight
    task automatic follow(int k);
        int  g, difference;
        real half;

        reference_updates[k]++;
        g = gear(reference_updates[k]);
        difference = reference_code[k] * ONE - reference_average[k];
        half = g > 0 ? 2.0 ** (g - 1) : 0.0;
        reference_average[k] += $rtoi($floor((difference + half) / 2.0 ** g));
    endtask

    task automatic reference_edge(int sampled, bit training, bit loading, int index, int value);
        bit falling = reference_train && !training;
        for (int k = 1; k <= SLICES; k++) begin
            int earlier = reference_average[k];
            if (loading && index == k) begin
                reference_code[k] = value;
                reference_average[k] = value * ONE;
                reference_updates[k] = 0;
                reference_pending[k] = 1'b0;
                continue;
            end
            if (reference_pending[k])
                follow(k);
            reference_pending[k] = 1'b0;
            if (falling)
                reference_code[k] = nearest(earlier);
            else if (training && !loading && decides(k, sampled))
                advance(k, sampled >= k);
        end
        phase_loads += loading;
        phase_holds += falling;
        reference_train = training;
    endtask

    // Copy each field before $isunknown, which Icarus 13 gets wrong on a part-select with a variable base
    task automatic compare(string moment);
        logic [BITS-1:0]  found;
        logic [BITS+FRACTION-1:0] found_average;
        for (int k = 1; k <= SLICES; k++) begin
            found = thresholds[k*BITS-1 -: BITS];
            found_average = average[k];
            verify(!$isunknown(found) && int'(found) == reference_code[k],
                   $sformatf("%s, T%0d is %0d, expected %0d", moment, k, found, reference_code[k]));
            verify(!$isunknown(found_average) && int'(found_average) == reference_average[k],
                   $sformatf("%s, average of T%0d is %0d/4096, expected %0d/4096", moment, k, found_average,
                             reference_average[k]));
        end
    endtask

    // Step the reference on every CLK_EQ edge out of reset, then compare once the flops settle
    // The first two edges after reset is released only move the equalizer's reset synchronizer
    int released = 0;

    always @(posedge clk_eq) begin
        string moment;
        moment = "in reset";
        phase_cycles++;
        if (rst_n === 1'b1 && released < 2) begin
            moment = "reset release";
            released++;
        end else if (rst_n === 1'b1) begin
            moment = load ? "load" : reference_train && !train ? "hold" : train ? "update" : "idle";
            if (train && !load)
                verify(!$isunknown(code), "code unknown while training");
            reference_edge(int'(code), train, load, int'(load_index), int'(load_code));
        end
        #(SETTLE) compare(moment);
    end

    always @(negedge rst_n) begin
        released = 0;
        reference_reset();
        phase_resets++;
        #(0.1) compare("reset asserted");
    end

    // Phases

    task automatic finish_phase();
        if (phase != "")
            $display("phase %s: %0d cycles, %0d checks, %0d failures, %0d loads, %0d holds, %0d resets, %0d updates held at 0 and %0d at %0d",
                     phase, phase_cycles, phase_checks, phase_failures, phase_loads, phase_holds, phase_resets,
                     floor_hits, ceiling_hits, TOP);
    endtask

    task automatic begin_phase(string name, string input_shape);
        finish_phase();
        phase = name;
        shape = input_shape;
        phase_checks = 0;
        phase_failures = 0;
        phase_cycles = 0;
        phase_loads = 0;
        phase_holds = 0;
        phase_resets = 0;
        floor_hits = 0;
        ceiling_hits = 0;
    endtask

    // Clock a number of cycles, with random loads and TRAIN toggles set as CLK_EQ falls.
    // Index 0 comes up now and then, which writes no threshold but still stops training.
    task automatic run(int count, real load_chance = 0.0, real toggle_chance = 0.0);
        repeat (count) begin
            @(negedge clk_eq);
            load = 1'b0;
            if (uniform() < load_chance) begin
                load = 1'b1;
                load_index = LEVELS'(pick(SLICES + 1));
                load_code = BITS'(pick(TOP + 1));
            end
            if (uniform() < toggle_chance)
                train = !train;
        end
    endtask

    // Assert reset between clock edges, hold it for a few cycles and release it as CLK_EQ falls
    task automatic reset_between_edges();
        real delay = uniform() < 0.5 ? 0.5 + 9.0 * uniform() : 10.5 + 9.0 * uniform();
        int  length = 1 + pick(3);
        #(delay) rst_n = 1'b0;
        repeat (length) @(negedge clk_eq);
        rst_n = 1'b1;
    endtask

    task automatic load_now(int index, int value);
        load = 1'b1;
        load_index = LEVELS'(index);
        load_code = BITS'(value);
    endtask

    // The loaded code must stay for a few cycles with TRAIN low
    task automatic stays(int k, int value, string label);
        for (int n = 0; n < 5; n++) begin
            if (n > 0)
                @(negedge clk_eq);
            verify(threshold(k) == value, $sformatf("sequence %s, T%0d loaded with %0d is %0d with TRAIN low",
                                                    label, k, value, threshold(k)));
        end
    endtask

    initial begin
        int  value, held, lowest, highest, total;
        real dither;

        void'($value$plusargs("seed=%d", seed));
        state = seed ^ 32'h2545f491;
        reference_reset();

        // Reset, then a few idle cycles at the uniform codes
        begin_phase("reset", "gaussian");
        #1 rst_n = 1'b0;
        repeat (3) @(negedge clk_eq);
        rst_n = 1'b1;
        run(8);

        // Train on the model's codes from the uniform codes
        begin_phase("uniform", "uniform");
        train = 1'b1;
        run(1500);
        begin_phase("gaussian", "gaussian");
        run(1500);
        begin_phase("exponential", "exponential");
        run(1500);
        begin_phase("bimodal", "bimodal");
        run(1500);

        // Drive the trained thresholds into both ends
        begin_phase("saturation at 0", "low");
        run(200);
        begin_phase("saturation at 31", "high");
        run(200);

        // Loads at random times
        begin_phase("loads while training", "gaussian");
        run(2000, 0.15);
        begin_phase("loads while idle", "uniform");
        train = 1'b0;
        run(300, 0.3);

        // TRAIN toggled at random with loads
        begin_phase("train toggled", "exponential");
        run(3000, 0.05, 0.2);

        // Resets between clock edges in the middle of a run
        begin_phase("resets", "gaussian");
        train = 1'b1;
        repeat (12) begin
            run(20 + pick(100), 0.05, 0.05);
            reset_between_edges();
        end
        run(50);

        // Sequence (a): load T4 = 5, train 256 updates about the code-16 threshold, drop TRAIN.
        // The centre of the dither is the mean of T4 after updates 129 to 256.
        begin_phase("sequence a", "narrow");
        centre = model.level[4][16];
        train = 1'b0;
        load_now(4, 5);
        @(negedge clk_eq);
        load = 1'b0;
        train = 1'b1;
        total = 0;
        lowest = TOP;
        highest = 0;
        for (int n = 1; n <= 256; n++) begin
            @(negedge clk_eq);
            if (n > 128) begin
                total += threshold(4);
                lowest = threshold(4) < lowest ? threshold(4) : lowest;
                highest = threshold(4) > highest ? threshold(4) : highest;
            end
        end
        train = 1'b0;
        @(negedge clk_eq);
        held = threshold(4);
        dither = total / 128.0;
        $display("sequence a: T4 loaded with 5 and trained for 256 updates with the input's median at %.2f mV holds %0d",
                 centre * 1e3, held);
        $display("sequence a: T4 dithered over %0d to %0d after update 128, mean %.3f, running average %.3f",
                 lowest, highest, dither, average[4] / real'(ONE));
        verify(held >= dither - 1.0 && held <= dither + 1.0,
               $sformatf("sequence a, T4 holds %0d, more than one code from its dither centre %.3f", held, dither));
        stays(4, held, "a");

        // Sequence (b): load with TRAIN high, then drop TRAIN on the next cycle or on the same one
        begin_phase("sequence b", "gaussian");
        train = 1'b1;
        run(50);
        for (int k = 1; k <= SLICES; k++) begin
            run(10 + pick(20));
            value = pick(TOP + 1);
            load_now(k, value);
            @(negedge clk_eq);
            load = 1'b0;
            train = 1'b0;
            stays(k, value, "b, TRAIN dropped after the load");
            train = 1'b1;

            run(10 + pick(20));
            value = pick(TOP + 1);
            load_now(k, value);
            train = 1'b0;
            @(negedge clk_eq);
            load = 1'b0;
            stays(k, value, "b, TRAIN dropped with the load");
            train = 1'b1;
        end
        run(20);

        finish_phase();
        $display("logic_tb: checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
