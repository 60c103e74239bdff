// Decisions of the bank model at a fixed input
`timescale 1ns / 1ps

module model_noise_tb;

    localparam int BITS   = 5;
    localparam int SLICES = 7;

    real                    vin = 0.0;
    logic                   clk = 1'b0;
    logic [SLICES*BITS-1:0] thresholds;
    logic [2:0]             code;
    int                     count = 1000;
    int                     above = 0;

    quantizer_model #(.BITS(BITS), .SLICES(SLICES)) model (.vin, .clk, .thresholds, .code);

    // Program the uniform codes 4, 8, ..., 28
    for (genvar k = 1; k <= SLICES; k++)
        assign thresholds[k*BITS-1 -: BITS] = BITS'(4 * k);

    // Count the conversions that the middle slice decides high
    initial begin
        void'($value$plusargs("level=%f", vin));
        void'($value$plusargs("count=%d", count));
        repeat (count) begin
            #2.5 clk = 1'b1;
            #2.5 clk = 1'b0;
            above += code[2];
        end
        $display("above %0d of %0d at %.6f", above, count, vin);
        $finish;
    end

endmodule
