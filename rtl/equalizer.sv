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

    // Synchronize the release of reset, so that every register leaves reset on the same edge.
    // Reset still asserts at once, and the first two edges after release only move the synchronizer.
    logic [1:0] release_stages;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_stages <= '0;
        else
            release_stages <= {release_stages[0], 1'b1};

    assign reset_n = release_stages[1];

    // The hold acts on the clock edge that first sees TRAIN low
    logic trained;
    logic hold;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            trained <= 1'b0;
        else
            trained <= train;

    assign hold = trained && !train;

    for (genvar k = 1; k <= SLICES; k++) begin : slice
        localparam int BIT = trailing_zeros(k);
        localparam logic [WIDTH-1:0] UNIFORM = WIDTH'(k * (2 ** WIDTH) / (SLICES + 1));

        logic [WIDTH-1:0]              threshold;
        logic [WIDTH-1:0]              plus;
        logic [WIDTH-1:0]              minus;
        logic [WIDTH-1:0]              held;
        logic [WIDTH-1:0]              unmoved;
        logic [AVERAGE_WIDTH-1:0]      average;
        logic [COUNT_WIDTH-1:0]        updates;
        logic [COUNT_WIDTH-1:0]        next_updates;
        logic signed [AVERAGE_WIDTH:0] difference;
        logic signed [AVERAGE_WIDTH:0] step;
        logic [WIDTH:0]                rounded;
        logic [GEAR_WIDTH-1:0]         gear;
        logic                          selected;
        logic                          loaded;
        logic                          update;
        logic                          averaging;

        // Tk adapts on the partition it decides: the code bits above its own bit match k
        assign selected = (code >> (BIT + 1)) == LEVELS'(k >> (BIT + 1));
        assign loaded   = load && load_index == LEVELS'(k);
        assign update   = train && !load && selected;

        // Both neighbours come from the register alone, because the code arrives late in the period
        assign plus  = threshold == CODE_MAX ? threshold : threshold + 1'b1;
        assign minus = threshold == '0 ? threshold : threshold - 1'b1;

        // Round the average to the nearest code
        assign rounded = (WIDTH + 1)'((average + (AVERAGE_WIDTH'(1) << (FRACTION - 1))) >> FRACTION);
        assign held    = rounded > CODE_MAX ? CODE_MAX : rounded[WIDTH-1:0];

        // Select by the code last, after every other choice is made
        assign unmoved = loaded ? load_code : hold ? held : threshold;

        always_ff @(posedge clk or negedge reset_n)
            if (!reset_n)
                threshold <= UNIFORM;
            else
                threshold <= !update ? unmoved : code[BIT] ? plus : minus;

        // Geared weight: 1 on the first update, halved each time the update count doubles.
        // Rounding the shift keeps the average from settling a fraction below a held code.
        assign next_updates = updates == COUNT_MAX ? updates : updates + 1'b1;
        assign gear         = GEAR_WIDTH'(highest_bit(next_updates));
        assign difference   = $signed({1'b0, threshold, FRACTION'(0)}) - $signed({1'b0, average});
        assign step         = gear == 0 ? difference
                                        : (difference + $signed((AVERAGE_WIDTH + 1)'(1) <<< (gear - 1))) >>> gear;

        // The average follows its code one edge after each update, so that no adder hangs on the
        // late code input. A hold in that edge rounds the average from before the last update.
        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                average   <= {UNIFORM, FRACTION'(0)};
                updates   <= '0;
                averaging <= 1'b0;
            end else if (loaded) begin
                average   <= {load_code, FRACTION'(0)};
                updates   <= '0;
                averaging <= 1'b0;
            end else begin
                if (averaging) begin
                    average <= AVERAGE_WIDTH'($signed({1'b0, average}) + step);
                    updates <= next_updates;
                end
                averaging <= update;
            end
        end

        assign thresholds[k*WIDTH-1 -: WIDTH] = threshold;
    end

endmodule
