// Every pump code of pll_ctrl_gain, one line a (half, band, scale, band_measured), for tests/test_logic_calibration.py.
module calibration_grid;

    localparam int DIFFERENCE_LOW  = -4;
    localparam int DIFFERENCE_HIGH = 511;

    logic [3:0]        half;
    logic [2:0]        band, band_measured;
    logic [4:0]        scale;
    logic signed [9:0] difference;
    logic [5:0]        auto_code, calibrated_code;
    logic              clamped;
    integer            out;
    string             path;

    pll_ctrl_gain gain (.*);

    initial begin
        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "cannot write %s", path);
        $fwrite(out, "differences %0d %0d\n", DIFFERENCE_LOW, DIFFERENCE_HIGH);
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
                        $fwrite(out, "%0d %0d %0d %0d %0d", h, b, s, measured, auto_code);
                        for (int d = DIFFERENCE_LOW; d <= DIFFERENCE_HIGH; d++) begin
                            difference = 10'(d);
                            #1;
                            $fwrite(out, " %0d", {clamped, calibrated_code});
                        end
                        $fwrite(out, "\n");
                    end
        $fclose(out);
        $finish;
    end

endmodule
