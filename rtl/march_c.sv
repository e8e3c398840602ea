// ----------------------------------------------------------------------------
// march_c.sv    march C- test controller
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// The 1800-2005 keyword set keeps checker free as a port name. It is a
// keyword from IEEE 1800-2009 on.
`begin_keywords "1800-2005"

module march_c #(
    parameter int LAST = 31
) (
    input  logic       clk, rst_n, start, checker,
    output logic       ce, we,
    output logic [4:0] addr,
    output logic [7:0] d,
    input  logic [7:0] q,
    output logic       done, fail,
    output logic [4:0] fail_addr
);

    typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} state_t;

    state_t     state;
    logic [2:0] element;
    logic       step;
    logic [4:0] index;
    logic       start_prev;

    logic       issue_valid, check_valid;
    logic [4:0] issue_addr,  check_addr;
    logic [7:0] issue_word,  check_word;

    // ------------------------------------------------------------------------
    // Element decode
    // ------------------------------------------------------------------------
    // elements: 0 w0 | 1 up r0,w1 | 2 up r1,w0 | 3 down r0,w1 | 4 down r1,w0 | 5 r0

    logic       is_read, op_value, last_step, descending, last_index, background;
    logic [7:0] op_word;
    logic       launch, mismatch;

    assign is_read    = (element != 3'd0) && !step;
    assign op_value   = is_read ? (element == 3'd2 || element == 3'd4)
                                : (element == 3'd1 || element == 3'd3);
    assign last_step  = (element == 3'd0 || element == 3'd5) ? 1'b1 : step;
    assign descending = (element == 3'd3 || element == 3'd4);
    assign last_index = descending ? (index == 5'd0) : (index == 5'(LAST));
    assign launch     = start && !start_prev;

    // Word w sits in row w/2 and its bits in columns 2i + w[0], so the cell
    // parity is w[1] ^ w[0] and the checker words run 00 FF FF 00.
    assign background = checker && (index[1] ^ index[0]);
    assign op_word    = {8{op_value ^ background}};

    // An unknown Q must count as a miss, so the match is tested and the
    // default is the miss.
    always_comb begin
        mismatch = 1'b1;
        if (q == check_word) mismatch = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Sequencer and macro port
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            element    <= 3'd0;
            step       <= 1'b0;
            index      <= 5'd0;
            start_prev <= 1'b0;
            ce         <= 1'b0;
            we         <= 1'b0;
            addr       <= 5'd0;
            d          <= 8'd0;
        end else begin
            start_prev <= start;
            ce         <= 1'b0;
            we         <= 1'b0;

            case (state)
                IDLE, FINISHED: begin
                    if (launch) begin
                        state   <= RUN;
                        element <= 3'd0;
                        step    <= 1'b0;
                        index   <= 5'd0;
                    end
                end

                RUN: begin
                    ce   <= 1'b1;
                    we   <= !is_read;
                    addr <= index;
                    d    <= op_word;

                    if (!last_step) begin
                        step <= 1'b1;
                    end else begin
                        step <= 1'b0;
                        if (!last_index) begin
                            index <= descending ? index - 5'd1 : index + 5'd1;
                        end else if (element == 3'd5) begin
                            state <= DRAIN;
                        end else begin
                            element <= element + 3'd1;
                            index   <= (element == 3'd2 || element == 3'd3)
                                       ? 5'(LAST) : 5'd0;
                        end
                    end
                end

                DRAIN: begin
                    if (!issue_valid) state <= FINISHED;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Read check
    // ------------------------------------------------------------------------
    // A read launched at edge n is captured by the macro at n+1 and its Q is
    // compared at n+2, so the expected word is carried through two stages.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            issue_valid <= 1'b0;
            issue_addr  <= 5'd0;
            issue_word  <= 8'd0;
            check_valid <= 1'b0;
            check_addr  <= 5'd0;
            check_word  <= 8'd0;
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_addr   <= 5'd0;
        end else begin
            issue_valid <= (state == RUN) && is_read;
            issue_addr  <= index;
            issue_word  <= op_word;
            check_valid <= issue_valid;
            check_addr  <= issue_addr;
            check_word  <= issue_word;

            if ((state == IDLE || state == FINISHED) && launch) begin
                done      <= 1'b0;
                fail      <= 1'b0;
                fail_addr <= 5'd0;
            end else begin
                if (check_valid && mismatch && !fail) begin
                    fail      <= 1'b1;
                    fail_addr <= check_addr;
                end
                if (state == DRAIN && !issue_valid) done <= 1'b1;
            end
        end
    end

endmodule

`end_keywords
