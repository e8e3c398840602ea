// ----------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of figmar_bist after reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

`begin_keywords "1800-2005"

module reset_tb;

    localparam int RESET_CYCLES = 3;
    localparam int TEST_CYCLES  = 20;
    localparam int SYS_CYCLES   = 5;

    logic       clk = 1'b0;
    logic       rst_n, sys_ce, sys_we, test, start, checker;
    logic [4:0] sys_addr, fail_addr;
    logic [7:0] sys_d, sys_q;
    logic       done, fail;
    logic       mem_ce, mem_we;
    logic [4:0] mem_addr;
    logic [7:0] mem_d, mem_q;

    figmar_bist dut (.*);

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    localparam int BITS = 30;

    logic [BITS-1:0] outputs, seen_unknown;
    string           names [BITS];
    int              samples = 0;
    int              unknown = 0;

    assign outputs = {sys_q, done, fail, fail_addr, mem_ce, mem_we, mem_addr, mem_d};

    task automatic name_bits(input int low, input int width, input string port);
        for (int i = 0; i < width; i++) begin
            if (width == 1) names[low + i] = port;
            else            names[low + i] = $sformatf("%s[%0d]", port, i);
        end
    endtask

    task automatic sample(input string phase);
        samples++;
        for (int i = 0; i < BITS; i++) begin
            if ((outputs[i] !== 1'b0 && outputs[i] !== 1'b1) && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                unknown++;
                $display("UNKNOWN %s is %b at %0t ps, %s", names[i], outputs[i], $time, phase);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Reset falls at 1 ns and not at time zero, where the edge could come
    // before the registers wait on it.

    initial begin
        name_bits(0,  8, "mem_d");
        name_bits(8,  5, "mem_addr");
        name_bits(13, 1, "mem_we");
        name_bits(14, 1, "mem_ce");
        name_bits(15, 5, "fail_addr");
        name_bits(20, 1, "fail");
        name_bits(21, 1, "done");
        name_bits(22, 8, "sys_q");
        seen_unknown = '0;

        {sys_ce, sys_we, sys_addr, sys_d} = '0;
        {test, start, checker}            = {1'b1, 1'b0, 1'b0};
        mem_q                             = 8'h00;
        rst_n                             = 1'b1;

        #1 rst_n = 1'b0;
        #1 sample("reset asserted");
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            sample("reset asserted");
        end

        rst_n = 1'b1;
        repeat (TEST_CYCLES) begin
            @(negedge clk);
            sample("test mode");
        end

        test = 1'b0;
        repeat (SYS_CYCLES) begin
            @(negedge clk);
            sample("system mode");
        end

        $display("VERDICT samples=%0d unknown=%0d", samples, unknown);
        $finish;
    end

endmodule

`end_keywords
