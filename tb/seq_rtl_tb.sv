// Self-checking Icarus bench for rtl/navdet_seq.sv (the RTL alone).
//   make test-seq-rtl     (prints "N passed, M failed"; exits non-zero on any failure)
//
// Reference: rst_n = ok && (rising clk edges since ok last rose) >= 64. A checker compares the
// design with it 1 ns after every rising clk edge and 1 ps after every ok edge, and flags X on
// rst_n. Cases: release at several ok phases within the clock period, ok glitches mid-count, at
// the last count and after release, and arbitrary power-up states with ok held high.
`timescale 1ns / 1ps
module seq_rtl_tb;
    localparam real Period = 100.0;  // 10 MHz CLK
    localparam int Edges = 64;

    logic clk = 1'b0;
    logic ok = 1'b0;
    wire  rst_n;

    navdet_seq dut (.clk(clk), .ok(ok), .rst_n(rst_n));

    always #(Period / 2) clk = ~clk;  // rising edges at 50, 150, 250, ... ns

    // Reference model: edges counted since ok rose, cleared while ok is low.
    int ref_edges = 0;
    logic checking = 1'b0;  // off while a case starts from an arbitrary state
    always @(posedge clk or negedge ok)
        if (!ok) ref_edges <= 0;
        else if (ref_edges < 1000) ref_edges <= ref_edges + 1;
    wire ref_rst_n = ok && (ref_edges >= Edges);

    int passed = 0, failed = 0, case_errors = 0;
    string case_name;

    task automatic mismatch(input string where);
        case_errors++;
        if (case_errors <= 5)
            $display("  MISMATCH %s at %0t ns: ok=%b rst_n=%b ref=%b edges=%0d", where, $time,
                     ok, rst_n, ref_rst_n, ref_edges);
    endtask

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'bx || rst_n === 1'bz) mismatch("X on rst_n");
        else if (checking && rst_n !== ref_rst_n) mismatch("after clk");
    end
    always @(ok) begin
        #0.001;  // assert path: rst_n must follow ok within the same time step
        if (!ok && rst_n !== 1'b0) mismatch("ok low, rst_n not low");
        else if (checking && rst_n !== ref_rst_n) mismatch("after ok edge");
    end

    task automatic begin_case(input string name);
        case_name = name;
        case_errors = 0;
    endtask
    task automatic end_case;
        if (case_errors == 0) begin
            passed++;
            $display("PASS %s", case_name);
        end else begin
            failed++;
            $display("FAIL %s (%0d mismatches)", case_name, case_errors);
        end
    endtask

    task automatic edges(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Count the rising edges from ok's rise to rst_n's rise, with the checker running.
    task automatic release_at(input real phase, input int hold);
        int n;
        ok = 1'b0;
        edges(3);
        #(phase);
        ok = 1'b1;
        n = 0;
        while (rst_n !== 1'b1 && n < Edges + 10) begin
            @(posedge clk);
            n++;
            #1;
        end
        if (n != Edges) begin
            case_errors++;
            $display("  released after %0d edges, expected %0d", n, Edges);
        end
        edges(hold);
    endtask

    // Release at several phases after a rising edge (period 100 ns; never on an edge).
    real phases[] = '{0.5, 1.0, 10.0, 37.0, 49.0, 50.0, 51.0, 75.0, 99.0, 99.5};
    integer seed = 7;

    initial begin
        checking = 1'b1;
        #1;
        foreach (phases[i]) begin
            begin_case($sformatf("release, ok rises %0.1f ns after an edge", phases[i]));
            release_at(phases[i], 20);
            end_case();
        end

        // Glitch mid-count, between two edges (5 ns low): count restarts from its end.
        begin_case("glitch 5 ns low at edge 30, between edges");
        ok = 1'b0; edges(2); #20; ok = 1'b1;
        edges(30); #20; ok = 1'b0; #5; ok = 1'b1;
        edges(Edges + 20);
        end_case();

        // Glitch spanning clock edges (250 ns low) mid-count.
        begin_case("glitch 250 ns low at edge 40, spanning edges");
        ok = 1'b0; edges(2); #20; ok = 1'b1;
        edges(40); #20; ok = 1'b0; #250; ok = 1'b1;
        edges(Edges + 20);
        end_case();

        // Glitch between edge 63 and edge 64: no release at 64.
        begin_case("glitch 1 ns low just before edge 64");
        ok = 1'b0; edges(2); #20; ok = 1'b1;
        edges(63); #98; ok = 1'b0; #1; ok = 1'b1;
        edges(Edges + 20);
        end_case();

        // Glitch after release: rst_n falls with ok (no clock), then 64 edges again.
        begin_case("glitch 3 ns low after release");
        ok = 1'b0; edges(2); #20; ok = 1'b1;
        edges(Edges + 10); #33; ok = 1'b0; #3; ok = 1'b1;
        edges(Edges + 20);
        end_case();

        // Glitch across an edge after release, with the clock edge inside the low pulse.
        begin_case("glitch 20 ns low across an edge after release");
        edges(5); #90; ok = 1'b0; #20; ok = 1'b1;
        edges(Edges + 20);
        end_case();

        // Arbitrary power-up states with ok held high: done = 1 is reached within 66 edges
        // and then holds (the start-up reset itself is the level shifter's job).
        checking = 1'b0;
        for (int k = 0; k < 12; k++) begin
            int n;
            logic [8:0] st;
            case (k)  // {count, done, sync2, sync1}: the wrap and the terminal states, then random
                0: st = {6'd62, 3'b011};
                1: st = {6'd63, 3'b011};
                2: st = {6'd61, 3'b001};
                3: st = {6'd0, 3'b100};
                default: st = 9'($random(seed));
            endcase
            begin_case($sformatf("power-up state %03h, ok high", st));
            ok = 1'b1;
            @(negedge clk);
            dut.sync1 = st[0]; dut.sync2 = st[1]; dut.done = st[2]; dut.count = st[8:3];
            #1;
            if (dut.done && rst_n !== 1'b1) begin
                case_errors++;
                $display("  done = 1 but rst_n = %b", rst_n);
            end
            n = 0;
            while (rst_n !== 1'b1 && n < 100) begin
                @(posedge clk);
                n++;
                #1;
            end
            if (n > Edges + 2) begin
                case_errors++;
                $display("  released after %0d edges, at most %0d allowed", n, Edges + 2);
            end
            for (int j = 0; j < 100; j++) begin
                @(posedge clk);
                #1;
                if (rst_n !== 1'b1) begin
                    case_errors++;
                    $display("  rst_n fell %0d edges after release with ok high", j + 1);
                    break;
                end
            end
            end_case();
            ok = 1'b0;  // back to a defined state for the next case
            #10;
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "navdet_seq RTL: %0d cases failed", failed);
        $finish;
    end
endmodule
