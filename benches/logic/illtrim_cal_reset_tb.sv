`timescale 1ns / 1ps

module illtrim_cal_reset_tb;

    localparam real PERIOD = 1.0e9 / 27.0e6;
    localparam int  OUTPUT_BITS = 19;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'bx;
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

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] seen = '0;
    bit                     running = 0;
    int                     checks = 0;
    int                     reset_cycles;
    int                     release_cycles;

    assign outputs = {done, code, code_rep, strobe, share, az, steer, reverse, rst_int};

    function automatic string bit_name(input int index);
        case (index)
            0:       return "rst_int";
            1:       return "reverse";
            2:       return "steer";
            3:       return "az";
            4:       return "share";
            5:       return "strobe";
            18:      return "done";
        endcase
        if (index < 12) return $sformatf("code_rep[%0d]", index - 6);
        return $sformatf("code[%0d]", index - 12);
    endfunction

    // each output bit is reported once, the first time it is unknown
    task automatic check(input string stage);
        checks++;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if ($isunknown(outputs[index]) && !seen[index]) begin
                seen[index] = 1'b1;
                $display("UNKNOWN %s = %b %s, check %0d", bit_name(index), outputs[index], stage, checks);
            end
        end
    endtask

    always #(PERIOD / 2.0) if (running) clk = !clk;

    initial begin
        if (!$value$plusargs("reset_cycles=%d", reset_cycles) || !$value$plusargs("release_cycles=%d", release_cycles))
            $fatal(1, "give +reset_cycles=N and +release_cycles=N");

        // power-up, clock stopped
        // rst_n goes from x to 0 after time 0, so that every flop sees the falling edge.
        #1 rst_n = 1'b0;
        #(PERIOD);
        check("with rst_n low and the clock stopped");

        running = 1;
        repeat (reset_cycles) begin
            @(posedge clk);
            #(PERIOD / 4.0);
            check("with rst_n low, after a rising edge");
            @(negedge clk);
            #(PERIOD / 4.0);
            check("with rst_n low, after a falling edge");
        end

        rst_n = 1'b1;
        repeat (release_cycles) begin
            @(posedge clk);
            #(PERIOD / 4.0);
            check("after release, after a rising edge");
            @(negedge clk);
            #(PERIOD / 4.0);
            check("after release, after a falling edge");
        end

        $display("summary: %0d checks, %0d unknown output bits", checks, $countones(seen));
        $finish(0);
    end

endmodule
