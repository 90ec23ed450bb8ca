// Narrow lows on ok: the counter's RTL and gate netlist against navdet_seq_ref, counted apart.
//
// Every case drops ok for less than the cells' clear delay and raises it again less than that
// delay before a rising clk edge, the one class of stimulus that logic_tb keeps out. The gate
// netlist's flops can still be clearing when clocked, so its misses here are listed rather than
// failed. In the product OK18 comes through the deglitch, which rejects lows of about 200 ns.
`timescale 1ns / 1ps
module logic_narrow_tb;
    localparam real Period = 100.0;
    localparam real FirstEdge = 50.0;
    localparam int ReleaseEdge = 64;
    localparam int Seed = 7919;
    localparam int RandomCases = 32;
    localparam real CellDelay = 1.0;
    localparam real Settle = 2.0;

    localparam int MidCount = 0, LastEdge = 1, Released = 2;

    logic clk = 1'b0;
    logic ok = 1'b0;
    wire  rst_n_ref, rst_n_rtl, rst_n_gates;

    navdet_seq_ref   reference (.clk(clk), .ok(ok), .rst_n(rst_n_ref));
    navdet_seq       rtl       (.clk(clk), .ok(ok), .rst_n(rst_n_rtl));
    navdet_seq_gates gates     (.clk(clk), .ok(ok), .rst_n(rst_n_gates));

    always #(Period / 2) clk = ~clk;

    // Comparison
    string case_name = "power-up";
    int checks = 0;
    int mismatches_rtl = 0, mismatches_gates = 0;
    int case_rtl = 0, case_gates = 0;
    int cases = 0, missed_rtl = 0, missed_gates = 0;

    task automatic compare;
        checks++;
        if (rst_n_rtl !== rst_n_ref) begin
            mismatches_rtl++;
            case_rtl++;
        end
        if (rst_n_gates !== rst_n_ref) begin
            mismatches_gates++;
            case_gates++;
        end
    endtask

    // One sample Settle after the last input edge, as in logic_tb.
    realtime sample_due = 0.0;
    logic sample_pending = 1'b0;

    task automatic input_edge;
        sample_due = $realtime + Settle;
        sample_pending = 1'b1;
    endtask

    always begin
        wait (sample_pending);
        while ($realtime < sample_due) #(sample_due - $realtime);
        sample_pending = 1'b0;
        compare();
    end

    always @(posedge clk) input_edge();
    always @(ok) input_edge();

    always @(negedge ok) begin
        #0.001;
        if (ok === 1'b0) compare();
    end

    // Stimulus
    function automatic real to_next_edge(input real t);
        return Period - (t - FirstEdge - Period * $floor((t - FirstEdge) / Period));
    endfunction

    task automatic edges(input int n);
        repeat (n) @(posedge clk);
    endtask

    // The low ends offset before the second edge from now, and the reference must have seen it.
    task automatic narrow_low(input real width, input real offset);
        real fell, rose;
        @(posedge clk);
        #(Period - offset - width);
        fell = $realtime;
        ok = 1'b0;
        #(width);
        rose = $realtime;
        ok = 1'b1;
        if (rose - fell <= 0.0 || rose - fell >= CellDelay
            || to_next_edge(rose) < 1.0e-6 || to_next_edge(rose) >= CellDelay)
            $fatal(1, "stimulus: %0.3f ns low ending %0.3f ns before an edge [%s]", rose - fell,
                   to_next_edge(rose), case_name);
        @(posedge clk);
        #0.001;
        if (rst_n_ref !== 1'b0) $fatal(1, "reference missed the low [%s]", case_name);
    endtask

    function automatic string state_name(input int state);
        case (state)
            MidCount: return "mid-count";
            LastEdge: return "before the 64th edge";
            default:  return "after release";
        endcase
    endfunction

    task automatic run_case(input int state, input real width, input real offset);
        cases++;
        case_name = $sformatf("%0.3f ns low ending %0.3f ns before an edge, %s", width, offset,
                              state_name(state));
        case_rtl = 0;
        case_gates = 0;

        @(posedge clk);
        #30.0;
        ok = 1'b1;
        case (state)
            MidCount: edges(29);
            LastEdge: edges(ReleaseEdge - 2);
            default: begin
                edges(ReleaseEdge + 9);
                if (rst_n_ref !== 1'b1) $fatal(1, "reference not released [%s]", case_name);
            end
        endcase
        narrow_low(width, offset);
        edges(ReleaseEdge + 5);
        if (rst_n_ref !== 1'b1) $fatal(1, "reference did not release after [%s]", case_name);

        @(posedge clk);
        #20.0;
        ok = 1'b0;
        edges(2);
        #(Settle + 1.0);
        if (case_rtl != 0) missed_rtl++;
        if (case_gates != 0) missed_gates++;
        if (case_rtl != 0 || case_gates != 0)
            $display("miss: %s (rtl %0d, gates %0d)", case_name, case_rtl, case_gates);
    endtask

    // Case set
    real widths[] = '{0.005, 0.05, 0.2, 0.5, 0.8, 0.999};
    real offsets[] = '{0.001, 0.01, 0.1, 0.3, 0.6, 0.999};
    real random_widths[RandomCases], random_offsets[RandomCases];
    integer seed = Seed;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    function automatic real to_ps(input real t, input real low, input real high);
        t = $floor(t * 1000.0 + 0.5) / 1000.0;
        return (t < low) ? low : (t > high) ? high : t;
    endfunction

    initial begin
        for (int i = 0; i < RandomCases; i++) begin
            random_widths[i] = to_ps(0.005 * ((0.999 / 0.005) ** uniform(0.0, 1.0)), 0.005, 0.999);
            random_offsets[i] = to_ps(uniform(0.001, 0.999), 0.001, 0.999);
        end

        edges(3);
        for (int state = MidCount; state <= Released; state++) begin
            foreach (widths[i])
                foreach (offsets[j]) run_case(state, widths[i], offsets[j]);
            for (int i = 0; i < RandomCases; i++)
                run_case(state, random_widths[i], random_offsets[i]);
        end

        $display("coverage: %0d narrow lows, missed by rtl in %0d, by gates in %0d", cases,
                 missed_rtl, missed_gates);
        $display("result logic_narrow_tb rtl: %0d checks, %0d mismatches", checks,
                 mismatches_rtl);
        $display("result logic_narrow_tb gates: %0d checks, %0d mismatches", checks,
                 mismatches_gates);
        $display("end logic_narrow_tb");
        $finish;
    end
endmodule
