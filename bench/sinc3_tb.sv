module sinc3_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam integer RATIO = 128;
    localparam integer TAPS = 3 * RATIO - 2;
    localparam integer MAX_EDGES = 40000;
    localparam integer SHOWN_FAILURES = 10;

    // each of the three registered integrators delays the stream by one clock, and
    // the output register reads the third one before its own edge, so the newest bit
    // in a word is the one sampled LAG clocks before the word's edge
    localparam integer LAG = 3;

    typedef enum {NONE, MODEL_DC, MODEL_SINE, ZEROS, ALTERNATING, ONES} source_t;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        model_rst = 1'b1;
    logic        din = 1'bx;
    logic [21:0] dout;
    logic        dout_valid;
    logic        dc_bit, sine_bit;

    source_t source = NONE;
    longint  kernel [0:TAPS-1];
    logic    history [1:MAX_EDGES];
    integer  edges = 0;
    integer  words = 0;
    integer  words_checked = 0;
    integer  first_words_checked = 0;
    integer  code_words_checked = 0;
    integer  failures = 0;
    integer  unknown_outputs = 0;
    logic    reset_applied = 1'b0;

    // 524288 Hz
    always #953.674 clk = ~clk;

    papsd2_model #(.PARAMS(""), .VIN_DC(0.06)) u_dc (
        .clk(clk), .rst(model_rst), .dout(dc_bit)
    );

    papsd2_model #(.PARAMS(""), .VIN_AMP(0.125), .VIN_FREQ(50.0)) u_sine (
        .clk(clk), .rst(model_rst), .dout(sine_bit)
    );

    sinc3 u_dut (
        .clk(clk), .rst_n(rst_n), .din(din), .dout(dout), .dout_valid(dout_valid)
    );

    // sinc3 kernel, three 128-sample boxes convolved
    function automatic void build_kernel();
        longint box2 [0:2*RATIO-2];
        foreach (box2[i]) box2[i] = 0;
        foreach (kernel[i]) kernel[i] = 0;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++)
                box2[a + b] += 1;
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int c = 0; c < RATIO; c++)
                kernel[i + c] += box2[i];
    endfunction

    // kernel summed over the bits, bits before the release counted as zero, and
    // -1 where a bit is unknown
    function automatic longint kernel_sum(input integer edge_count);
        longint sum = 0;
        integer index;
        for (int n = 0; n < TAPS; n++) begin
            index = edge_count - LAG - n;
            if (index >= 1) begin
                if (history[index] !== 1'b0 && history[index] !== 1'b1)
                    return -1;
                if (history[index])
                    sum += kernel[n];
            end
        end
        return sum;
    endfunction

    function automatic longint choose3(input longint n);
        return (n < 3) ? 0 : n * (n - 1) * (n - 2) / 6;
    endfunction

    // closed-form step response: the kernel's first taps up to and including tap last
    function automatic longint step_response(input longint last);
        longint sum = 0;
        longint sign = 1;
        longint binomial;
        for (int i = 0; i < 4; i++) begin
            binomial = (i == 0 || i == 3) ? 1 : 3;
            if (last - RATIO * i >= 0)
                sum += sign * binomial * choose3(last - RATIO * i + 3);
            sign = -sign;
        end
        return sum;
    endfunction

    // the three codes of an unsigned count, and -1 where a pattern's word still
    // holds bits from before the release
    function automatic longint code_expected(input source_t kind, input integer word);
        case (kind)
            ZEROS:       return 0;
            ONES:        return step_response(RATIO * word - LAG - 1);
            ALTERNATING: return (RATIO * word - LAG - (TAPS - 1) >= 1) ? (1 << 20) : -1;
            default:     return -1;
        endcase
    endfunction

    function automatic logic next_bit(input source_t kind, input integer clock);
        case (kind)
            MODEL_DC:    return dc_bit;
            MODEL_SINE:  return sine_bit;
            ZEROS:       return 1'b0;
            ALTERNATING: return clock[0];
            ONES:        return 1'b1;
            default:     return 1'bx;
        endcase
    endfunction

    task automatic report_failure(input string what);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL %s: %s word %0d (edge %0d)", what, source.name(), words, edges);
    endtask

    // outputs are read on the rising edge, before the edge's own updates land
    always @(posedge clk) begin
        logic   expect_word;
        longint reference;
        longint code;

        // X and Z are found by reduction, because Icarus 13 made $isunknown true
        // for known outputs here once this process had called a task with a
        // string argument
        if (reset_applied && (^{dout, dout_valid}) === 1'bx)
            unknown_outputs++;

        expect_word = rst_n === 1'b1 && edges > 0 && edges % RATIO == 0;
        if (reset_applied && dout_valid !== expect_word)
            report_failure($sformatf("dout_valid = %b, expected %b", dout_valid, expect_word));

        if (expect_word) begin
            words++;
            reference = kernel_sum(edges);
            if (reference < 0)
                report_failure("input bit unknown after release");
            else if (dout !== reference[21:0] || reference >= (1 << 22))
                report_failure($sformatf("dout = %0d, kernel sum %0d", dout, reference));
            words_checked++;
            if (words <= 2)
                first_words_checked++;
            code = code_expected(source, words);
            if (code >= 0) begin
                if (dout !== code[21:0])
                    report_failure($sformatf("dout = %0d, code %0d", dout, code));
                code_words_checked++;
            end
        end

        if (rst_n !== 1'b1) begin
            edges = 0;
            words = 0;
        end else if (edges < MAX_EDGES) begin
            edges++;
            history[edges] = din;
        end else begin
            report_failure("history full");
        end
    end

    // din and rst_n change on the falling edge, half a clock clear of the sampling edge
    task automatic run(input source_t kind, input integer count);
        @(negedge clk);
        rst_n = 1'b0;
        source = NONE;
        din = 1'bx;
        repeat (4) @(negedge clk);
        source = kind;
        din = next_bit(kind, 1);
        rst_n = 1'b1;
        for (int clock = 2; clock <= count * RATIO + 2; clock++) begin
            @(negedge clk);
            din = next_bit(kind, clock);
        end
        if (words != count)
            report_failure($sformatf("%0d words of %0d", words, count));
    endtask

    initial begin
        build_kernel();

        // reset applied from the start with din unknown, after an edge the
        // asynchronous reset can see
        #1;
        rst_n = 1'b0;
        reset_applied = 1'b1;
        repeat (4) @(negedge clk);
        model_rst = 1'b0;
        repeat (4) @(negedge clk);

        run(MODEL_DC, 96);
        run(MODEL_SINE, 256);
        run(ZEROS, 16);
        run(ALTERNATING, 16);
        run(ONES, 16);

        $display("words_checked = %0d", words_checked);
        $display("first_words_checked = %0d", first_words_checked);
        $display("code_words_checked = %0d", code_words_checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
