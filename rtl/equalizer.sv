// Threshold equalization logic

module equalizer #(
    parameter int WIDTH    = 5,
    parameter int SLICES   = 7,
    parameter int FRACTION = 12,
    parameter int GEAR_MAX = 8,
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
    localparam int AVERAGE_WIDTH = WIDTH + FRACTION;
    localparam int COUNT_WIDTH   = GEAR_MAX + 1;
    localparam int GEAR_WIDTH    = $clog2(GEAR_MAX + 1);
    localparam logic [COUNT_WIDTH-1:0] COUNT_MAX = COUNT_WIDTH'(2 ** GEAR_MAX);

    // Count trailing zeros, which give the tree level of a threshold
    function automatic int trailing_zeros(int value);
        int count = 0;
        while (value % 2 == 0 && count < LEVELS) begin
            value = value / 2;
            count++;
        end
        return count;
    endfunction

    // Index of the highest set bit, 0 for a count of 0 or 1
    function automatic int unsigned highest_bit(logic [COUNT_WIDTH-1:0] value);
        highest_bit = 0;
        for (int i = 1; i < COUNT_WIDTH; i++)
            if (value[i])
                highest_bit = i;
    endfunction

    // The hold acts on the clock edge that first sees TRAIN low
    logic trained;
    logic hold;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            trained <= 1'b0;
        else
            trained <= train;

    assign hold = trained && !train;

    for (genvar k = 1; k <= SLICES; k++) begin : slice
        localparam int BIT = trailing_zeros(k);
        localparam logic [WIDTH-1:0] UNIFORM = WIDTH'(k * (2 ** WIDTH) / (SLICES + 1));

        logic [WIDTH-1:0]             threshold;
        logic [WIDTH-1:0]             next_threshold;
        logic [AVERAGE_WIDTH-1:0]     average;
        logic [COUNT_WIDTH-1:0]       updates;
        logic [COUNT_WIDTH-1:0]       next_updates;
        logic signed [AVERAGE_WIDTH:0] difference;
        logic signed [AVERAGE_WIDTH:0] step;
        logic [WIDTH:0]               rounded;
        logic                         selected;
        logic                         loaded;
        logic                         update;
        logic                         up;
        logic [GEAR_WIDTH-1:0]        gear;

        // Tk adapts on the partition it decides: the code bits above its own bit match k
        assign selected = (code >> (BIT + 1)) == LEVELS'(k >> (BIT + 1));
        assign up       = code[BIT];
        assign loaded   = load && load_index == LEVELS'(k);
        assign update   = train && !load && selected;

        // Move one code toward the decision, saturating at both ends
        always_comb begin
            next_threshold = threshold;
            if (up && threshold != CODE_MAX)
                next_threshold = threshold + 1'b1;
            else if (!up && threshold != '0)
                next_threshold = threshold - 1'b1;
        end

        // Geared weight: 1 on the first update, halved each time the update count doubles.
        // Rounding the shift keeps the average from settling a fraction below a held code.
        assign next_updates = updates == COUNT_MAX ? updates : updates + 1'b1;
        assign gear         = GEAR_WIDTH'(highest_bit(next_updates));
        assign difference   = $signed({1'b0, next_threshold, FRACTION'(0)}) - $signed({1'b0, average});
        assign step         = gear == 0 ? difference
                                        : (difference + $signed((AVERAGE_WIDTH + 1)'(1) <<< (gear - 1))) >>> gear;

        // Round the average to the nearest code
        assign rounded = (WIDTH + 1)'((average + (AVERAGE_WIDTH'(1) << (FRACTION - 1))) >> FRACTION);

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                threshold <= UNIFORM;
                average   <= {UNIFORM, FRACTION'(0)};
                updates   <= '0;
            end else if (loaded) begin
                threshold <= load_code;
                average   <= {load_code, FRACTION'(0)};
                updates   <= '0;
            end else if (hold) begin
                threshold <= rounded > CODE_MAX ? CODE_MAX : rounded[WIDTH-1:0];
            end else if (update) begin
                threshold <= next_threshold;
                average   <= AVERAGE_WIDTH'($signed({1'b0, average}) + step);
                updates   <= next_updates;
            end
        end

        assign thresholds[k*WIDTH-1 -: WIDTH] = threshold;
    end

endmodule
