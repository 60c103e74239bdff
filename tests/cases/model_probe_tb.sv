// Codes and output timing of the bank model
`timescale 1ns / 1ps

module model_probe_tb;

    localparam int  BITS   = 5;
    localparam int  SLICES = 7;
    localparam real PERIOD = 5.0;

    real                    vin = 0.0;
    logic                   clk = 1'b0;
    logic [SLICES*BITS-1:0] thresholds;
    logic [2:0]             code;
    real                    inputs [0:11] = '{-0.6, 0.6, -0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35, 1.0, -1.0};

    quantizer_model #(.BITS(BITS), .SLICES(SLICES)) model (.vin, .clk, .thresholds, .code);

    // Program the uniform codes 4, 8, ..., 28
    for (genvar k = 1; k <= SLICES; k++)
        assign thresholds[k*BITS-1 -: BITS] = BITS'(4 * k);

    always @(posedge clk)
        $display("edge %.3f", $realtime);

    always @(code)
        $display("change %.3f %0d", $realtime, code);

    // Step the input as CLK falls and read each code before the next input
    initial begin
        foreach (inputs[i]) begin
            vin = inputs[i];
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            $display("code %.3f %0d", vin, code);
        end
        $finish;
    end

endmodule
