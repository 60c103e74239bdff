// Threshold equalization logic

module equalizer #(
    parameter int WIDTH  = 5,
    parameter int SLICES = 7,
    localparam int LEVELS = $clog2(SLICES + 1)
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    train,
    input  logic                    load,
    input  logic [LEVELS-1:0]       load_index,
    input  logic [WIDTH-1:0]        load_code,
    input  logic [LEVELS-1:0]       code,
    output logic [SLICES*WIDTH-1:0] thresholds
);

    localparam logic [WIDTH-1:0] CODE_MAX = '1;

    // Count trailing zeros, which give the tree level of a threshold
    function automatic int trailing_zeros(int value);
        int count = 0;
        while (value % 2 == 0 && count < LEVELS) begin
            value = value / 2;
            count++;
        end
        return count;
    endfunction

    for (genvar k = 1; k <= SLICES; k++) begin : slice
        localparam int BIT = trailing_zeros(k);
        localparam logic [WIDTH-1:0] UNIFORM = WIDTH'(k * (2 ** WIDTH) / (SLICES + 1));

        logic [WIDTH-1:0] threshold;
        logic             selected;
        logic             up;

        // Tk adapts on the partition it decides: the code bits above its own bit match k
        assign selected = (code >> (BIT + 1)) == LEVELS'(k >> (BIT + 1));
        assign up       = code[BIT];

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                threshold <= UNIFORM;
            end else if (load) begin
                if (load_index == LEVELS'(k))
                    threshold <= load_code;
            end else if (train && selected) begin
                if (up && threshold != CODE_MAX)
                    threshold <= threshold + 1'b1;
                else if (!up && threshold != '0)
                    threshold <= threshold - 1'b1;
            end
        end

        assign thresholds[k*WIDTH-1 -: WIDTH] = threshold;
    end

endmodule
