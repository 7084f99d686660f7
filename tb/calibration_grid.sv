// Every pump code of pll_ctrl_gain, one line a (half, band, scale, band_measured), for tests/test_logic_calibration.py.
module calibration_grid;

    localparam int DIFFERENCE_LOW  = -4;
    localparam int DIFFERENCE_HIGH = 511;
    localparam int CODE_CYCLES     = 9;

    logic              clk = 1'b0, reset_n = 1'b0, calibrated = 1'b1;
    logic              ready;
    logic [3:0]        half;
    logic [2:0]        band, band_measured;
    logic [4:0]        scale;
    logic signed [9:0] difference;
    logic [5:0]        auto_code, calibrated_code;
    logic              clamped;
    integer            out;
    string             path;

    pll_ctrl_gain gain (.*);

    // Every change of an operand must give ready low for exactly CODE_CYCLES clock edges.
    task automatic settle;
        for (int cycle = 0; cycle < CODE_CYCLES; cycle++) begin
            if (ready) $fatal(1, "ready %0d cycles after a change", cycle);
            #1 clk = 1'b1;
            #1 clk = 1'b0;
        end
        if (ready !== 1'b1) $fatal(1, "ready is %b %0d cycles after a change", ready, CODE_CYCLES);
    endtask

    initial begin
        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "cannot write %s", path);
        $fwrite(out, "differences %0d %0d\n", DIFFERENCE_LOW, DIFFERENCE_HIGH);
        #1 reset_n = 1'b1;
        for (int h = 4; h <= 8; h++)
            for (int b = 0; b < 8; b++)
                for (int s = 0; s < 32; s++)
                    for (int measured = 0; measured < 8; measured++) begin
                        half          = 4'(h);
                        band          = 3'(b);
                        scale         = 5'(s);
                        band_measured = 3'(measured);
                        difference    = 10'(DIFFERENCE_LOW);
                        #1;
                        settle();
                        $fwrite(out, "%0d %0d %0d %0d %0d", h, b, s, measured, auto_code);
                        for (int d = DIFFERENCE_LOW; d <= DIFFERENCE_HIGH; d++) begin
                            difference = 10'(d);
                            #1;
                            if (d != DIFFERENCE_LOW) settle();
                            $fwrite(out, " %0d", {clamped, calibrated_code});
                        end
                        $fwrite(out, "\n");
                    end
        $fclose(out);
        $finish;
    end

endmodule
