// Equalizer wrapper for ngspice d_cosim
`timescale 1ns / 1ps

// The Icarus shim of d_cosim carries at most 32 bits in one port, so each
// threshold gets its own output port. d_cosim joins the ports in order into
// its single output vector, and an ascending range puts bit 0 first.
module equalizer_cosim #(
    parameter real CLOCK_TO_OUTPUT = 0.5
) (
    input  logic [0:14] inputs,
    output logic [0:4]  threshold_1,
    output logic [0:4]  threshold_2,
    output logic [0:4]  threshold_3,
    output logic [0:4]  threshold_4,
    output logic [0:4]  threshold_5,
    output logic [0:4]  threshold_6,
    output logic [0:4]  threshold_7
);

    logic        clk;
    logic        rst_n;
    logic        train;
    logic        load;
    logic [2:0]  load_index;
    logic [4:0]  load_code;
    logic [2:0]  code;
    logic [34:0] thresholds;

    // Unpack the input vector, least significant bit first in each field
    assign clk   = inputs[0];
    assign rst_n = inputs[1];
    assign train = inputs[2];
    assign load  = inputs[3];
    for (genvar i = 0; i < 3; i++) begin : index_bits
        assign load_index[i] = inputs[4 + i];
        assign code[i]       = inputs[12 + i];
    end
    for (genvar i = 0; i < 5; i++) begin : code_bits
        assign load_code[i] = inputs[7 + i];
    end

    equalizer dut (
        .clk,
        .rst_n,
        .train,
        .load,
        .load_index,
        .load_code,
        .code,
        .thresholds
    );

    // Delay the outputs by the flops' clock-to-output time
    for (genvar i = 0; i < 5; i++) begin : output_bits
        assign #(CLOCK_TO_OUTPUT) threshold_1[i] = thresholds[i];
        assign #(CLOCK_TO_OUTPUT) threshold_2[i] = thresholds[5 + i];
        assign #(CLOCK_TO_OUTPUT) threshold_3[i] = thresholds[10 + i];
        assign #(CLOCK_TO_OUTPUT) threshold_4[i] = thresholds[15 + i];
        assign #(CLOCK_TO_OUTPUT) threshold_5[i] = thresholds[20 + i];
        assign #(CLOCK_TO_OUTPUT) threshold_6[i] = thresholds[25 + i];
        assign #(CLOCK_TO_OUTPUT) threshold_7[i] = thresholds[30 + i];
    end

endmodule
