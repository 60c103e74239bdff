// Comparator bank model
`timescale 1ns / 1ps

module quantizer_model #(
    parameter int BITS   = 5,
    parameter int SLICES = 7,
    localparam int LEVELS = $clog2(SLICES + 1)
) (
    input  var real                 vin,
    input  logic                    clk,
    input  logic [SLICES*BITS-1:0]  thresholds,
    output logic [LEVELS-1:0]       code
);

    real offset [1:SLICES];
    real weight [1:SLICES][0:BITS-1];
    real gain   [1:SLICES];
    real cubic  [1:SLICES];
    real noise  [1:SLICES];
    real delay  [1:SLICES];
    real level  [1:SLICES][0:2**BITS-1];

    logic [SLICES:1] q;
    bit              ready = 1'b0;
    int              state = 1;

    // Threshold of slice k at a code, in volts about VCM
    function automatic real threshold(int k, int code);
        real x = 0.0;
        for (int i = 0; i < BITS; i++)
            if (code[i])
                x += weight[k][i];
        x -= weight[k][BITS-1];
        return offset[k] + gain[k] * x + cubic[k] * x * x * x;
    endfunction

    function automatic real uniform();
        return ($unsigned($random(state)) + 0.5) / 4294967296.0;
    endfunction

    // Box-Muller, one draw per call
    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    // Walk the binary-search tree from the middle slice
    function automatic logic [LEVELS-1:0] encode(logic [SLICES:1] decisions);
        int node = (SLICES + 1) / 2;
        for (int level = LEVELS - 1; level >= 0; level--) begin
            encode[level] = decisions[node];
            if (level > 0)
                node = decisions[node] ? node + 2 ** (level - 1) : node - 2 ** (level - 1);
        end
    endfunction

    // Decide on each rising edge, with the outputs after each slice's delay
    // The thresholds of every code are tabulated once the file is read, which saves about a
    // quarter of the run time.
    always @(posedge clk)
        for (int k = 1; k <= SLICES; k++)
            q[k] <= #(delay[k] * 1e9)
                (vin + noise[k] * gaussian() > level[k][thresholds[k*BITS-1 -: BITS]]);

    assign code = encode(q);

    // Parameter file

    string path, words[$];
    int    line_number = 0;

    function automatic void fail(string message);
        $display("quantizer_model: error: %s", message);
        $fatal(1);
    endfunction

    function automatic void fail_line(string message);
        fail($sformatf("%s line %0d: %s", path, line_number, message));
    endfunction

    function automatic void split(string line);
        string word = "";
        words.delete();
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
                if (word.len() > 0)
                    words.push_back(word);
                word = "";
            end else begin
                word = {word, line.substr(i, i)};
            end
        end
        if (word.len() > 0)
            words.push_back(word);
    endfunction

    // Take the whole word, so that trailing characters fail
    function automatic real number(string word);
        string rest;
        real   value;
        bit    digits = 1'b0;
        for (int i = 0; i < word.len(); i++) begin
            if (word[i] >= "0" && word[i] <= "9")
                digits = 1'b1;
            else if (word[i] != "." && word[i] != "e" && word[i] != "E" && word[i] != "+" && word[i] != "-")
                fail_line($sformatf("garbled number %s", word));
        end
        if (!digits || $sscanf(word, "%f%s", value, rest) != 1)
            fail_line($sformatf("garbled number %s", word));
        return value;
    endfunction

    function automatic int count(string word);
        int value;
        for (int i = 0; i < word.len(); i++)
            if (word[i] < "0" || word[i] > "9")
                fail_line($sformatf("garbled count %s", word));
        if ($sscanf(word, "%d", value) != 1)
            fail_line($sformatf("garbled count %s", word));
        return value;
    endfunction

    function automatic void read_slice(int k);
        if (words.size() != BITS + 7)
            fail_line($sformatf("slice line needs %0d numbers, has %0d", BITS + 5, words.size() - 2));
        offset[k] = number(words[2]);
        for (int i = 0; i < BITS; i++)
            weight[k][i] = number(words[3 + i]);
        gain[k]  = number(words[BITS + 3]);
        cubic[k] = number(words[BITS + 4]);
        noise[k] = number(words[BITS + 5]);
        delay[k] = number(words[BITS + 6]);
        if (!(gain[k] > 0.0))
            fail_line($sformatf("gain %g is not positive", gain[k]));
        if (noise[k] < 0.0)
            fail_line($sformatf("noise %g is negative", noise[k]));
        if (delay[k] < 0.0)
            fail_line($sformatf("delay %g is negative", delay[k]));
    endfunction

    initial begin
        string line;
        int    file, value, bits, slices, done;

        bits = 0;
        slices = 0;
        done = 0;
        void'($value$plusargs("seed=%d", state));
        if (!$value$plusargs("parameters=%s", path))
            fail("no +parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            fail($sformatf("cannot open %s", path));

        while ($fgets(line, file)) begin
            line_number++;
            split(line);
            if (words.size() == 0 || words[0].substr(0, 0) == "#")
                continue;
            if (words[0] != "slice" && words.size() != 2)
                fail_line($sformatf("%s needs one value", words[0]));

            if (words[0] == "bits") begin
                bits = count(words[1]);
                if (bits != BITS)
                    fail_line($sformatf("bits %0d, the model has %0d", bits, BITS));
            end else if (words[0] == "slices") begin
                slices = count(words[1]);
                if (slices != SLICES)
                    fail_line($sformatf("slices %0d, the model has %0d", slices, SLICES));
            end else if (words[0] == "slice") begin
                if (words.size() < 2)
                    fail_line("slice without a number");
                value = count(words[1]);
                if (value != done + 1)
                    fail_line($sformatf("slice %0d where slice %0d is due", value, done + 1));
                if (value > SLICES)
                    fail_line($sformatf("slice %0d, the model has %0d", value, SLICES));
                read_slice(value);
                done = value;
            end else begin
                fail_line($sformatf("unknown keyword %s", words[0]));
            end
        end
        $fclose(file);

        if (bits == 0 || slices == 0)
            fail($sformatf("%s has no bits or no slices line", path));
        if (done != SLICES)
            fail($sformatf("%s has %0d slice lines, the model has %0d", path, done, SLICES));

        // Tabulate every threshold
        for (int k = 1; k <= SLICES; k++)
            for (int c = 0; c < 2 ** BITS; c++)
                level[k][c] = threshold(k, c);
        ready = 1'b1;
    end

endmodule
