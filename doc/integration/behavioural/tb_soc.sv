// Example SoC testbench: pll_ctrl on the behavioural pll_top, lock at N = 16 and a relock at N = 12.

`timescale 1ps/1fs

module tb_soc;

    localparam logic [7:0] CTRL = 8'h00, DIV = 8'h04, STATUS = 8'h0C;
    localparam real REF_HIGH = 1666.667, REF_LOW = 1666.666;   // ps, 300 MHz
    localparam real REF_PERIOD = REF_HIGH + REF_LOW;
    localparam real TIMEOUT_US = 10.0;
    localparam int  MEASURE_CYCLES = 90;

    logic        ref_in = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    wire  [31:0] prdata;
    wire         pready, pslverr;

    wire       pd, preset, tap_p, tap_n, hold, div_rst, bypass, out_en, osc_off, locked;
    wire [5:0] icp;
    wire [2:0] band, m;
    wire       clk_out, div_out, early, late;

    always begin
        ref_in = 1'b1;
        #(REF_HIGH);
        ref_in = 1'b0;
        #(REF_LOW);
    end

    pll_ctrl control (
        .ref_in(ref_in), .rst_n(rst_n),
        .PSEL(psel), .PENABLE(penable), .PWRITE(pwrite), .PADDR(paddr), .PWDATA(pwdata),
        .PRDATA(prdata), .PREADY(pready), .PSLVERR(pslverr),
        .div_out(div_out), .early(early), .late(late),
        .pd(pd), .preset(preset), .tap_p(tap_p), .tap_n(tap_n), .hold(hold), .icp(icp), .band(band), .m(m), .div_rst(div_rst),
        .bypass(bypass), .out_en(out_en), .osc_off(osc_off), .locked(locked)
    );

    // buses split onto the macro's single-bit pins, bit 0 first
    pll_top analog (
        .vdd(1'b1), .vss(1'b0), .ref_in(ref_in), .pd(pd), .preset(preset), .tapp(tap_p), .tapn(tap_n),
        .hold(hold), .icp0(icp[0]), .icp1(icp[1]), .icp2(icp[2]), .icp3(icp[3]), .icp4(icp[4]), .icp5(icp[5]),
        .band0(band[0]), .band1(band[1]), .band2(band[2]), .m0(m[0]), .m1(m[1]), .m2(m[2]),
        .div_rst(div_rst), .bypass(bypass), .out_en(out_en), .osc_off(osc_off),
        .clk_out(clk_out), .div_out(div_out), .early(early), .late(late)
    );

    // ------------------------------------------------------------------
    // APB master on ref_in

    real access_end;

    task automatic apb_transfer(input logic write, input logic [7:0] address, input logic [31:0] data,
                                output logic [31:0] read_data);
        @(posedge ref_in);
        #100;
        psel = 1'b1;
        penable = 1'b0;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(posedge ref_in);
        #100;
        penable = 1'b1;
        if (pslverr !== 1'b0)
            $fatal(1, "tb_soc: PSLVERR on the access to %h", address);
        read_data = prdata;
        @(posedge ref_in);
        access_end = $realtime;
        #100;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        logic [31:0] ignored;
        apb_transfer(1'b1, address, data, ignored);
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        apb_transfer(1'b0, address, 32'd0, data);
    endtask

    // ------------------------------------------------------------------
    // clk_out frequency over a window of reference cycles

    logic measuring = 1'b0, dropped = 1'b0;
    int   edges;
    real  first_edge, last_edge;

    always @(posedge clk_out)
        if (measuring) begin
            if (edges == 0)
                first_edge = $realtime;
            last_edge = $realtime;
            edges++;
        end

    always @(negedge locked)
        if (measuring)
            dropped = 1'b1;

    task automatic window(input int n, output real hertz);
        edges = 0;
        @(posedge ref_in);
        measuring = 1'b1;
        repeat (MEASURE_CYCLES) @(posedge ref_in);
        measuring = 1'b0;
        if (edges < 2)
            $fatal(1, "tb_soc: no clk_out at N = %0d", n);
        hertz = (edges - 1) / ((last_edge - first_edge) * 1e-12);
    endtask

    // The lock bit comes while the phase is still settling, so the frequency is given for the window
    // that starts at lock and for the next one.
    task automatic measure(input int n, input real lock_us);
        logic [31:0] status;
        real first_hertz, hertz, target;
        dropped = 1'b0;
        window(n, first_hertz);
        window(n, hertz);
        target = n / (REF_PERIOD * 1e-12);
        apb_read(STATUS, status);
        $display("tb_soc: n = %0d lock_us = %.4f first_ppm = %.3f clk_out_hz = %.1f ppm = %.3f band = %0d icp = %0d held = %0d",
                 n, lock_us, (first_hertz / target - 1.0) * 1e6, hertz, (hertz / target - 1.0) * 1e6,
                 status[6:4], status[13:8], !dropped && locked);
    endtask

    task automatic wait_for_lock(input int n, input real since, output real lock_us);
        while (!locked && ($realtime - since) * 1e-6 < TIMEOUT_US)
            @(posedge ref_in or posedge locked);
        if (!locked)
            $fatal(1, "tb_soc: no lock at N = %0d within %.1f us", n, TIMEOUT_US);
        lock_us = ($realtime - since) * 1e-6;
    endtask

    // ------------------------------------------------------------------
    // start-up and relock

    initial begin
        real released, written, lock_us;

        // a falling edge, so that the asynchronous reset reaches every flop
        #100;
        rst_n = 1'b0;
        repeat (4) @(posedge ref_in);
        #100;
        rst_n = 1'b1;
        released = $realtime;

        // DIV first, inside the bias wait, so that the write does not restart a search
        apb_write(DIV, 32'd8);
        apb_write(CTRL, 32'h5);
        wait_for_lock(16, released, lock_us);
        measure(16, lock_us);

        apb_write(DIV, 32'd6);
        written = access_end;
        repeat (4) @(posedge ref_in);
        if (locked)
            $fatal(1, "tb_soc: the lock bit stayed set after the DIV write");
        wait_for_lock(12, written, lock_us);
        measure(12, lock_us);

        $display("tb_soc: done");
        $finish;
    end

endmodule
