`timescale 1ps / 1fs

// pll_ctrl as the start-up deck's d_cosim sees it: one input vector and one output vector, most significant
// bit first in the deck's lists. A small bus master plays the system. After reset it writes CTRL (enable and
// out_en) and then DIV = 8 (N = 16) over APB, as firmware would, and the wrapper logs the sequencer.

module startup_ctrl (
    input  wire [4:0]  pins_in,
    output wire [21:0] pins_out
);

    wire ref_in  = pins_in[4];
    wire rst_n   = pins_in[3];
    wire div_out = pins_in[2];
    wire early   = pins_in[1];
    wire late    = pins_in[0];

    wire        pd, preset, tap_p, tap_n, hold, div_rst, bypass, out_en, osc_off, locked;
    wire [5:0]  icp;
    wire [2:0]  band, m;
    wire [31:0] prdata;
    wire        pready, pslverr;

    reg        psel, penable;
    reg [7:0]  paddr;
    reg [31:0] pwdata;
    reg [2:0]  step;

    pll_ctrl dut (
        .ref_in(ref_in), .rst_n(rst_n),
        .PSEL(psel), .PENABLE(penable), .PWRITE(1'b1), .PADDR(paddr), .PWDATA(pwdata),
        .PRDATA(prdata), .PREADY(pready), .PSLVERR(pslverr),
        .div_out(div_out), .early(early), .late(late),
        .pd(pd), .preset(preset), .tap_p(tap_p), .tap_n(tap_n), .hold(hold), .icp(icp), .band(band), .m(m),
        .div_rst(div_rst), .bypass(bypass), .out_en(out_en), .osc_off(osc_off), .locked(locked)
    );

    assign pins_out = {pd, preset, tap_p, tap_n, hold, icp, band, m, div_rst, bypass, out_en, osc_off, locked};

    // two APB writes, each a setup and an access cycle
    always @(posedge ref_in or negedge rst_n)
        if (!rst_n) begin
            step    <= 3'd0;
            psel    <= 1'b0;
            penable <= 1'b0;
            paddr   <= 8'h00;
            pwdata  <= 32'd0;
        end else begin
            case (step)
                3'd0: begin psel <= 1'b1; penable <= 1'b0; paddr <= 8'h00; pwdata <= 32'h5; end
                3'd1: penable <= 1'b1;
                3'd2: begin psel <= 1'b1; penable <= 1'b0; paddr <= 8'h04; pwdata <= 32'd8; end
                3'd3: penable <= 1'b1;
                3'd4: begin psel <= 1'b0; penable <= 1'b0; end
                default: ;
            endcase
            if (step != 3'd5)
                step <= step + 3'd1;
        end

    // one line for every change of the sequencer's state or outputs, read back by model/startup.py
    integer log_file;
    initial log_file = $fopen("startup_ctrl.log", "w");

    always @(dut.state or pins_out)
        if (rst_n === 1'b1) begin
            $fdisplay(log_file, "ctrl %0.1f state=%0d out=%b", $realtime, dut.state, pins_out);
            $fflush(log_file);
        end

    // the two tap counts as the sequencer takes them, at the edge that ends the low count
    always @(posedge ref_in)
        if (dut.state == dut.S_CAL_LOW && dut.cal_done) begin
            $fdisplay(log_file, "ctrl %0.1f cal high=%0d low=%0d band=%0d", $realtime, dut.high_count, dut.count,
                      dut.band_q);
            $fflush(log_file);
        end

    always @(posedge pslverr) begin
        $fdisplay(log_file, "ctrl %0.1f bus_error", $realtime);
        $fflush(log_file);
    end

endmodule
