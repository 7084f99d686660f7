// Open-loop probe of the behavioural pll_top for tests/test_behavioural.py; plusargs pick the mode.

`timescale 1ps/1fs

module probe;

    localparam real REF_HIGH = 1666.667, REF_LOW = 1666.666;
    localparam real REF_FIRST = 1000.0;

    logic ref_in = 1'b0;
    logic pd = 1'b0, preset = 1'b1, hold = 1'b1, div_rst = 1'b1, bypass = 1'b0, out_en = 1'b1, osc_off = 1'b0;
    logic [5:0] icp = 6'd32;
    logic [2:0] band = 3'd0, m = 3'd7;
    wire clk_out, div_out, early, late;

    // by position, in the order of the .subckt line
    pll_top analog (1'b1, 1'b0, ref_in, pd, preset, 1'b0, 1'b0, hold, icp[0], icp[1], icp[2], icp[3], icp[4], icp[5],
                    band[0], band[1], band[2], m[0], m[1], m[2], div_rst, bypass, out_en, osc_off,
                    clk_out, div_out, early, late);

    initial begin
        #(REF_FIRST);
        forever begin
            ref_in = 1'b1;
            #(REF_HIGH) ref_in = 1'b0;
            #(REF_LOW);
        end
    end

    // edge log
    logic logging = 1'b0;
    int   clk_edges = 0, div_edges = 0;

    always @(posedge clk_out) begin
        clk_edges++;
        if (logging) $display("clk %.3f", $realtime);
    end

    always @(posedge div_out) begin
        div_edges++;
        if (logging) $display("div %.3f", $realtime);
    end

    always @(posedge ref_in)
        if (logging) $display("ref %.3f", $realtime);

    always @(negedge ref_in)
        if (logging) $display("flags %.3f %0d %0d", $realtime, early, late);

    task automatic window(input string name);
        #20000;
        clk_edges = 0;
        div_edges = 0;
        #200000;
        $display("window %s clk %0d div %0d", name, clk_edges, div_edges);
    endtask

    initial begin
        string mode;
        int value, cycles, first_edge;
        real release_ps;

        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "probe: no +mode");
        if ($value$plusargs("band=%d", value)) band = value;
        if ($value$plusargs("m=%d", value)) m = value;
        if ($value$plusargs("icp=%d", value)) icp = value;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 100;

        // frequency(band, Vdiff) on a grid, and past the ends of the curve
        if (mode == "curve") begin
            for (int b = 0; b < 8; b++)
                for (int step = -6; step <= 6; step++)
                    $display("curve %0d %.3f %.6f", b, step * 0.05, analog.frequency(b, step * 0.05));

        // preset and hold: clk_out and div_out at Vdiff = 0
        end else if (mode == "open") begin
            #10000;
            div_rst = 1'b0;
            #100000;
            logging = 1'b1;
            #(cycles * (REF_HIGH + REF_LOW));
            logging = 1'b0;

        // the loop closed at a reference edge, the divider started so that its first edge follows it
        end else if (mode == "track") begin
            if (!$value$plusargs("release_ps=%f", release_ps)) $fatal(1, "probe: no +release_ps");
            if (!$value$plusargs("first_edge=%d", first_edge)) $fatal(1, "probe: no +first_edge");
            logging = 1'b1;
            #(release_ps);
            div_rst = 1'b0;
            #(REF_FIRST + first_edge * (REF_HIGH + REF_LOW) - $realtime);
            preset = 1'b0;
            hold = 1'b0;
            #(cycles * (REF_HIGH + REF_LOW));
            logging = 1'b0;
            $display("vdiff end %.6f", analog.v);

        // hold after the loop has pulled, then preset
        end else if (mode == "hold") begin
            #10000;
            div_rst = 1'b0;
            #(REF_FIRST + 10 * (REF_HIGH + REF_LOW) - $realtime);
            preset = 1'b0;
            hold = 1'b0;
            #(cycles * (REF_HIGH + REF_LOW));
            hold = 1'b1;
            #20000;
            $display("vdiff hold %.6f", analog.v);
            #1000000;
            $display("vdiff held %.6f", analog.v);
            preset = 1'b1;
            #2000000;
            $display("vdiff preset %.6f", analog.v);

        // output switch, gate, divider hold and power-down, one window each
        end else if (mode == "output") begin
            #10000;
            div_rst = 1'b0;
            out_en = 1'b0;
            window("gated");
            out_en = 1'b1;
            window("running");
            bypass = 1'b1;
            window("bypass");
            osc_off = 1'b1;
            window("bypass_osc_off");
            bypass = 1'b0;
            window("osc_off");
            osc_off = 1'b0;
            div_rst = 1'b1;
            window("div_rst");
            div_rst = 1'b0;
            pd = 1'b1;
            window("pd");

        end else begin
            $fatal(1, "probe: unknown mode %s", mode);
        end
        $display("probe done");
        $finish;
    end

endmodule
