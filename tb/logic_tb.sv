// Logic bench: the counter's RTL and its gate netlist against navdet_seq_ref, on one stimulus.
`timescale 1ns / 1ps
module logic_tb;
    localparam real Period = 100.0;
    localparam real FirstEdge = 50.0;
    localparam int ReleaseEdge = 64;
    localparam int Seed = 5381;
    localparam int RandomIntervals = 4000;

    // The gate netlist's flops switch 1 ns after their clock or clear (UNIT_DELAY #1). We compare
    // 2 ns after the last input edge, once both implementations have settled.
    localparam real CellDelay = 1.0;
    localparam real Settle = 2.0;

    logic clk = 1'b0;
    logic ok = 1'b0;
    wire  rst_n_ref, rst_n_rtl, rst_n_gates;

    navdet_seq_ref   reference (.clk(clk), .ok(ok), .rst_n(rst_n_ref));
    navdet_seq       rtl       (.clk(clk), .ok(ok), .rst_n(rst_n_rtl));
    navdet_seq_gates gates     (.clk(clk), .ok(ok), .rst_n(rst_n_gates));

    always #(Period / 2) clk = ~clk;

    // Comparison
    string scenario = "power-up";
    int checks = 0;
    int mismatches_rtl = 0, mismatches_gates = 0;
    int scenario_rtl = 0, scenario_gates = 0;

    task automatic report(input string impl, input logic got, input string when);
        $display("mismatch %s at %0.3f ns (%s): ok %b, rst_n %b, reference %b [%s]", impl,
                 $realtime, when, ok, got, rst_n_ref, scenario);
    endtask

    task automatic compare(input string when);
        checks++;
        if (rst_n_rtl !== rst_n_ref) begin
            mismatches_rtl++;
            scenario_rtl++;
            if (mismatches_rtl <= 10) report("rtl", rst_n_rtl, when);
        end
        if (rst_n_gates !== rst_n_ref) begin
            mismatches_gates++;
            scenario_gates++;
            if (mismatches_gates <= 10) report("gates", rst_n_gates, when);
        end
    endtask

    // One sample Settle after the last input edge: an edge that comes sooner moves the sample
    // on, and its own sample then covers both. Icarus gives every forked copy of an automatic
    // task the last call's variables, so a single sampler takes the place of a fork per edge.
    realtime sample_due = 0.0;
    string sample_when = "";
    logic sample_pending = 1'b0;

    task automatic input_edge(input string when);
        sample_due = $realtime + Settle;
        sample_when = when;
        sample_pending = 1'b1;
    endtask

    always begin
        wait (sample_pending);
        while ($realtime < sample_due) #(sample_due - $realtime);
        sample_pending = 1'b0;
        compare(sample_when);
    end

    always @(posedge clk) input_edge("after clk");
    always @(ok) input_edge(ok ? "after ok rise" : "after ok fall");

    // The assert path has no clock and no flop in it, so rst_n must be low 1 ps after ok falls.
    always @(negedge ok) begin
        #0.001;
        if (ok === 1'b0) compare("ok low");
    end

    // Coverage
    int releases = 0, short_lows = 0, short_lows_across_edges = 0;
    realtime ok_low_since = 0.0, last_clk_edge = -1.0;

    always @(posedge clk) last_clk_edge = $realtime;
    always @(posedge rst_n_ref) releases++;
    always @(negedge ok) ok_low_since = $realtime;
    always @(posedge ok)
        if ($realtime - ok_low_since < CellDelay) begin
            short_lows++;
            if (last_clk_edge > ok_low_since) short_lows_across_edges++;
        end

    // Stimulus rules
    function automatic real since_edge(input real t);
        return t - FirstEdge - Period * $floor((t - FirstEdge) / Period);
    endfunction

    function automatic real to_next_edge(input real t);
        return Period - since_edge(t);
    endfunction

    // ok never moves on a rising clk edge, where the order of the two is arbitrary. A low pulse
    // shorter than the cells' clear delay must not end within that delay of an edge: the model's
    // flops would still be clearing when clocked, which in silicon is a pulse-width and recovery
    // violation. Those lows are run apart in logic_narrow_tb, where the misses are listed.
    realtime ok_fell = -1.0e9;

    task automatic drive_ok(input logic value);
        real t;
        t = $realtime;
        if (value === ok) return;
        if (since_edge(t) < 1.0e-6 || to_next_edge(t) < 1.0e-6)
            $fatal(1, "stimulus: ok moves on a clk edge at %0.3f ns [%s]", t, scenario);
        if (value && t - ok_fell < CellDelay && to_next_edge(t) < CellDelay)
            $fatal(1, "stimulus: ok rises %0.3f ns before an edge after a %0.3f ns low [%s]",
                   to_next_edge(t), t - ok_fell, scenario);
        if (!value) ok_fell = t;
        ok = value;
    endtask

    task automatic edges(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Wait for the next rising edge, then delay.
    task automatic after_edge(input real delay);
        @(posedge clk);
        #(delay);
    endtask

    task automatic low_pulse(input real width);
        drive_ok(1'b0);
        #(width);
        drive_ok(1'b1);
    endtask

    task automatic high_pulse(input real width);
        drive_ok(1'b1);
        #(width);
        drive_ok(1'b0);
    endtask

    task automatic begin_scenario(input string name);
        scenario = name;
        scenario_rtl = 0;
        scenario_gates = 0;
    endtask

    task automatic end_scenario;
        #(Settle + 1.0);
        if (scenario_rtl != 0 || scenario_gates != 0)
            $display("scenario failed: %s (rtl %0d, gates %0d)", scenario, scenario_rtl,
                     scenario_gates);
    endtask

    // Rise at a phase, then check that the reference itself releases on the 64th edge.
    task automatic release_at(input real phase);
        after_edge(phase);
        drive_ok(1'b1);
        edges(ReleaseEdge - 1);
        #0.001;
        if (rst_n_ref !== 1'b0) $fatal(1, "reference released before edge %0d", ReleaseEdge);
        edges(1);
        #0.001;
        if (rst_n_ref !== 1'b1) $fatal(1, "reference did not release on edge %0d", ReleaseEdge);
    endtask

    task automatic fall_and_hold(input real phase, input int low_edges);
        after_edge(phase);
        drive_ok(1'b0);
        edges(low_edges);
    endtask

    // Stimulus sets
    real rise_phases[] = '{0.001, 0.01, 0.1, 0.5, 0.999, 1.0, 1.001, 1.5, 1.999, 2.0, 2.5, 5.0,
                           10.0, 25.0, 49.999, 50.0, 50.001, 75.0, 97.5, 98.0, 98.999, 99.0,
                           99.001, 99.5, 99.9, 99.99, 99.999};
    real fall_phases[] = '{0.001, 0.5, 1.0, 1.5, 37.0, 99.0, 99.5, 99.999};
    int  low_edges[] = '{1, 2, 3, 10, 63, 64, 65, 100, 500};
    real widths[] = '{0.005, 0.01, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 0.999, 1.0, 1.5, 2.0, 3.0, 5.0,
                      10.0, 30.0, 49.0, 99.0, 100.0, 101.0, 150.0, 199.0, 250.0, 1000.0, 7000.0};

    // Random sequence
    integer seed = Seed;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    function automatic real log_uniform(input real low, input real high);
        return low * ((high / low) ** uniform(0.0, 1.0));
    endfunction

    function automatic real random_interval();
        int pick;
        pick = $unsigned($random(seed)) % 100;
        if (pick < 25) return log_uniform(0.005, 1.0);
        else if (pick < 45) return log_uniform(1.0, 100.0);
        else if (pick < 60) return log_uniform(100.0, 6000.0);
        else if (pick < 80) return uniform(6200.0, 6600.0);
        else return uniform(6600.0, 15000.0);
    endfunction

    task automatic random_sequence(input int intervals);
        real width, t_end;
        for (int i = 0; i < intervals; i++) begin
            width = $floor(random_interval() * 1000.0 + 0.5) / 1000.0;
            if (width < 0.005) width = 0.005;
            t_end = $realtime + width;
            // A short low that would end just before an edge is stretched across it instead.
            if (!ok && width < CellDelay && to_next_edge(t_end) < CellDelay)
                width = width + 2.0 * to_next_edge(t_end);
            t_end = $realtime + width;
            if (since_edge(t_end) < 1.0e-6 || to_next_edge(t_end) < 1.0e-6) width = width + 0.002;
            #(width);
            drive_ok(!ok);
        end
    endtask

    initial begin
        // Power-up: every flop starts X, ok low.
        begin_scenario("power-up, ok low for 3 edges");
        edges(3);
        end_scenario();

        foreach (rise_phases[i]) begin
            begin_scenario($sformatf("release %0.3f ns after an edge, fall %0.3f ns after one",
                                     rise_phases[i], fall_phases[i % fall_phases.size()]));
            release_at(rise_phases[i]);
            edges(5);
            fall_and_hold(fall_phases[i % fall_phases.size()], 2);
            end_scenario();
        end

        foreach (low_edges[i]) begin
            begin_scenario($sformatf("ok held low for %0d edges", low_edges[i]));
            release_at(30.0);
            fall_and_hold(20.0, low_edges[i]);
            end_scenario();
        end

        foreach (widths[i]) begin
            real w;
            w = widths[i];

            begin_scenario($sformatf("%0.3f ns low pulse mid-count", w));
            after_edge(30.0);
            drive_ok(1'b1);
            edges(30);
            #20.0;
            low_pulse(w);
            edges(ReleaseEdge + 5);
            fall_and_hold(20.0, 2);
            end_scenario();

            begin_scenario($sformatf("%0.3f ns low pulse across an edge", w));
            after_edge(30.0);
            drive_ok(1'b1);
            edges(40);
            if (w / 2.0 < Period) #(Period - w / 2.0);
            else #37.0;
            low_pulse(w);
            edges(ReleaseEdge + 5);
            fall_and_hold(20.0, 2);
            end_scenario();

            begin_scenario($sformatf("%0.3f ns low pulse ending before the 64th edge", w));
            after_edge(30.0);
            drive_ok(1'b1);
            edges(ReleaseEdge - 1);
            #((Period - Settle - w > 10.0) ? Period - Settle - w : 10.0);
            low_pulse(w);
            edges(ReleaseEdge + 5);
            fall_and_hold(20.0, 2);
            end_scenario();

            begin_scenario($sformatf("%0.3f ns low pulse 0.5 ns after the 64th edge", w));
            after_edge(30.0);
            drive_ok(1'b1);
            edges(ReleaseEdge);
            #0.5;
            low_pulse(w);
            edges(ReleaseEdge + 5);
            fall_and_hold(20.0, 2);
            end_scenario();

            begin_scenario($sformatf("%0.3f ns low pulse after release", w));
            release_at(30.0);
            edges(10);
            #33.0;
            low_pulse(w);
            edges(ReleaseEdge + 5);
            fall_and_hold(20.0, 2);
            end_scenario();

            begin_scenario($sformatf("%0.3f ns high pulse while low, between edges", w));
            after_edge(30.0);
            high_pulse(w);
            edges(3);
            end_scenario();

            begin_scenario($sformatf("%0.3f ns high pulse while low, across an edge", w));
            after_edge(0.0);
            if (w / 2.0 < Period) #(Period - w / 2.0);
            else #37.0;
            high_pulse(w);
            edges(3);
            end_scenario();
        end

        begin_scenario($sformatf("random sequence, %0d intervals, seed %0d", RandomIntervals,
                                 Seed));
        after_edge(10.0);
        random_sequence(RandomIntervals);
        #20.0;
        drive_ok(1'b0);
        edges(2);
        end_scenario();

        $display("coverage: %0d releases, %0d lows under %0.1f ns, %0d of them across an edge",
                 releases, short_lows, CellDelay, short_lows_across_edges);
        $display("result logic_tb rtl: %0d checks, %0d mismatches", checks, mismatches_rtl);
        $display("result logic_tb gates: %0d checks, %0d mismatches", checks, mismatches_gates);
        $display("end logic_tb");
        $finish;
    end
endmodule
