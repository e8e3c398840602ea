// ----------------------------------------------------------------------------
// march_cosim.sv    march C- controller on one vector each way
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// checker is a keyword from IEEE 1800-2009 on, and march_c keeps it as a port.
`begin_keywords "1800-2005"

// d_cosim lists a vector's bits from the top bit down, so the port order
// of the deck's bridges reads left to right as the concatenations below.
module march_cosim (
    input  logic [11:0] in,
    output logic [21:0] out
);

    logic       clk, rst_n, start, checker;
    logic [7:0] q;
    logic       ce, we, done, fail;
    logic [4:0] addr, fail_addr;
    logic [7:0] d;

    assign {clk, rst_n, start, checker, q} = in;
    assign out = {ce, we, addr, d, done, fail, fail_addr};

    march_c #(.LAST(3)) controller (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .checker   (checker),
        .ce        (ce),
        .we        (we),
        .addr      (addr),
        .d         (d),
        .q         (q),
        .done      (done),
        .fail      (fail),
        .fail_addr (fail_addr)
    );

endmodule

`end_keywords
