// ----------------------------------------------------------------------------
// figmar_model.sv    behavioural figmar macro with injectable faults
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// Fault definitions
// ----------------------------------------------------------------------------

package figmar_fault;

    localparam logic [2:0] NONE       = 3'd0;
    localparam logic [2:0] STUCK      = 3'd1;   // cell holds value
    localparam logic [2:0] TRANSITION = 3'd2;   // cell cannot leave value
    localparam logic [2:0] COUPLING   = 3'd3;   // aggressor edge hits victim
    localparam logic [2:0] NEIGHBOUR  = 3'd4;   // write lands at other_addr too

    // For COUPLING, rising picks the aggressor edge, and the victim is
    // inverted when flip is set or else forced to value.
    typedef struct packed {
        logic [2:0] kind;
        logic [4:0] addr;
        logic [2:0] bit_index;
        logic       value;
        logic       rising;
        logic       flip;
        logic [4:0] other_addr;
        logic [2:0] other_bit;
    } fault_t;

    function automatic logic [7:0] load(input logic [255:0] cells, input fault_t fault,
                                        input logic [4:0] addr);
        logic [7:0] word;
        word = cells[addr*8 +: 8];
        if (fault.kind == STUCK && addr == fault.addr) word[fault.bit_index] = fault.value;
        return word;
    endfunction

    function automatic logic [255:0] store(input logic [255:0] cells, input fault_t fault,
                                           input logic [4:0] addr, input logic [7:0] word);
        logic [7:0] old_word, new_word;
        logic       edge_seen;

        old_word = cells[addr*8 +: 8];
        new_word = word;

        if (addr == fault.addr) begin
            case (fault.kind)
                STUCK:      new_word[fault.bit_index] = fault.value;
                TRANSITION: if (old_word[fault.bit_index] === fault.value)
                                new_word[fault.bit_index] = fault.value;
                default: ;
            endcase
        end
        cells[addr*8 +: 8] = new_word;

        if (fault.kind == COUPLING && addr == fault.addr) begin
            edge_seen = fault.rising ? (old_word[fault.bit_index] === 1'b0 && new_word[fault.bit_index] === 1'b1)
                                     : (old_word[fault.bit_index] === 1'b1 && new_word[fault.bit_index] === 1'b0);
            if (edge_seen)
                cells[fault.other_addr*8 + fault.other_bit] =
                    fault.flip ? ~cells[fault.other_addr*8 + fault.other_bit] : fault.value;
        end

        if (fault.kind == NEIGHBOUR && addr == fault.addr)
            cells[fault.other_addr*8 +: 8] = word;

        return cells;
    endfunction

endpackage

// ----------------------------------------------------------------------------
// Macro
// ----------------------------------------------------------------------------
// Q goes unknown at Q_HOLD_NS after the capturing edge of a read and is valid
// from Q_VALID_NS, so a controller that samples Q a cycle early fails.

module figmar_model #(
    parameter real Q_HOLD_NS  = 0.8,
    parameter real Q_VALID_NS = 3.5
) (
    input  logic       CLK, CE, WE,
    input  logic [4:0] A,
    input  logic [7:0] D,
    output logic [7:0] Q
);

    import figmar_fault::*;

    logic [255:0] cells;
    logic [7:0]   word;
    fault_t       fault;

    // ------------------------------------------------------------------------
    // Bench control
    // ------------------------------------------------------------------------

    task automatic configure(input fault_t next);
        fault = next;
        cells = 'x;
        Q     = 'x;
    endtask

    initial configure('0);

    // ------------------------------------------------------------------------
    // Access
    // ------------------------------------------------------------------------

    always @(posedge CLK) begin
        if (CE === 1'b1 && WE === 1'b1) begin
            cells = store(cells, fault, A, D);
        end else if (CE === 1'b1 && WE === 1'b0) begin
            word = load(cells, fault, A);
            Q <= #(Q_HOLD_NS)  'x;
            Q <= #(Q_VALID_NS) word;
        end else if (CE !== 1'b0) begin
            // an unknown CE or WE spoils the whole array
            cells = 'x;
            Q <= #(Q_HOLD_NS) 'x;
        end
    end

endmodule
