// ------------------------------------------------------------------------------
// replay_tb.sv  --  controller replay of a cosim pin trace
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module replay_tb;

    localparam int IN_BITS  = 23;
    localparam int OUT_BITS = 25;
    localparam int SHOWN    = 10;

    logic [IN_BITS-1:0]  pins_in  = '0;
    logic [OUT_BITS-1:0] pins_out;

    lasova_ctrl dut (
        .\ref      (pins_in[22]),
        .rst_n     (pins_in[21]),
        .fb        (pins_in[20]),
        .vlow      (pins_in[19]),
        .vhigh     (pins_in[18]),
        .req       (pins_in[17]),
        .ratio     (pins_in[16:14]),
        .fast_mode (pins_in[13]),
        .we        (pins_in[12]),
        .addr      (pins_in[11:8]),
        .wdata     (pins_in[7:0]),
        .band      (pins_out[24:21]),
        .p         (pins_out[20:18]),
        .load      (pins_out[17]),
        .pc_en     (pins_out[16]),
        .cp_en     (pins_out[15]),
        .vset      (pins_out[14]),
        .bias_fast (pins_out[13]),
        .clk_en    (pins_out[12]),
        .lock      (pins_out[11]),
        .lol       (pins_out[10]),
        .busy      (pins_out[9]),
        .cal_fail  (pins_out[8]),
        .rdata     (pins_out[7:0])
    );

    // ------------------------------------------------------------------------------
    // Trace lines
    // ------------------------------------------------------------------------------
    string               path;
    int                  number     = 0;
    longint              now        = 0;
    logic [OUT_BITS-1:0] expected;
    logic [OUT_BITS-1:0] known;
    bit                  pending    = 1'b0;
    bit                  started    = 1'b0;
    int                  inputs     = 0;
    int                  events     = 0;
    int                  mismatches = 0;

    task automatic stop(input string what);
        $display("REPLAY ERROR %s", what);
        $fatal(1, "replay stopped");
    endtask

    function automatic bit blank(input byte c);
        return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    // whitespace-separated words of a line
    task automatic split(input string line, output string words[$]);
        string word = "";
        words.delete();
        for (int i = 0; i < line.len(); i++) begin
            if (blank(line.getc(i))) begin
                if (word.len() > 0)
                    words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(line.getc(i))};
            end
        end
        if (word.len() > 0)
            words.push_back(word);
    endtask

    task automatic parse_time(input string word, output longint value);
        value = 0;
        if (word.len() == 0 || word.len() > 18)
            stop($sformatf("line %0d: bad time '%s'", number, word));
        for (int i = 0; i < word.len(); i++) begin
            if (word.getc(i) < "0" || word.getc(i) > "9")
                stop($sformatf("line %0d: bad time '%s'", number, word));
            value = 10 * value + longint'(word.getc(i)) - 64'd48;
        end
    endtask

    // Bits that are x or z in a recorded output are left out of the comparison.
    task automatic parse_bits(input string word, input int width, input bit unknown_ok,
                              output logic [OUT_BITS-1:0] value, output logic [OUT_BITS-1:0] mask);
        value = '0;
        mask  = '0;
        if (word.len() != width)
            stop($sformatf("line %0d: %0d bits where %0d are expected", number, word.len(), width));
        for (int i = 0; i < width; i++) begin
            byte c = word.getc(width - 1 - i);
            if (c == "0" || c == "1") begin
                value[i] = c == "1";
                mask[i]  = 1'b1;
            end else if (!unknown_ok || (c != "x" && c != "z")) begin
                stop($sformatf("line %0d: bad bit '%s' in '%s'", number, string'(c), word));
            end
        end
    endtask

    // ------------------------------------------------------------------------------
    // Output comparison
    // ------------------------------------------------------------------------------
    // Comparisons start after the first rising edge of ref. Icarus resets the
    // controller at time 0 on the step of rst_n from X to 0, which a two-state
    // replay does not see, so its asynchronous resets act only at that edge.
    task automatic compare();
        if (!pending || !started)
            return;
        pending = 1'b0;
        events++;
        if (((pins_out ^ expected) & known) != '0) begin
            mismatches++;
            if (mismatches <= SHOWN)
                $display("replay mismatch at %0d ps: recorded %b, replayed %b", now, expected, pins_out);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Replay
    // ------------------------------------------------------------------------------
    // The outputs are compared as each new time begins, before its inputs are
    // applied, against the last output recorded at an earlier time: the RTL has
    // no delays, so that is the value it settled to.
    initial begin
        int                  handle;
        string               line;
        string               words[$];
        longint              at;
        logic [OUT_BITS-1:0] value;
        logic [OUT_BITS-1:0] mask;

        if (!$value$plusargs("trace=%s", path))
            stop("no trace given: +trace=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            stop($sformatf("cannot open %s", path));

        while ($fgets(line, handle) != 0) begin
            number++;
            split(line, words);
            if (words.size() == 0)
                stop($sformatf("line %0d is empty", number));
            if (words.size() != 3)
                stop($sformatf("line %0d: %0d words where 3 are expected", number, words.size()));
            parse_time(words[1], at);
            if (at < now)
                stop($sformatf("line %0d: time %0d ps goes back from %0d ps", number, at, now));

            if (at > now) begin
                #(at - now);
                now = at;
                compare();
            end

            if (words[0] == "in") begin
                parse_bits(words[2], IN_BITS, 1'b0, value, mask);
                if (value[22] && !pins_in[22])
                    started = 1'b1;
                pins_in = value[IN_BITS-1:0];
                inputs++;
            end else if (words[0] == "out") begin
                parse_bits(words[2], OUT_BITS, 1'b1, expected, known);
                pending = 1'b1;
            end else begin
                stop($sformatf("line %0d: unknown tag '%s'", number, words[0]));
            end
        end
        $fclose(handle);

        #1;
        now++;
        compare();

        if (inputs == 0 || events == 0)
            stop($sformatf("%s gives %0d input changes and %0d output comparisons", path, inputs, events));
        $display("replay_mismatches = %0d", mismatches);
        $display("replay_events = %0d", events);
        $finish;
    end

endmodule
