// Equalized code histogram of the bank model
`timescale 1ns / 1ps

module entropy_tb;

    localparam int  BITS     = 5;
    localparam int  SLICES   = 7;
    localparam int  LEVELS   = $clog2(SLICES + 1);
    localparam real PERIOD   = 5.0;
    localparam real EQ_DELAY = 0.35;
    localparam int  PROGRESS = 16384;

    real                    vin = 0.0;
    logic                   clk = 1'b0;
    logic                   clk_eq = 1'b0;
    logic                   rst_n = 1'b0;
    logic                   train = 1'b0;
    logic                   load = 1'b0;
    logic [LEVELS-1:0]      load_index = '0;
    logic [BITS-1:0]        load_code = '0;
    logic [LEVELS-1:0]      code;
    logic [SLICES*BITS-1:0] thresholds;
    int                     cycle = 0;

    string shape = "uniform";
    int    seed = 1;
    int    state;
    int    adapt = 65536;
    int    judged = 65536;
    int    unequalized = 4096;
    int    holding = 16384;
    int    histogram [0:2**LEVELS-1];
    int    starting [0:2**LEVELS-1];
    int    held [0:2**LEVELS-1];

    quantizer_model #(.BITS(BITS), .SLICES(SLICES)) model (.vin, .clk, .thresholds, .code);

    equalizer #(.WIDTH(BITS), .SLICES(SLICES)) equalization (
        .clk(clk_eq), .rst_n, .train, .load, .load_index, .load_code, .code, .thresholds
    );

    always #(PERIOD / 2) clk = !clk;

    // Raise CLK_EQ 0.35 ns after every fourth CLK edge. The equalizer then takes the code of
    // the previous conversion, as in the hardware, provided that the model's delay is longer.
    always @(posedge clk) begin
        clk_eq <= #(EQ_DELAY) (cycle % 4 < 2);
        cycle <= cycle + 1;
    end

    function automatic real uniform();
        return ($unsigned($random(state)) + 0.5) / 4294967296.0;
    endfunction

    function automatic real sample();
        if (shape == "uniform")
            return -0.4 + 0.8 * uniform();
        if (shape == "gaussian")
            return 0.132 * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
        return -0.4 - 0.160 * $ln(uniform());
    endfunction

    function automatic string codes();
        string text = "";
        for (int k = 1; k <= SLICES; k++)
            text = $sformatf("%s %0d", text, thresholds[k*BITS-1 -: BITS]);
        return text;
    endfunction

    // Step the input as CLK falls
    always @(negedge clk)
        vin = sample();

    initial begin
        string           text;
        int              total;
        logic [BITS-1:0] start [1:SLICES];

        // Read the options
        void'($value$plusargs("shape=%s", shape));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("adapt=%d", adapt));
        void'($value$plusargs("judged=%d", judged));
        void'($value$plusargs("before=%d", unequalized));
        void'($value$plusargs("held=%d", holding));
        if (shape != "uniform" && shape != "gaussian" && shape != "exponential") begin
            $display("entropy_tb: error: unknown shape %s", shape);
            $fatal(1);
        end
        if (adapt < 0 || judged < 1 || unequalized < 0 || holding < 0) begin
            $display("entropy_tb: error: needs adapt >= 0, judged >= 1, before >= 0 and held >= 0");
            $fatal(1);
        end

        // The model draws its noise from the same seed, so this stream starts elsewhere.
        // The start codes are drawn before the first input, so every shape starts alike.
        state = seed ^ 32'h5bd1e995;
        foreach (start[k])
            start[k] = BITS'($rtoi(uniform() * 2 ** BITS));
        foreach (histogram[i]) begin
            histogram[i] = 0;
            starting[i] = 0;
            held[i] = 0;
        end

        // Reset, then load random start codes
        repeat (2) @(negedge clk_eq);
        rst_n = 1'b1;
        repeat (2) @(negedge clk_eq);
        for (int k = 1; k <= SLICES; k++) begin
            @(negedge clk_eq);
            load = 1'b1;
            load_index = LEVELS'(k);
            load_code = start[k];
        end
        @(negedge clk_eq);
        load = 1'b0;
        $display("start_codes%s", codes());

        // Count codes at the start codes, before equalization
        @(posedge clk);
        repeat (unequalized) begin
            @(posedge clk);
            starting[code]++;
        end
        text = "histogram_before";
        foreach (starting[i])
            text = $sformatf("%s %0d", text, starting[i]);
        $display("%s", text);
        train = 1'b1;
        $display("shape %s, seed %0d, %0d conversions of adaptation and %0d judged", shape, seed, adapt, judged);

        // Count each code at the next CLK edge, before the next decision replaces it
        total = adapt + judged;
        @(posedge clk);
        for (int n = 1; n <= total; n++) begin
            @(posedge clk);
            if (n > adapt)
                histogram[code]++;
            if (n % PROGRESS == 0 || n == adapt)
                $display("conversion %0d of %0d, codes%s", n, total, codes());
        end

        $display("final_codes%s", codes());
        text = "histogram";
        foreach (histogram[i])
            text = $sformatf("%s %0d", text, histogram[i]);
        $display("%s", text);

        // Drop TRAIN, so the next CLK_EQ edge loads the rounded averages, then count again
        if (holding > 0) begin
            train = 1'b0;
            @(posedge clk_eq);
            repeat (2) @(posedge clk);
            $display("held_codes%s", codes());
            repeat (holding) begin
                @(posedge clk);
                held[code]++;
            end
            text = "histogram_held";
            foreach (held[i])
                text = $sformatf("%s %0d", text, held[i]);
            $display("%s", text);
        end
        $finish;
    end

endmodule
