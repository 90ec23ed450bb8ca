// navdet_seq: NAVDET's reset counter (1.8 V domain, sky130_fd_sc_hd after synthesis).
//
//   rst_n = ok & done
//
// ok low clears every flop asynchronously (active-low clear on ok), and the output AND drops
// rst_n combinationally, so the assert path needs no clock. On ok's release a two-flop
// synchroniser (D = 1, clear = ok) passes the edge into the clock domain; a 6-bit counter,
// enabled by the synchroniser's output, then counts the remaining edges. done rises on the
// 64th rising clk edge after ok rises (edges 1 and 2 go through the synchroniser, edges 3 to 64
// step the counter), and holds until ok falls. done comes straight from a flop, so rst_n is
// glitch-free. Only flops with asynchronous clear (dfrtp after mapping); no set, no latch.
//
// Reset removal: at ok's release every flop but sync1 sees D = Q = 0 (the counter and done are
// held by sync2 = 0), so only sync1 can go metastable; sync2 resolves it.
// From an arbitrary power-up state with ok held high, the counter steps (wrapping if needed)
// until done sets, within 66 edges, and then stops: done = 1 is the only terminal state.
module navdet_seq (
    input  logic clk,
    input  logic ok,     // OK18 from the level shifter; low = reset
    output logic rst_n   // active-low reset out
);
    localparam int unsigned Edges = 64;             // total rising edges from ok to release
    localparam int unsigned SyncStages = 2;
    localparam logic [5:0] Last = 6'(Edges - SyncStages - 1);  // count seen on the edge before done

    logic sync1, sync2;
    logic [5:0] count;
    logic done;

    always_ff @(posedge clk or negedge ok) begin
        if (!ok) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
        end
    end

    always_ff @(posedge clk or negedge ok) begin
        if (!ok) begin
            count <= '0;
            done  <= 1'b0;
        end else if (sync2 && !done) begin
            count <= count + 6'd1;
            if (count == Last) done <= 1'b1;
        end
    end

    assign rst_n = ok & done;
endmodule
