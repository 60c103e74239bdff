// Thresholds of the bank model
`timescale 1ns / 1ps

module model_thresholds_tb;

    localparam int BITS   = 5;
    localparam int SLICES = 7;

    real                    vin = 0.0;
    logic                   clk = 1'b0;
    logic [SLICES*BITS-1:0] thresholds = '0;
    logic [2:0]             code;

    quantizer_model #(.BITS(BITS), .SLICES(SLICES)) model (.vin, .clk, .thresholds, .code);

    initial begin
        wait (model.ready);
        for (int k = 1; k <= SLICES; k++)
            for (int c = 0; c < 2 ** BITS; c++)
                $display("threshold %0d %0d %.9f", k, c, model.threshold(k, c));
        $finish;
    end

endmodule
