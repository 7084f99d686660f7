// pll_top: behavioural model of the pohaku-ring analog macro, for simulation with pll_ctrl.
// It runs the loop model's equations event by event: a tristate PFD with its reset delay, a pump of
// icp steps into the R-C1-C2 filter (solved exactly between events), an oscillator whose phase follows
// the measured band curve at Vdiff, the divider and the early/late lock detector. Under preset, tapp or
// tapn moves the preset's reference to +0.1 or -0.1 V. The numbers come from
// one corner's generated include, pll_top_params_tt.svh by default, or _ss or _ff when PLL_TOP_CORNER_SS
// or PLL_TOP_CORNER_FF is defined. There is no noise, spur, supply or temperature dependence.

`timescale 1ps/1fs

module pll_top (
    input  wire vdd,
    input  wire vss,
    input  wire ref_in,
    input  wire pd,
    input  wire preset,
    input  wire tapp,
    input  wire tapn,
    input  wire hold,
    input  wire icp0,
    input  wire icp1,
    input  wire icp2,
    input  wire icp3,
    input  wire icp4,
    input  wire icp5,
    input  wire band0,
    input  wire band1,
    input  wire band2,
    input  wire m0,
    input  wire m1,
    input  wire m2,
    input  wire div_rst,
    input  wire bypass,
    input  wire out_en,
    input  wire osc_off,
    output wire clk_out,
    output wire div_out,
    output wire early,
    output wire late
);

`ifdef PLL_TOP_CORNER_SS
    `include "pll_top_params_ss.svh"
`elsif PLL_TOP_CORNER_FF
    `include "pll_top_params_ff.svh"
`else
    `include "pll_top_params_tt.svh"
`endif

    localparam real PS = 1e-12;
    localparam real TAP_VOLTS = 0.1;

    // ------------------------------------------------------------------
    // parameter checks

    initial begin
        if (VDIFF_POINTS < 2 || BANDS != 8)
            $fatal(1, "pll_top: %0d Vdiff points and %0d bands in the %s parameters", VDIFF_POINTS, BANDS,
                   PARAMETER_CORNER);
        if (!(ICP_UNIT > 0 && R_FILTER > 0 && C1 > 0 && C2 > 0 && DIV_DELAY > 0 && PFD_RESET > 0 &&
              VDIFF_LIMIT > 0 && PRESET_RESISTANCE > 0 && LOCKDET_LATE > 0 && LOCKDET_EARLY > 0))
            $fatal(1, "pll_top: a scalar of the %s parameters is not positive", PARAMETER_CORNER);
        for (int point = 1; point < VDIFF_POINTS; point++)
            if (!(band_vdiff(point) > band_vdiff(point - 1)))
                $fatal(1, "pll_top: the Vdiff points of the %s parameters do not rise at point %0d",
                       PARAMETER_CORNER, point);
        for (int band = 0; band < BANDS; band++)
            for (int point = 0; point < VDIFF_POINTS; point++)
                if (!(band_freq(band, point) > 0))
                    $fatal(1, "pll_top: band %0d point %0d of the %s parameters is not a frequency", band, point,
                           PARAMETER_CORNER);
        $display("pll_top: corner %s, parameters of model bench run %s", PARAMETER_CORNER, PARAMETER_RUN);
    end

    // ------------------------------------------------------------------
    // band curves

    function automatic real clamp(input real vdiff);
        return vdiff > VDIFF_LIMIT ? VDIFF_LIMIT : (vdiff < -VDIFF_LIMIT ? -VDIFF_LIMIT : vdiff);
    endfunction

    // straight-line extension past the first and last points, as in the loop model
    function automatic real frequency(input int band, input real vdiff);
        int segment;
        segment = 0;
        while (segment < VDIFF_POINTS - 2 && vdiff >= band_vdiff(segment + 1))
            segment++;
        return band_freq(band, segment) + (vdiff - band_vdiff(segment)) *
               (band_freq(band, segment + 1) - band_freq(band, segment)) /
               (band_vdiff(segment + 1) - band_vdiff(segment));
    endfunction

    // ------------------------------------------------------------------
    // filter: x = (v, w), Vdiff across C2 and the voltage on C1
    //   C2 dv/dt = I - (v - w)/R - G v,   C1 dw/dt = (v - w)/R,   G = 1/(2 Rpreset) with preset
    // With eigenvalues l1, l2 of the 2x2 system and its projectors P1, P2, a piece of constant current
    // gives x(t) = (e1 P1 + e2 P2) x0 + (f1 P1 + f2 P2) (I/C2, 0), ek = exp(lk t), fk = (ek - 1)/lk.

    real rate [0:1][0:1];
    real projector [0:1][0:1][0:3];

    initial
        for (int mode = 0; mode < 2; mode++) begin
            real g, a, b, c, d, trace, det, slow, fast;
            g = mode ? 1.0 / (2.0 * PRESET_RESISTANCE) : 0.0;
            a = -(1.0 / R_FILTER + g) / C2;
            b = 1.0 / (R_FILTER * C2);
            c = 1.0 / (R_FILTER * C1);
            d = -1.0 / (R_FILTER * C1);
            trace = a + d;
            det = g / (R_FILTER * C1 * C2);
            fast = (trace - $sqrt(trace * trace - 4.0 * det)) / 2.0;
            slow = det / fast;
            rate[mode][0] = slow;
            rate[mode][1] = fast;

            // P1 = (A - l2)/(l1 - l2), P2 = (A - l1)/(l2 - l1), stored as vv, vw, wv, ww
            projector[mode][0][0] = (a - fast) / (slow - fast);
            projector[mode][0][1] = b / (slow - fast);
            projector[mode][0][2] = c / (slow - fast);
            projector[mode][0][3] = (d - fast) / (slow - fast);
            projector[mode][1][0] = (a - slow) / (fast - slow);
            projector[mode][1][1] = b / (fast - slow);
            projector[mode][1][2] = c / (fast - slow);
            projector[mode][1][3] = (d - slow) / (fast - slow);
        end

    // (exp(l t) - 1)/l, which is t on the charge mode without preset
    function automatic real charge_gain(input real lambda, input real t);
        real x;
        x = lambda * t;
        if (x < 1e-5 && x > -1e-5)
            return t * (1.0 + x / 2.0 + x * x / 6.0);
        return ($exp(x) - 1.0) / lambda;
    endfunction

    // one row of x(t): row 0 gives v, row 1 gives w
    function automatic real filter_state(input int row, input int mode, input real v0, input real w0,
                                         input real current, input real t);
        real value;
        value = 0.0;
        for (int k = 0; k < 2; k++) begin
            real decay, gain;
            decay = $exp(rate[mode][k] * t);
            gain = charge_gain(rate[mode][k], t);
            value += decay * (projector[mode][k][2 * row] * v0 + projector[mode][k][2 * row + 1] * w0) +
                     gain * projector[mode][k][2 * row] * current / C2;
        end
        return value;
    endfunction

    // ------------------------------------------------------------------
    // state

    wire       powered = vdd === 1'b1 && vss === 1'b0;
    wire [5:0] icp_pins = {icp5, icp4, icp3, icp2, icp1, icp0};
    wire [2:0] band_pins = {band2, band1, band0};
    wire [2:0] m_pins = {m2, m1, m0};

    real    v, w;          // Vdiff and the C1 voltage (V)
    real    phase;         // oscillator cycles since it started
    real    updated;       // time of the state (s)
    int     half_cycles;   // oscillator toggles since it started
    int     epoch;         // count of oscillator starts
    logic   up, dn, both;
    logic   running;

    // the controls in force since the last update
    logic       active_q, preset_q, hold_q;
    real        tap_q;
    logic [5:0] icp_q;
    logic [2:0] band_q;

    real  edge_time;

    initial begin
        v = 0.0;
        w = 0.0;
        phase = 0.0;
        updated = 0.0;
        half_cycles = 0;
        epoch = 0;
        up = 1'b0;
        dn = 1'b0;
        both = 1'b0;
        running = 1'b0;
        active_q = 1'b0;
        preset_q = 1'b1;
        hold_q = 1'b1;
        tap_q = 0.0;
        icp_q = '0;
        band_q = '0;
        edge_time = -1.0;
    end

    function automatic real now();
        return $realtime * PS;
    endfunction

    function automatic real pump_current();
        if (!active_q || $isunknown(icp_q))
            return 0.0;
        return icp_q * ICP_UNIT * ((up && !dn) ? 1.0 : ((dn && !up) ? -1.0 : 0.0));
    endfunction

    // the pump and, under preset, the tap's pull through the preset conductance
    function automatic real filter_current();
        return pump_current() + (preset_q ? tap_q * TAP_VOLTS / (2.0 * PRESET_RESISTANCE) : 0.0);
    endfunction

    function automatic int band_index();
        return $isunknown(band_q) ? 0 : int'(band_q);
    endfunction

    // Bring the filter and the oscillator phase to the present time under the controls in force. The
    // phase is the integral of the band curve over the piece, by Simpson's rule on the exact Vdiff.
    task automatic advance();
        real step, current, v_mid, v_end, w_end;
        int  mode;
        step = now() - updated;
        if (step > 0.0) begin
            current = filter_current();
            mode = preset_q ? 1 : 0;
            v_mid = filter_state(0, mode, v, w, current, step / 2.0);
            v_end = filter_state(0, mode, v, w, current, step);
            w_end = filter_state(1, mode, v, w, current, step);
            if (running)
                phase += step / 6.0 * (frequency(band_index(), clamp(v)) +
                                       4.0 * frequency(band_index(), clamp(v_mid)) +
                                       frequency(band_index(), clamp(v_end)));
            v = clamp(v_end);
            w = clamp(w_end);
        end
        updated = now();
    endtask

    // ------------------------------------------------------------------
    // controls

    always @(powered or pd or preset or tapp or tapn or hold or icp_pins or band_pins or osc_off) begin
        logic was_running, was_holding;
        advance();
        was_running = running;
        was_holding = hold_q;
        active_q = powered && pd === 1'b0;
        preset_q = preset !== 1'b0;
        if (tapp === 1'b1 && tapn === 1'b1)
            $error("pll_top: tapp and tapn both high at %t", $realtime);
        tap_q = (tapp === 1'b1 && tapn !== 1'b1) ? 1.0 : ((tapn === 1'b1 && tapp !== 1'b1) ? -1.0 : 0.0);
        hold_q = hold !== 1'b0 || !active_q;
        icp_q = icp_pins;
        band_q = band_pins;
        running = active_q && osc_off === 1'b0;
        if (hold_q) begin
            up = 1'b0;
            dn = 1'b0;
        end else if (was_holding && edge_time == now()) begin
            // hold released by the logic on this reference edge: the edge counts, as in the loop model
            up = 1'b1;
        end
        both = up && dn;
        if (running && !was_running) begin
            phase = 0.0;
            half_cycles = 0;
            epoch++;
        end
    end

    // ------------------------------------------------------------------
    // PFD

    wire  divided;

    always @(posedge ref_in) begin
        advance();
        edge_time = now();
        if (!hold_q)
            up = 1'b1;
        both = up && dn;
    end

    always @(posedge divided) begin
        advance();
        if (!hold_q)
            dn = 1'b1;
        both = up && dn;
    end

    always @(posedge both) begin
        #(PFD_RESET / PS);
        advance();
        up = 1'b0;
        dn = 1'b0;
        both = 1'b0;
    end

    // ------------------------------------------------------------------
    // lock detector: UP alone late after the reference edge, DN alone late after the divided edge

    logic late_q = 1'b0, early_q = 1'b0;

    always @(posedge ref_in) begin
        #(LOCKDET_LATE / PS);
        late_q = up && !dn && active_q;
    end

    always @(posedge divided) begin
        #(LOCKDET_EARLY / PS);
        early_q = dn && !up && active_q;
    end

    // ------------------------------------------------------------------
    // oscillator: a toggle at every half cycle of phase

    logic vco = 1'b0;

    always begin
        if (!running) begin
            vco = 1'b0;
            @(posedge running);
        end else begin
            int  started;
            real left, f_now, f_next, delay;
            advance();
            started = epoch;
            left = (half_cycles + 1) / 2.0 - phase;
            f_now = frequency(band_index(), v);

            // trapezoidal step over the filter's path with the present pump current
            delay = left > 0.0 ? left / f_now : 0.0;
            f_next = frequency(band_index(), clamp(filter_state(0, preset_q ? 1 : 0, v, w, filter_current(), delay)));
            delay = left > 0.0 ? 2.0 * left / (f_now + f_next) : 0.0;
            #((delay > 1e-15 ? delay : 1e-15) / PS);

            if (running && epoch == started) begin
                advance();
                half_cycles++;
                vco = ~vco;
            end
        end
    end

    // ------------------------------------------------------------------
    // divider: N = 2 (m + 1) oscillator cycles, high for half of them, held low by div_rst

    int   count;
    logic divided_q = 1'b0;

    always @(posedge vco or posedge div_rst or negedge running) begin
        if (div_rst !== 1'b0 || !running) begin
            count = 0;
            divided_q = 1'b0;
        end else begin
            count++;
            if (count >= 2 * (m_pins + 1)) begin
                count = 0;
                divided_q = 1'b1;
            end else if (count == m_pins + 1) begin
                divided_q = 1'b0;
            end
        end
    end

    assign #(DIV_DELAY / PS) divided = divided_q;

    // ------------------------------------------------------------------
    // output switch: each side asks only while the other's enable is low, and its request passes a
    // rising-edge then a falling-edge flop of its own clock; a stopped oscillator clears its side at once

    logic vco_sync = 1'b0, vco_enable = 1'b0, ref_sync = 1'b0, ref_enable = 1'b0, enable_latch = 1'b0;
    wire  vco_request = bypass === 1'b0 && !ref_enable;
    wire  ref_request = bypass === 1'b1 && !vco_enable;
    wire  selected_clock = (vco && vco_enable) || (ref_in === 1'b1 && ref_enable);

    always @(posedge vco or negedge running)
        vco_sync <= running && vco_request;

    always @(negedge vco or negedge running)
        vco_enable <= running && vco_sync;

    always @(posedge ref_in)
        ref_sync <= ref_request;

    always @(negedge ref_in)
        ref_enable <= ref_sync;

    // out_en gate: a latch open while the selected clock is low
    always @(selected_clock or out_en)
        if (!selected_clock)
            enable_latch = out_en === 1'b1;

    assign clk_out = powered ? selected_clock && enable_latch : 1'bx;
    assign div_out = powered ? divided : 1'bx;
    assign early = powered ? early_q : 1'bx;
    assign late = powered ? late_q : 1'bx;

endmodule
