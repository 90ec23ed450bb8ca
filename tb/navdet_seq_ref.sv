// Behavioural model of the reset counter, for the logic benches (not for synthesis).
//
// rst_n is low whenever ok is low, with no clock needed. Once ok is high we count the rising clk
// edges that find it high, and rst_n goes high on the 64th of them and stays high until ok falls.
// The model has no flops and no synchroniser. Its output is X while ok is unknown.
`timescale 1ns / 1ps
module navdet_seq_ref #(
    parameter int unsigned ReleaseEdge = 64
) (
    input  logic clk,
    input  logic ok,
    output logic rst_n
);
    int unsigned edges_high = 0;

    always @(ok)
        if (ok !== 1'b1) edges_high = 0;

    always @(posedge clk)
        if (ok === 1'b1 && edges_high < ReleaseEdge) edges_high = edges_high + 1;

    always_comb
        if (ok === 1'b0) rst_n = 1'b0;
        else if (ok === 1'b1) rst_n = (edges_high >= ReleaseEdge);
        else rst_n = 1'bx;
endmodule
