// Reset test: the counter's RTL and gate netlist from unknown flops, one copy of each per case.
//
// Nothing is deposited. The kit's flop primitive (udp_dff$PR) has no initial value and the RTL's
// variables start X, so every flop of every copy is X at time zero; the bench checks that at
// 0.05 ns, before ok is first driven at 0.1 ns. From ok's first low on, rst_n must be known at
// every sample and equal to navdet_seq_ref, which is low for as long as ok is low.
`timescale 1ns / 1ps
`include "gate_flops.svh"
module logic_reset_tb;
    localparam real Period = 100.0;
    localparam int Cases = 8;
    localparam real Settle = 2.0;
    localparam real Start = 0.1;
    localparam real End = 16000.0;

    localparam int ClockRuns = 0, ClockLow = 1, ClockUnknown = 2;

    logic clk_free = 1'b0;
    always #(Period / 2) clk_free = ~clk_free;

    int checks_rtl[Cases], checks_gates[Cases];
    int mismatches_rtl[Cases], mismatches_gates[Cases];
    int unknown_rtl[Cases], unknown_gates[Cases];
    logic started_unknown[Cases];
    logic released[Cases];

    function automatic string case_name(input int index);
        case (index)
            0: return "ok low from the start, clock running";
            1: return "ok unknown for 250 ns, then low";
            2: return "ok low, clock held low until 520 ns";
            3: return "ok low, clock unknown until 330 ns";
            4: return "ok low for 2 ns only";
            5: return "ok high from the start, first low at 1234.5 ns";
            6: return "ok low, released 1 ps before an edge";
            7: return "ok floating for 100 ns, then low";
            default: return "?";
        endcase
    endfunction

    for (genvar index = 0; index < Cases; index++) begin : copy
        logic ok = 1'bx;
        int   clock_mode = ClockRuns;
        logic clk;
        wire  rst_n_ref, rst_n_rtl, rst_n_gates;
        wire  [`GATE_FLOP_COUNT-1:0] gate_state = `GATE_FLOP_STATE(gates);
        wire  [8:0] rtl_state = {rtl.sync1, rtl.sync2, rtl.count, rtl.done};
        logic armed = 1'b0;

        always_comb
            case (clock_mode)
                ClockRuns: clk = clk_free;
                ClockLow:  clk = 1'b0;
                default:   clk = 1'bx;
            endcase

        navdet_seq_ref   reference (.clk(clk), .ok(ok), .rst_n(rst_n_ref));
        navdet_seq       rtl       (.clk(clk), .ok(ok), .rst_n(rst_n_rtl));
        navdet_seq_gates gates     (.clk(clk), .ok(ok), .rst_n(rst_n_gates));

        int messages = 0;

        task automatic judge(input string impl, input logic got, input string when,
                             inout int unknown, inout int mismatches);
            string what;
            if ($isunknown(got)) begin
                unknown++;
                what = "unknown";
            end else if (got !== rst_n_ref) begin
                mismatches++;
                what = "mismatch";
            end else begin
                return;
            end
            messages++;
            if (messages <= 5)
                $display("%s %s at %0.3f ns (%s): ok %b, rst_n %b, reference %b [%s]", what, impl,
                         $realtime, when, ok, got, rst_n_ref, case_name(index));
        endtask

        task automatic sample(input string when);
            if ($isunknown(ok)) return;
            checks_rtl[index]++;
            checks_gates[index]++;
            judge("rtl", rst_n_rtl, when, unknown_rtl[index], mismatches_rtl[index]);
            judge("gates", rst_n_gates, when, unknown_gates[index], mismatches_gates[index]);
        endtask

        // One sample Settle after the last input edge, as in logic_tb.
        realtime sample_due = 0.0;
        string sample_when = "";
        logic sample_pending = 1'b0;

        task automatic input_edge(input string when);
            if (!armed) return;
            sample_due = $realtime + Settle;
            sample_when = when;
            sample_pending = 1'b1;
        endtask

        always begin
            wait (sample_pending);
            while ($realtime < sample_due) #(sample_due - $realtime);
            sample_pending = 1'b0;
            sample(sample_when);
        end

        always @(posedge clk) input_edge("after clk");
        always @(ok) begin
            if (ok === 1'b0) armed = 1'b1;
            input_edge("after ok edge");
        end

        always @(rst_n_ref) if (rst_n_ref === 1'b1) released[index] = 1'b1;

        task automatic wait_until(input real t);
            #(t - $realtime);
        endtask

        // While ok is low, rst_n is checked at once on ok's fall and whenever an output moves.
        always @(negedge ok) begin
            #0.001;
            if (armed && ok === 1'b0) sample("ok low");
        end

        always @(rst_n_rtl or rst_n_gates)
            if (armed && ok === 1'b0) #0 sample("output moved, ok low");

        initial begin
            #0.05;
            started_unknown[index] = (gate_state === {`GATE_FLOP_COUNT{1'bx}})
                                     && (rtl_state === 9'bx);
            #(Start - 0.05);
            case (index)
                0: begin
                    ok = 1'b0;
                    wait_until(330.3);
                    ok = 1'b1;
                    wait_until(8330.3);
                    ok = 1'b0;
                    wait_until(8660.3);
                    ok = 1'b1;
                end
                1: begin
                    wait_until(250.0);
                    ok = 1'b0;
                    wait_until(849.99);
                    ok = 1'b1;
                end
                2: begin
                    clock_mode = ClockLow;
                    ok = 1'b0;
                    wait_until(520.0);
                    clock_mode = ClockRuns;
                    wait_until(760.0);
                    ok = 1'b1;
                end
                3: begin
                    clock_mode = ClockUnknown;
                    ok = 1'b0;
                    wait_until(330.0);
                    clock_mode = ClockRuns;
                    wait_until(450.01);
                    ok = 1'b1;
                end
                4: begin
                    ok = 1'b0;
                    wait_until(2.1);
                    ok = 1'b1;
                end
                5: begin
                    ok = 1'b1;
                    wait_until(1234.5);
                    ok = 1'b0;
                    wait_until(1934.5);
                    ok = 1'b1;
                end
                6: begin
                    ok = 1'b0;
                    wait_until(549.999);
                    ok = 1'b1;
                end
                7: begin
                    ok = 1'bz;
                    wait_until(100.0);
                    ok = 1'b0;
                    wait_until(625.0);
                    ok = 1'b1;
                end
                default: $fatal(1, "no stimulus for case %0d", index);
            endcase
        end
    end

    initial begin
        int checks, mismatches, unknown;
        #(End);
        for (int index = 0; index < Cases; index++) begin
            if (!started_unknown[index])
                $fatal(1, "case %0d did not start with every flop unknown", index);
            // Every case must reach a release, or it tested nothing past the reset.
            if (released[index] !== 1'b1) $fatal(1, "case %0d never released", index);
            $display("case %0d, %s: rtl %0d unknown, %0d wrong; gates %0d unknown, %0d wrong",
                     index, case_name(index), unknown_rtl[index], mismatches_rtl[index],
                     unknown_gates[index], mismatches_gates[index]);
        end
        checks = 0; mismatches = 0; unknown = 0;
        foreach (checks_rtl[index]) begin
            checks += checks_rtl[index];
            mismatches += mismatches_rtl[index];
            unknown += unknown_rtl[index];
        end
        $display("result logic_reset_tb rtl: %0d checks, %0d mismatches, %0d unknown", checks,
                 mismatches, unknown);
        checks = 0; mismatches = 0; unknown = 0;
        foreach (checks_gates[index]) begin
            checks += checks_gates[index];
            mismatches += mismatches_gates[index];
            unknown += unknown_gates[index];
        end
        $display("result logic_reset_tb gates: %0d checks, %0d mismatches, %0d unknown", checks,
                 mismatches, unknown);
        $display("end logic_reset_tb");
        $finish;
    end
endmodule
