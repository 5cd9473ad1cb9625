`timescale 1ns / 1ps

module illtrim_cal_tb;

    localparam int BITS = 6;
    localparam int CYCLE_LIMIT = 160;
    localparam int BIAS_CYCLES = 64;
    localparam int HOLD_CYCLES = 8;
    localparam int RESET_CYCLES = 3;

    typedef enum int {
        COMPARATOR_MODEL,
        COMPARATOR_UNKNOWN,
        COMPARATOR_LOW,
        COMPARATOR_HIGH
    } comparator_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp;
    logic       rst_int;
    logic       reverse;
    logic       steer;
    logic       az;
    logic       share;
    logic       strobe;
    logic [5:0] code_rep;
    logic [5:0] code;
    logic       done;

    illtrim_cal dut (.*);

    // model constants, read from the vector file
    logic [63:0] v_ref_bits, period_bits, ratio_bits;
    real         v_ref;
    real         period;
    real         ratio;
    int          fixed_units;
    real         half_period = 0.0;
    real         quarter;

    // one case
    int          kind;
    int          cut;
    logic [63:0] before_r_bits, before_c_bits, before_offset_bits;
    logic [63:0] r_bits, c_bits, offset_bits;
    int          expected;

    comparator_t mode;
    real         r;
    real         unit_c;
    real         offset;

    int    cases = 0;
    int    failures = 0;
    int    strobes = 0;
    string stage = "";

    task automatic fail(input string message);
        failures++;
        $display("FAIL case %0d, %s: %s", cases, stage, message);
    endtask

    // replica and comparator
    function automatic logic decide(input logic [5:0] trial);
        real ramp;
        ramp = v_ref * period / (3.0 * r * ((fixed_units + trial) * unit_c));
        return ramp > ratio * v_ref + offset;
    endfunction

    task automatic set_comparator(input int comparator, input logic [63:0] r_word, c_word, offset_word);
        mode   = comparator_t'(comparator);
        r      = $bitstoreal(r_word);
        unit_c = $bitstoreal(c_word);
        offset = $bitstoreal(offset_word);
        case (mode)
            COMPARATOR_LOW:  cmp = 1'b0;
            COMPARATOR_HIGH: cmp = 1'b1;
            default:         cmp = 1'bx;
        endcase
    endtask

    always @(posedge strobe) begin
        strobes++;
        if (mode == COMPARATOR_MODEL) begin
            if ($isunknown(code_rep)) fail($sformatf("code_rep %b at the strobe", code_rep));
            cmp = decide(code_rep);
        end
    end

    initial begin
        wait (half_period > 0.0);
        forever #(half_period) clk = !clk;
    end

    // checks
    task automatic assert_reset();
        rst_n = 1'b0;
        #1;
        if (code !== '0 || done !== 1'b0) fail($sformatf("code %b, done %b just after rst_n fell", code, done));
        repeat (RESET_CYCLES) @(posedge clk);
        #(quarter);
        if (code !== '0 || done !== 1'b0) fail($sformatf("code %b, done %b with rst_n held low", code, done));
    endtask

    // The bias is taken to be up BIAS_CYCLES after release, the wait that the sequencer allots
    // to its start-up. A trial that releases the replica earlier integrates on a wrong current.
    task automatic check_before_done(input int cycles, inout bit code_reported, inout bit trial_reported);
        if ((code !== '0 || done !== 1'b0) && !code_reported) begin
            fail($sformatf("code %b, done %b at cycle %0d, before done", code, done, cycles));
            code_reported = 1;
        end
        if (rst_int !== 1'b1 && cycles < BIAS_CYCLES && !trial_reported) begin
            fail($sformatf("rst_int %b at cycle %0d, before the bias is up", rst_int, cycles));
            trial_reported = 1;
        end
    endtask

    task automatic interrupted_run(input int cut_cycles);
        bit code_reported = 0;
        bit trial_reported = 0;
        rst_n = 1'b1;
        for (int cycles = 1; cycles <= cut_cycles; cycles++) begin
            @(posedge clk);
            #(quarter);
            check_before_done(cycles, code_reported, trial_reported);
        end
    endtask

    task automatic release_and_search();
        int  cycles = 0;
        bit  code_reported = 0;
        bit  trial_reported = 0;
        bit  reported = 0;
        strobes = 0;
        rst_n   = 1'b1;

        do begin
            @(posedge clk);
            #(quarter);
            cycles++;
            if (done === 1'b1) break;
            check_before_done(cycles, code_reported, trial_reported);
        end while (cycles < CYCLE_LIMIT);

        if (done !== 1'b1) begin
            fail($sformatf("no done within %0d cycles of release", CYCLE_LIMIT));
            return;
        end
        if (code !== 6'(expected)) fail($sformatf("code %b at done, model gives %0d", code, expected));
        if (strobes != BITS) fail($sformatf("%0d strobes before done", strobes));

        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #(quarter);
            if ((code !== 6'(expected) || done !== 1'b1) && !reported) begin
                fail($sformatf("code %b, done %b after done", code, done));
                reported = 1;
            end
        end
    endtask

    // cases from the vector file
    initial begin
        string path;
        int    file;

        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        if ($fscanf(file, "%h %h %h %h", v_ref_bits, period_bits, ratio_bits, fixed_units) != 4)
            $fatal(1, "%s: no model constants on the first line", path);
        v_ref       = $bitstoreal(v_ref_bits);
        period      = $bitstoreal(period_bits);
        ratio       = $bitstoreal(ratio_bits);
        quarter     = period * 1.0e9 / 4.0;
        half_period = period * 1.0e9 / 2.0;

        @(posedge clk);
        #(quarter);
        while ($fscanf(file, "%h %h %h %h %h %h %h %h %h", kind, cut, before_r_bits, before_c_bits,
                       before_offset_bits, r_bits, c_bits, offset_bits, expected) == 9) begin
            stage = "reset";
            assert_reset();

            if (cut > 0) begin
                set_comparator(COMPARATOR_MODEL, before_r_bits, before_c_bits, before_offset_bits);
                stage = $sformatf("run cut after %0d cycles", cut);
                interrupted_run(cut);
                stage = "reset in mid-search";
                assert_reset();
            end

            set_comparator(kind, r_bits, c_bits, offset_bits);
            stage = "first release";
            release_and_search();

            stage = "reset after done";
            assert_reset();
            stage = "second release";
            release_and_search();

            cases++;
        end
        $fclose(file);

        $display("summary: %0d cases, %0d failures", cases, failures);
        $finish(0);
    end

endmodule
