// Equalizer replay for the equalize bench
`timescale 1ns / 1ps

// The bench stops at every CLK_EQ edge and calls this program with every code that
// the capture flops have taken so far. It resets the equalizer, clocks it once for
// each code with training on, and writes the threshold bits as an ngspice rawfile,
// which the bench loads to move its threshold sources. The rawfile also gives the
// number of codes replayed, so that the bench can tell a fresh file from a stale one.
module equalizer_replay;

    localparam int WIDTH  = 5;
    localparam int SLICES = 7;

    logic                    clk = 1'b0;
    logic                    rst_n = 1'b0;
    logic [2:0]              code = '0;
    logic [SLICES*WIDTH-1:0] thresholds;

    equalizer #(.WIDTH(WIDTH), .SLICES(SLICES)) dut (
        .clk, .rst_n, .train(1'b1), .load(1'b0), .load_index('0), .load_code('0),
        .code, .thresholds
    );

    string codes_path, raw_path;
    int    codes_file, raw_file, value, count, status;

    initial begin
        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("raw=%s", raw_path)) begin
            $display("equalizer_replay: needs +codes=FILE and +raw=FILE");
            $fatal(1);
        end

        // reset with one clock edge, then two edges for the reset synchronizer
        #1 clk = 1'b1;
        #1 clk = 1'b0;
        rst_n = 1'b1;
        repeat (2) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
        end

        // apply each captured code on its own edge
        count = 0;
        codes_file = $fopen(codes_path, "r");
        if (codes_file != 0) begin
            while (!$feof(codes_file)) begin
                status = $fscanf(codes_file, "%d\n", value);
                if (status != 1) break;
                if (value < 0 || value > 7) begin
                    $display("equalizer_replay: code %0d out of range", value);
                    $fatal(1);
                end
                code = value[2:0];
                #1 clk = 1'b1;
                #1 clk = 1'b0;
                count++;
            end
            $fclose(codes_file);
        end

        // write the bits as an ascii rawfile
        raw_file = $fopen(raw_path, "w");
        $fdisplay(raw_file, "Title: equalizer replay");
        $fdisplay(raw_file, "Date: none");
        $fdisplay(raw_file, "Plotname: thresholds");
        $fdisplay(raw_file, "Flags: real");
        $fdisplay(raw_file, "No. Variables: %0d", SLICES * WIDTH + 1);
        $fdisplay(raw_file, "No. Points: 1");
        $fdisplay(raw_file, "Variables:");
        for (int k = 1; k <= SLICES; k++)
            for (int i = 0; i < WIDTH; i++)
                $fdisplay(raw_file, "\t%0d\tbit%0d_%0d\tnotype", (k - 1) * WIDTH + i, k, i);
        $fdisplay(raw_file, "\t%0d\treplayed\tnotype", SLICES * WIDTH);
        $fdisplay(raw_file, "Values:");
        for (int n = 0; n < SLICES * WIDTH; n++)
            $fdisplay(raw_file, "%s\t%0d", n == 0 ? " 0" : "", thresholds[n]);
        $fdisplay(raw_file, "\t%0d", count);
        $fdisplay(raw_file, "");
        $fclose(raw_file);
        $finish;
    end

endmodule
