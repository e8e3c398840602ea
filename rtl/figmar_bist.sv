// ----------------------------------------------------------------------------
// figmar_bist.sv    march C- controller and port mux for figmar
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// checker is a port name here, as in march_c.sv
`begin_keywords "1800-2005"

// ----------------------------------------------------------------------------
// Port mux
// ----------------------------------------------------------------------------

module bist_mux (
    input  logic       test,
    input  logic       sys_ce, sys_we,
    input  logic [4:0] sys_addr,
    input  logic [7:0] sys_d,
    input  logic       ctl_ce, ctl_we,
    input  logic [4:0] ctl_addr,
    input  logic [7:0] ctl_d,
    output logic       mem_ce, mem_we,
    output logic [4:0] mem_addr,
    output logic [7:0] mem_d
);

    assign mem_ce   = test ? ctl_ce   : sys_ce;
    assign mem_we   = test ? ctl_we   : sys_we;
    assign mem_addr = test ? ctl_addr : sys_addr;
    assign mem_d    = test ? ctl_d    : sys_d;

endmodule

// ----------------------------------------------------------------------------
// Top
// ----------------------------------------------------------------------------

module figmar_bist (
    input  logic       clk, rst_n,

    input  logic       sys_ce, sys_we,
    input  logic [4:0] sys_addr,
    input  logic [7:0] sys_d,
    output logic [7:0] sys_q,

    input  logic       test, start, checker,
    output logic       done, fail,
    output logic [4:0] fail_addr,

    output logic       mem_ce, mem_we,
    output logic [4:0] mem_addr,
    output logic [7:0] mem_d,
    input  logic [7:0] mem_q
);

    logic       ctl_ce, ctl_we;
    logic [4:0] ctl_addr;
    logic [7:0] ctl_d;

    march_c #(.LAST(31)) controller (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .checker   (checker),
        .ce        (ctl_ce),
        .we        (ctl_we),
        .addr      (ctl_addr),
        .d         (ctl_d),
        .q         (mem_q),
        .done      (done),
        .fail      (fail),
        .fail_addr (fail_addr)
    );

    bist_mux mux (
        .test     (test),
        .sys_ce   (sys_ce),
        .sys_we   (sys_we),
        .sys_addr (sys_addr),
        .sys_d    (sys_d),
        .ctl_ce   (ctl_ce),
        .ctl_we   (ctl_we),
        .ctl_addr (ctl_addr),
        .ctl_d    (ctl_d),
        .mem_ce   (mem_ce),
        .mem_we   (mem_we),
        .mem_addr (mem_addr),
        .mem_d    (mem_d)
    );

    assign sys_q = mem_q;

endmodule

`end_keywords
