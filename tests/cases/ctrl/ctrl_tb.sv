// ----------------------------------------------------------------------------
// ctrl_tb.sv    self-checking march C- bench on the macro model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

`begin_keywords "1800-2005"

module ctrl_tb;

    import figmar_fault::*;

    localparam int WORDS       = 32;
    localparam int SHORT_WORDS = 4;
    localparam int OPS         = 10 * WORDS;
    localparam int MAX_CYCLE   = OPS + 40;

    // ------------------------------------------------------------------------
    // Block and macro model
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n, sys_ce, sys_we, test, start, checker;
    logic [4:0] sys_addr, fail_addr;
    logic [7:0] sys_d, sys_q;
    logic       done, fail;
    logic       mem_ce, mem_we;
    logic [4:0] mem_addr;
    logic [7:0] mem_d, mem_q;

    figmar_bist dut (.*);

    figmar_model memory (
        .CLK (clk),
        .CE  (mem_ce),
        .WE  (mem_we),
        .A   (mem_addr),
        .D   (mem_d),
        .Q   (mem_q)
    );

    // ------------------------------------------------------------------------
    // Short controller
    // ------------------------------------------------------------------------
    // The row pair that the transistor-level march covers (LAST = 3), run on
    // a model of its own beside the block.

    logic       short_ce, short_we, short_done, short_fail;
    logic [4:0] short_addr, short_fail_addr;
    logic [7:0] short_d, short_q;

    march_c #(.LAST(SHORT_WORDS - 1)) short_controller (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .checker   (checker),
        .ce        (short_ce),
        .we        (short_we),
        .addr      (short_addr),
        .d         (short_d),
        .q         (short_q),
        .done      (short_done),
        .fail      (short_fail),
        .fail_addr (short_fail_addr)
    );

    figmar_model short_memory (
        .CLK (clk),
        .CE  (short_ce),
        .WE  (short_we),
        .A   (short_addr),
        .D   (short_d),
        .Q   (short_q)
    );

    // ------------------------------------------------------------------------
    // Observed controller
    // ------------------------------------------------------------------------

    logic       short_run = 1'b0;
    logic       seen_ce, seen_we, seen_done, seen_fail;
    logic [4:0] seen_addr, seen_fail_addr;
    logic [7:0] seen_d;

    assign {seen_ce, seen_we, seen_addr, seen_d, seen_done, seen_fail, seen_fail_addr} = short_run
        ? {short_ce, short_we, short_addr, short_d, short_done, short_fail, short_fail_addr}
        : {mem_ce,   mem_we,   mem_addr,   mem_d,   done,       fail,       fail_addr};

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference march
    // ------------------------------------------------------------------------
    // March C- run on the fault definitions gives the access list that the
    // controller must issue and the first read that must miss.

    logic        ref_we   [OPS];
    logic [4:0]  ref_addr [OPS];
    logic [7:0]  ref_word [OPS];
    logic        ref_fail;
    logic [4:0]  ref_fail_addr;

    // cell (row, column) = (w / 2, 2i + w mod 2) holds (row + column) mod 2
    function automatic logic [7:0] background(input logic use_checker, input int word);
        logic [7:0] pattern;
        for (int i = 0; i < 8; i++)
            pattern[i] = use_checker && (((word / 2) + 2 * i + (word % 2)) % 2 == 1);
        return pattern;
    endfunction

    // march C- elements, operations coded r0 = 0, r1 = 1, w0 = 2, w1 = 3
    int   first_op  [6] = '{2, 0, 1, 0, 1, 0};
    int   second_op [6] = '{0, 3, 2, 3, 2, 0};
    int   op_count  [6] = '{1, 2, 2, 2, 2, 1};
    logic down      [6] = '{0, 0, 0, 1, 1, 0};

    task automatic reference(input fault_t fault, input logic use_checker, input int words);
        logic [255:0] cells;
        int           op, word, operation;
        logic [7:0]   value, seen;

        cells         = 'x;
        op            = 0;
        ref_fail      = 1'b0;
        ref_fail_addr = '0;

        for (int element = 0; element < 6; element++) begin
            for (int n = 0; n < words; n++) begin
                word = down[element] ? words - 1 - n : n;
                for (int k = 0; k < op_count[element]; k++) begin
                    operation = k == 0 ? first_op[element] : second_op[element];
                    value = background(use_checker, word) ^ {8{operation[0]}};
                    ref_we[op]   = operation >= 2;
                    ref_addr[op] = word[4:0];
                    ref_word[op] = value;
                    if (operation >= 2) begin
                        cells = store(cells, fault, word[4:0], value);
                    end else begin
                        seen = load(cells, fault, word[4:0]);
                        if (seen !== value && !ref_fail) begin
                            ref_fail      = 1'b1;
                            ref_fail_addr = word[4:0];
                        end
                    end
                    op++;
                end
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Case runner
    // ------------------------------------------------------------------------

    int cases    = 0;
    int failures = 0;

    task automatic report(input string name, input string miss);
        cases++;
        if (miss.len() == 0) begin
            $display("CASE ok   %s", name);
        end else begin
            failures++;
            $display("CASE miss %s: %s", name, miss);
        end
    endtask

    function automatic logic in_range(input fault_t fault, input int words);
        if (fault.kind == COUPLING || fault.kind == NEIGHBOUR)
            return fault.addr < words && fault.other_addr < words;
        return fault.addr < words;
    endfunction

    task automatic run_march(input string name, input fault_t fault, input logic use_checker,
                             input logic with_reset, input int words);
        int    op, ops, cycle, first, last;
        string miss, expected, label;

        short_run = words != WORDS;
        ops       = 10 * words;
        reference(fault, use_checker, words);
        memory.configure(fault);
        short_memory.configure(fault);
        miss     = "";
        expected = "pass";
        if (ref_fail) expected = $sformatf("fail at w%0d", ref_fail_addr);
        label = "solid";
        if (use_checker) label = "checker";
        if (short_run) label = {label, $sformatf(", words 0 to %0d", words - 1)};

        // every fault of the model is one that march C- must catch in its range
        if (fault.kind != NONE && in_range(fault, words) && !ref_fail)
            miss = "the reference march misses the fault";

        test    = 1'b1;
        checker = use_checker;
        start   = 1'b0;
        if (with_reset) begin
            rst_n = 1'b0;
            repeat (2) @(posedge clk);
            #1 rst_n = 1'b1;
        end
        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;

        op    = 0;
        first = -1;
        last  = -1;
        for (cycle = 0; cycle < MAX_CYCLE && seen_done !== 1'b1; cycle++) begin
            @(posedge clk);
            if (seen_ce === 1'b1) begin
                if (op >= ops) begin
                    if (miss.len() == 0) miss = $sformatf("access %0d past the end", op);
                end else if (seen_we !== ref_we[op] || seen_addr !== ref_addr[op] ||
                             (seen_we === 1'b1 && seen_d !== ref_word[op])) begin
                    if (miss.len() == 0)
                        miss = $sformatf("access %0d is (we %b, a %0d, d %h), expected (we %b, a %0d, d %h)",
                                         op, seen_we, seen_addr, seen_d,
                                         ref_we[op], ref_addr[op], ref_word[op]);
                end
                if (first < 0) first = cycle;
                last = cycle;
                op++;
            end else if (seen_ce !== 1'b0 && miss.len() == 0) begin
                miss = $sformatf("CE unknown in cycle %0d", cycle);
            end
        end

        if (miss.len() == 0) begin
            if (seen_done !== 1'b1)
                miss = $sformatf("done not raised in %0d cycles", MAX_CYCLE);
            else if (op != ops)
                miss = $sformatf("%0d accesses, expected %0d", op, ops);
            else if (last - first + 1 != ops)
                miss = $sformatf("accesses spread over %0d cycles", last - first + 1);
            else if (seen_fail !== ref_fail)
                miss = $sformatf("fail %b, expected %b", seen_fail, ref_fail);
            else if (ref_fail && seen_fail_addr !== ref_fail_addr)
                miss = $sformatf("fail_addr %0d, expected %0d", seen_fail_addr, ref_fail_addr);
        end

        report($sformatf("%s, %s, %s", name, label, expected), miss);
    endtask

    function automatic fault_t cell_fault(input logic [2:0] kind, input int addr, input int bit_index,
                                          input logic value);
        fault_t fault;
        fault = '0;
        fault.kind      = kind;
        fault.addr      = addr[4:0];
        fault.bit_index = bit_index[2:0];
        fault.value     = value;
        return fault;
    endfunction

    function automatic fault_t coupling(input int aggressor, input int aggressor_bit, input logic rising,
                                        input int victim, input int victim_bit, input logic flip,
                                        input logic value);
        fault_t fault;
        fault = cell_fault(COUPLING, aggressor, aggressor_bit, value);
        fault.rising     = rising;
        fault.flip       = flip;
        fault.other_addr = victim[4:0];
        fault.other_bit  = victim_bit[2:0];
        return fault;
    endfunction

    function automatic fault_t neighbour(input int addr, input int other);
        fault_t fault;
        fault = cell_fault(NEIGHBOUR, addr, 0, 1'b0);
        fault.other_addr = other[4:0];
        return fault;
    endfunction

    // ------------------------------------------------------------------------
    // System port
    // ------------------------------------------------------------------------

    task automatic run_system_port();
        string miss;
        memory.configure('0);
        miss    = "";
        test    = 1'b0;
        start   = 1'b0;
        checker = 1'b0;

        @(posedge clk);
        #1 {sys_ce, sys_we, sys_addr, sys_d} = {1'b1, 1'b1, 5'd9, 8'h5a};
        @(posedge clk);
        #1 {sys_ce, sys_we, sys_addr, sys_d} = {1'b1, 1'b0, 5'd9, 8'h00};
        @(posedge clk);
        #1 {sys_ce, sys_we, sys_addr, sys_d} = {1'b0, 1'b0, 5'd0, 8'h00};
        @(posedge clk);
        if (sys_q !== 8'h5a) miss = $sformatf("sys_q %h after writing 5a", sys_q);
        if (mem_ce !== 1'b0 && miss.len() == 0) miss = "controller reaches the macro with test low";
        report("system port", miss);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    logic use_checker;

    initial begin
        {rst_n, sys_ce, sys_we, sys_addr, sys_d, test, start, checker} = '0;

        for (int background_index = 0; background_index < 2; background_index++) begin
            use_checker = background_index[0];

            run_march("good",                        '0,                                      use_checker, 1'b1, WORDS);
            run_march("good again without reset",    '0,                                      use_checker, 1'b0, WORDS);

            run_march("stuck-at-0 w0 b0",            cell_fault(STUCK, 0, 0, 1'b0),           use_checker, 1'b1, WORDS);
            run_march("stuck-at-1 w13 b5",           cell_fault(STUCK, 13, 5, 1'b1),          use_checker, 1'b1, WORDS);
            run_march("stuck-at-0 w22 b6",           cell_fault(STUCK, 22, 6, 1'b0),          use_checker, 1'b1, WORDS);
            run_march("stuck-at-1 w31 b7",           cell_fault(STUCK, 31, 7, 1'b1),          use_checker, 1'b1, WORDS);

            run_march("no rise w5 b1",               cell_fault(TRANSITION, 5, 1, 1'b0),      use_checker, 1'b1, WORDS);
            run_march("no rise w30 b4",              cell_fault(TRANSITION, 30, 4, 1'b0),     use_checker, 1'b1, WORDS);
            run_march("no fall w1 b7",               cell_fault(TRANSITION, 1, 7, 1'b1),      use_checker, 1'b1, WORDS);
            run_march("no fall w17 b2",              cell_fault(TRANSITION, 17, 2, 1'b1),     use_checker, 1'b1, WORDS);

            run_march("rise w3 b2 flips w20 b6",     coupling(3, 2, 1'b1, 20, 6, 1'b1, 1'b0), use_checker, 1'b1, WORDS);
            run_march("fall w25 b0 flips w4 b1",     coupling(25, 0, 1'b0, 4, 1, 1'b1, 1'b0), use_checker, 1'b1, WORDS);
            run_march("rise w10 b4 sets w9 b4 to 0", coupling(10, 4, 1'b1, 9, 4, 1'b0, 1'b0), use_checker, 1'b1, WORDS);
            run_march("fall w6 b3 sets w28 b3 to 1", coupling(6, 3, 1'b0, 28, 3, 1'b0, 1'b1), use_checker, 1'b1, WORDS);
            run_march("rise w31 b0 sets w0 b7 to 1", coupling(31, 0, 1'b1, 0, 7, 1'b0, 1'b1), use_checker, 1'b1, WORDS);

            run_march("w7 also writes w8",           neighbour(7, 8),                         use_checker, 1'b1, WORDS);
            run_march("w16 also writes w15",         neighbour(16, 15),                       use_checker, 1'b1, WORDS);
            run_march("w0 also writes w1",           neighbour(0, 1),                         use_checker, 1'b1, WORDS);
            run_march("w31 also writes w30",         neighbour(31, 30),                       use_checker, 1'b1, WORDS);

            run_march("good",                        '0,                                      use_checker, 1'b1, SHORT_WORDS);
            run_march("stuck-at-1 w2 b3",            cell_fault(STUCK, 2, 3, 1'b1),           use_checker, 1'b1, SHORT_WORDS);
            run_march("no fall w3 b0",               cell_fault(TRANSITION, 3, 0, 1'b1),      use_checker, 1'b1, SHORT_WORDS);
            run_march("fall w1 b6 flips w2 b6",      coupling(1, 6, 1'b0, 2, 6, 1'b1, 1'b0),  use_checker, 1'b1, SHORT_WORDS);
            run_march("w3 also writes w2",           neighbour(3, 2),                         use_checker, 1'b1, SHORT_WORDS);
            run_march("stuck-at-0 w5 b1",            cell_fault(STUCK, 5, 1, 1'b0),           use_checker, 1'b1, SHORT_WORDS);
        end

        run_system_port();

        $display("VERDICT cases=%0d failures=%0d", cases, failures);
        $finish;
    end

endmodule

`end_keywords
