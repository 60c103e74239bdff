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
        logic [AVERAGE_WIDTH-1:0]      next_average;
        logic [AVERAGE_WIDTH-1:0]      quotient;
        logic [AVERAGE_WIDTH-1:0]      share;
        logic [GEAR_MAX-1:0]           remainder;
        logic                          above_half;
        logic [COUNT_WIDTH-1:0]        updates;
        logic [COUNT_WIDTH-1:0]        next_updates;
        logic [GEAR_WIDTH-1:0]         gear;
        logic [WIDTH:0]                rounded;
        logic                          selected;
        logic                          loaded;
        logic                          update;
        logic                          rise;
        logic                          fall;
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

        // Select by the code last, after every other choice is made. The select is written as
        // and-or terms, because synthesis moves a multiplexer of plus and minus ahead of one
        // shared adder, which puts the late code in front of the carry chain.
        assign unmoved = loaded ? load_code : hold ? held : threshold;
        assign rise    = update && code[BIT];
        assign fall    = update && !code[BIT];

        always_ff @(posedge clk or negedge reset_n)
            if (!reset_n)
                threshold <= UNIFORM;
            else
                threshold <= ({WIDTH{!update}} & unmoved) | ({WIDTH{rise}} & plus) | ({WIDTH{fall}} & minus);

        // Geared weight 2^-gear: 1 on the first update, halved each time the update count doubles.
        // The gear of the next step is kept in a register, off the path of the average.
        assign next_updates = updates == COUNT_MAX ? updates : updates + 1'b1;

        // Rounded step: average + round((code - average) 2^-gear), half up, equals
        // average - floor(average 2^-gear) - [remainder above half] + code 2^(FRACTION - gear),
        // because the code has no fraction bits. The terms sum in one carry-save adder, where
        // three adders in a row missed the slow corner.
        assign quotient     = average >> gear;
        assign remainder    = GEAR_MAX'(average) & GEAR_MAX'((1 << gear) - 1);
        assign above_half   = gear != 0 && remainder > (GEAR_MAX'(1) << (gear - 1));
        assign share        = {threshold, FRACTION'(0)} >> gear;
        assign next_average = average - quotient + share - AVERAGE_WIDTH'(above_half);

        // The average follows its code one edge after each update, so that no adder hangs on the
        // late code input. A hold in that edge rounds the average from before the last update.
        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                average   <= {UNIFORM, FRACTION'(0)};
                updates   <= '0;
                gear      <= '0;
                averaging <= 1'b0;
            end else if (loaded) begin
                average   <= {load_code, FRACTION'(0)};
                updates   <= '0;
                gear      <= '0;
                averaging <= 1'b0;
            end else begin
                if (averaging) begin
                    average <= next_average;
                    updates <= next_updates;
                    gear    <= GEAR_WIDTH'(highest_bit(next_updates + 1'b1));
                end
                averaging <= update;
            end
        end

        assign thresholds[k*WIDTH-1 -: WIDTH] = threshold;
    end

endmodule
