// Reset of the equalization logic from unknown inputs
`timescale 1ns / 1ps

module reset_tb;

    localparam int  BITS    = 5;
    localparam int  SLICES  = 7;
    localparam int  LEVELS  = $clog2(SLICES + 1);
    localparam real PERIOD  = 20.0;
    localparam int  COUNTED = 12;

    logic                   clk = 1'bx;
    logic                   rst_n = 1'bx;
    logic                   train = 1'bx;
    logic                   load = 1'bx;
    logic [LEVELS-1:0]      load_index = 'x;
    logic [BITS-1:0]        load_code = 'x;
    logic [LEVELS-1:0]      code = 'x;
    logic [SLICES*BITS-1:0] thresholds;

    int unknown = 0;
    int sampled = 0;
    int codes [4] = '{7, 0, 5, 2};

    equalizer #(.WIDTH(BITS), .SLICES(SLICES)) equalization (
        .clk, .rst_n, .train, .load, .load_index, .load_code, .code, .thresholds
    );

    // Count the output bits that are x or z, once for each cycle
    task automatic count_unknown(int cycle);
        logic [SLICES*BITS-1:0] found;
        int                     bits;
        found = thresholds;
        bits = 0;
        for (int i = 0; i < SLICES * BITS; i++)
            if (found[i] !== 1'b0 && found[i] !== 1'b1)
                bits++;
        unknown += bits;
        sampled += SLICES * BITS;
        $display("cycle %0d: train %b, code %0d, thresholds %b, %0d unknown", cycle, train, code, found, bits);
    endtask

    // Every input, the clock among them, stays x until 40 ns. Reset is asserted at 40 ns with
    // the other inputs still x. At 60 ns the clock starts low and train, load, load_index,
    // load_code and code are driven to 0. Reset is released at 105 ns, mid-way through the
    // clock's low phase. The next 12 cycles are counted: 4 idle, 4 training on known codes
    // and 4 after TRAIN falls, so that a hold exposes any unknown average.
    initial begin
        #40 rst_n = 1'b0;

        #20;
        clk = 1'b0;
        train = 1'b0;
        load = 1'b0;
        load_index = '0;
        load_code = '0;
        code = '0;
        fork
            forever #(PERIOD / 2) clk = !clk;
        join_none

        #45 rst_n = 1'b1;
        for (int cycle = 1; cycle <= COUNTED; cycle++) begin
            train = cycle > 4 && cycle <= 8;
            code = LEVELS'(codes[cycle % 4]);
            @(negedge clk);
            count_unknown(cycle);
        end

        $display("reset_tb: cycles %0d bits %0d unknown_outputs %0d", COUNTED, sampled, unknown);
        $finish;
    end

endmodule
