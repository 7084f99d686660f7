`timescale 1ps / 1fs

// pll_ctrl: start-up, band calibration and lock supervision of the pohaku-ring PLL.
// After enable the sequencer waits for the bias, presets the control nodes with the pump
// idle and picks the band by a binary search that counts divided edges against the
// reference. With the pump still idle it then moves the preset to +0.1 V and -0.1 V, counts
// divided edges at N = 8 at each tap, and scales the pump code by the band's target over the
// measured difference. It closes the loop and declares lock from the running difference of
// the two counts and the lock detector's flags, stepping the band or searching again when a
// flag shows that the band cannot reach the target. A counter on div_out raises hold when
// the reference stops, and the loop relocks when it returns.
// The register map and the start-up timing are kept in the integration guide.

module pll_ctrl (
    input  logic        ref_in,
    input  logic        rst_n,

    // APB slave, PCLK = ref_in
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [7:0]  PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,

    // loop
    input  logic        div_out,
    input  logic        early,
    input  logic        late,
    output logic        pd,
    output logic        preset,
    output logic        tap_p,
    output logic        tap_n,
    output logic        hold,
    output logic [5:0]  icp,
    output logic [2:0]  band,
    output logic [2:0]  m,
    output logic        div_rst,
    output logic        bypass,
    output logic        out_en,
    output logic        osc_off,
    output logic        locked
);

    // The oscillator bias's filters are shorted for about 150 ns after pd falls (200 ns at ss), and its large
    // mirrors settle behind them, so the wait is 64 cycles (213 ns).
    localparam int BIAS_CYCLES    = 64;
    localparam int OFF_CYCLES     = 4;
    localparam int SETTLE_CYCLES  = 8;
    localparam int COUNT_CYCLES   = 64;
    localparam int RETURN_CYCLES  = 4;
    localparam int SLEW_CYCLES    = 150;
    localparam int TRACK_LIMIT    = 600;
    localparam int FLAG_CYCLES    = 16;
    localparam int GAP_CYCLES     = 8;
    localparam int STABLE_CYCLES  = 64;
    localparam int QUIET_CYCLES   = 32;
    localparam int MISS_CYCLES    = 4;
    localparam int MAX_STEPS      = 2;
    // Shorter than the taps' settling (66 cycles at ss from one tap to the other), so the counts read a few
    // per cent low; a longer wait took lock from reset past 3 us at ss with count errors.
    localparam int CAL_SETTLE_CYCLES = 32;
    localparam int CAL_COUNT_CYCLES  = 128;

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_DIV    = 2'd1;
    localparam logic [1:0] ADDR_PUMP   = 2'd2;
    localparam logic [1:0] ADDR_STATUS = 2'd3;

    // sequencer states, as read in STATUS; a plain vector, so that simulation starts it unknown
    localparam logic [3:0] S_OFF        = 4'd0;
    localparam logic [3:0] S_BIAS       = 4'd1;
    localparam logic [3:0] S_SETTLE     = 4'd2;
    localparam logic [3:0] S_COUNT      = 4'd3;
    localparam logic [3:0] S_CHOOSE     = 4'd4;
    localparam logic [3:0] S_REF_START  = 4'd5;
    localparam logic [3:0] S_SLEW       = 4'd6;
    localparam logic [3:0] S_TRACK      = 4'd7;
    localparam logic [3:0] S_LOCKED     = 4'd8;
    localparam logic [3:0] S_CAL_FAIL   = 4'd9;
    localparam logic [3:0] S_REF_RETURN = 4'd10;
    localparam logic [3:0] S_SHUTDOWN   = 4'd11;
    localparam logic [3:0] S_CAL_HIGH   = 4'd12;
    localparam logic [3:0] S_CAL_LOW    = 4'd13;
    localparam logic [3:0] S_CAL_END    = 4'd14;

    // ------------------------------------------------------------------
    // divided clock domain

    logic       div_reset_meta, div_reset_n;
    logic [5:0] div_count, div_gray;

    always_ff @(posedge div_out or negedge rst_n)
        if (!rst_n) begin
            div_reset_meta <= 1'b0;
            div_reset_n    <= 1'b0;
        end else begin
            div_reset_meta <= 1'b1;
            div_reset_n    <= div_reset_meta;
        end

    always_ff @(posedge div_out or negedge div_reset_n)
        if (!div_reset_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count + 6'd1;
            div_gray  <= (div_count + 6'd1) ^ ((div_count + 6'd1) >> 1);
        end

    // reference loss detector, cleared whenever the divider is held
    logic       detector_arm_n, detector_meta, detector_reset_n;
    logic [2:0] ref_gray;
    logic [2:0] ref_gray_meta, ref_gray_sync, ref_gray_last;
    logic [2:0] miss;
    logic       ref_missing;
    logic       div_rst_q;

    assign detector_arm_n = rst_n & ~div_rst_q;

    always_ff @(posedge div_out or negedge detector_arm_n)
        if (!detector_arm_n) begin
            detector_meta    <= 1'b0;
            detector_reset_n <= 1'b0;
        end else begin
            detector_meta    <= 1'b1;
            detector_reset_n <= detector_meta;
        end

    always_ff @(posedge div_out or negedge detector_reset_n)
        if (!detector_reset_n) begin
            ref_gray_meta <= '0;
            ref_gray_sync <= '0;
            ref_gray_last <= '0;
            miss           <= '0;
            ref_missing    <= 1'b0;
        end else begin
            ref_gray_meta <= ref_gray;
            ref_gray_sync <= ref_gray_meta;
            ref_gray_last <= ref_gray_sync;
            if (ref_gray_sync != ref_gray_last) begin
                miss        <= '0;
                ref_missing <= 1'b0;
            end else if (miss != 3'(MISS_CYCLES)) begin
                miss <= miss + 3'd1;
            end else begin
                ref_missing <= 1'b1;
            end
        end

    // Fast hold: a falling divided edge that finds the count of rising reference edges where the
    // last one left it has seen no reference edge in between. The divided output is high for about
    // half its period, so in lock this edge lies half a period from the reference edge and samples
    // a settled count, and hold rises half a period after a missing edge. Out of lock the sample
    // may go metastable, so the pin is masked until lock.
    logic [2:0] rise_count, rise_gray, rise_gray_meta;
    logic       edge_missed, detector_armed;

    always_ff @(negedge div_out or negedge detector_reset_n)
        if (!detector_reset_n) begin
            rise_gray_meta <= '0;
            edge_missed    <= 1'b0;
            detector_armed <= 1'b0;
        end else begin
            rise_gray_meta <= rise_gray;
            edge_missed    <= detector_armed && rise_gray == rise_gray_meta;
            detector_armed <= 1'b1;
        end

    // ------------------------------------------------------------------
    // reference domain reset release

    logic ref_reset_meta, ref_reset_n;

    always_ff @(posedge ref_in or negedge rst_n)
        if (!rst_n) begin
            ref_reset_meta <= 1'b0;
            ref_reset_n    <= 1'b0;
        end else begin
            ref_reset_meta <= 1'b1;
            ref_reset_n    <= ref_reset_meta;
        end

    // ------------------------------------------------------------------
    // reference falling edge: Gray count of the reference, synchronisers

    logic [2:0] ref_count;
    logic [5:0] gray_meta, gray_fall, gray_sync;
    logic       early_meta, early_fall, early_sync, late_meta, late_fall, late_sync;

    always_ff @(negedge ref_in or negedge ref_reset_n)
        if (!ref_reset_n) begin
            ref_count  <= '0;
            ref_gray   <= '0;
            gray_meta  <= '0;
            gray_fall  <= '0;
            early_meta <= 1'b0;
            early_fall <= 1'b0;
            late_meta  <= 1'b0;
            late_fall  <= 1'b0;
        end else begin
            ref_count  <= ref_count + 3'd1;
            ref_gray   <= (ref_count + 3'd1) ^ ((ref_count + 3'd1) >> 1);
            gray_meta  <= div_gray;
            gray_fall  <= gray_meta;
            early_meta <= early;
            early_fall <= early_meta;
            late_meta  <= late;
            late_fall  <= late_meta;
        end

    // Taken again on the rising edge before any logic, so that the Gray conversion and the
    // sequencer have a whole period whatever the reference's duty.
    always_ff @(posedge ref_in or negedge ref_reset_n)
        if (!ref_reset_n) begin
            rise_count <= '0;
            rise_gray  <= '0;
        end else begin
            rise_count <= rise_count + 3'd1;
            rise_gray  <= (rise_count + 3'd1) ^ ((rise_count + 3'd1) >> 1);
        end

    always_ff @(posedge ref_in or negedge ref_reset_n)
        if (!ref_reset_n) begin
            gray_sync  <= '0;
            early_sync <= 1'b0;
            late_sync  <= 1'b0;
        end else begin
            gray_sync  <= gray_fall;
            early_sync <= early_fall;
            late_sync  <= late_fall;
        end

    // ------------------------------------------------------------------
    // registers

    logic       enable_q, bypass_q, out_en_q, override_q;
    logic [2:0] override_band_q;
    logic [3:0] half_q;
    logic [5:0] icp_manual_q;
    logic       icp_auto_q;
    logic [4:0] icp_scale_q;
    logic       calibrate_q;
    logic       lost_sticky, cal_fail_sticky, ref_lost_sticky, clamp_sticky;
    logic       calibrated;
    logic signed [9:0] difference;
    logic [3:0] state;
    logic [2:0] band_q;
    logic [5:0] icp_in_use;

    logic setup_phase, access_phase, address_ok, write_error, bus_error, write_ok;
    logic [1:0] address;
    logic [31:0] read_value;

    assign setup_phase  = PSEL & ~PENABLE;
    assign access_phase = PSEL & PENABLE;
    assign address      = PADDR[3:2];
    assign address_ok   = (PADDR[7:4] == 4'd0) && (PADDR[1:0] == 2'd0);

    logic ctrl_error, div_error, pump_error, status_error;
    assign ctrl_error   = |PWDATA[31:7];
    assign div_error    = (|PWDATA[31:4]) || (PWDATA[3:0] < 4'd4) || (PWDATA[3:0] > 4'd8);
    // scale 0 in auto mode would make the code 0, and the loop could never lock
    assign pump_error   = PWDATA[7] || (|PWDATA[31:14]) || (PWDATA[6] && PWDATA[12:8] == 5'd0);
    assign status_error = PWDATA[0] || (|PWDATA[6:4]) || (|PWDATA[31:8]);
    assign write_error  = address == ADDR_CTRL ? ctrl_error :
                          address == ADDR_DIV  ? div_error  :
                          address == ADDR_PUMP ? pump_error : status_error;
    assign bus_error    = !address_ok || (PWRITE && write_error);

    assign write_ok = access_phase & PWRITE & ~bus_error;

    always_comb
        case (address)
            ADDR_CTRL:   read_value = {25'd0, override_band_q, override_q, out_en_q, bypass_q, enable_q};
            ADDR_DIV:    read_value = {28'd0, half_q};
            ADDR_PUMP:   read_value = {18'd0, calibrate_q, icp_scale_q, 1'b0, icp_auto_q, icp_manual_q};
            default:     read_value = {2'd0, difference, state, 1'b0, calibrated, icp_in_use, clamp_sticky, band_q,
                                       ref_lost_sticky, cal_fail_sticky, lost_sticky, state == S_LOCKED};
        endcase

    // PRDATA and PSLVERR are taken at the setup phase so that they are flop outputs
    always_ff @(posedge ref_in or negedge ref_reset_n)
        if (!ref_reset_n) begin
            PRDATA  <= '0;
            PSLVERR <= 1'b0;
        end else if (setup_phase) begin
            PRDATA  <= (!PWRITE && address_ok) ? read_value : 32'd0;
            PSLVERR <= bus_error;
        end else begin
            PRDATA  <= '0;
            PSLVERR <= 1'b0;
        end

    assign PREADY = 1'b1;

    logic write_ctrl, write_div, write_pump, write_status;
    assign write_ctrl   = write_ok && address == ADDR_CTRL;
    assign write_div    = write_ok && address == ADDR_DIV;
    assign write_pump   = write_ok && address == ADDR_PUMP;
    assign write_status = write_ok && address == ADDR_STATUS;

    always_ff @(posedge ref_in or negedge ref_reset_n)
        if (!ref_reset_n) begin
            enable_q        <= 1'b1;
            bypass_q        <= 1'b0;
            out_en_q        <= 1'b0;
            override_q      <= 1'b0;
            override_band_q <= 3'd0;
            half_q          <= 4'd8;
            icp_manual_q    <= 6'd32;
            icp_auto_q      <= 1'b1;
            icp_scale_q     <= 5'd16;
            calibrate_q     <= 1'b1;
        end else begin
            if (write_ctrl) begin
                enable_q        <= PWDATA[0];
                bypass_q        <= PWDATA[1];
                out_en_q        <= PWDATA[2];
                override_q      <= PWDATA[3];
                override_band_q <= PWDATA[6:4];
            end
            if (write_div)
                half_q <= PWDATA[3:0];
            if (write_pump) begin
                icp_manual_q <= PWDATA[5:0];
                icp_auto_q   <= PWDATA[6];
                icp_scale_q  <= PWDATA[12:8];
                calibrate_q  <= PWDATA[13];
            end
        end

    // ------------------------------------------------------------------
    // divided count per reference cycle

    logic [5:0] gray_binary, binary_last, delta;

    always_comb
        for (int i = 5; i >= 0; i--)
            gray_binary[i] = ^(gray_sync >> i);

    always_ff @(posedge ref_in or negedge ref_reset_n)
        if (!ref_reset_n) binary_last <= '0;
        else        binary_last <= gray_binary;

    assign delta = gray_binary - binary_last;

    // ------------------------------------------------------------------
    // sequencer

    logic       lost_meta, lost_sync;
    logic [9:0] timer;
    logic [1:0] bit_index;
    logic [2:0] result;
    logic [8:0] count, low_count, high_count;
    logic [1:0] steps;
    logic       searched_again, return_to_search, return_to_fail;
    logic signed [7:0] drift;
    logic [6:0] stable;
    logic [5:0] quiet;
    logic [4:0] flag_run;
    logic       flag_up;
    logic [2:0] band_measured;
    logic       use_calibration, gain_clamped, clamp_last, code_ready;
    logic       pending_restart, pending_search;

    always_ff @(posedge ref_in or negedge ref_reset_n)
        if (!ref_reset_n) begin
            lost_meta <= 1'b0;
            lost_sync <= 1'b0;
        end else begin
            lost_meta <= ref_missing;
            lost_sync <= lost_meta;
        end

    // running difference of divided and reference counts, held within +-100
    logic signed [9:0] drift_sum;
    logic signed [7:0] drift_next;
    logic              drift_wide;
    assign drift_sum  = $signed({{2{drift[7]}}, drift}) + $signed({4'd0, delta}) - 10'sd1;
    assign drift_next = drift_sum > 10'sd100  ? 8'sd100 :
                        drift_sum < -10'sd100 ? -8'sd100 : drift_sum[7:0];
    assign drift_wide = (drift_sum > 10'sd1) || (drift_sum < -10'sd1);

    logic flag_early, flag_late;
    assign flag_early = early_sync & ~late_sync;
    assign flag_late  = late_sync & ~early_sync;

    logic kept;
    logic [2:0] bit_mask, result_next;
    assign bit_mask    = 3'd1 << bit_index;
    assign kept        = count < 9'd64;
    assign result_next = kept ? (result | bit_mask) : result;

    logic active, in_search, tracking;
    assign active    = !(state == S_OFF || state == S_BIAS || state == S_SHUTDOWN);
    assign in_search = state == S_SETTLE || state == S_COUNT || state == S_CHOOSE ||
                       state == S_CAL_HIGH || state == S_CAL_LOW || state == S_CAL_END;
    assign tracking  = state == S_SLEW || state == S_TRACK || state == S_LOCKED;

    // the loop closes through the tap count when no measurement is held
    logic [3:0] close_state;
    assign close_state = (calibrate_q && !calibrated) ? S_CAL_HIGH : S_SLEW;

    logic       cal_counting, cal_done;
    logic [9:0] cal_difference;
    assign cal_counting   = timer >= 10'(CAL_SETTLE_CYCLES) &&
                            timer != 10'(CAL_SETTLE_CYCLES + CAL_COUNT_CYCLES);
    assign cal_done       = timer == 10'(CAL_SETTLE_CYCLES + CAL_COUNT_CYCLES);
    assign cal_difference = {1'b0, high_count} - {1'b0, count};

    logic override_changed;
    assign override_changed = write_ctrl &&
        (PWDATA[3] != override_q || (PWDATA[3] && PWDATA[6:4] != override_band_q));

    logic [3:0] half_move;
    assign half_move = (PWDATA[3:0] > half_q) ? PWDATA[3:0] - half_q : half_q - PWDATA[3:0];

    // a write that restarts the loop, and one that needs the full search
    logic restart_write, search_write;
    assign restart_write = write_div || override_changed;
    assign search_write  = (write_div && half_move > 4'd1) || (write_ctrl && !PWDATA[3]);

    logic fit_failed, fit_direction_known;
    assign fit_direction_known = flag_run >= 5'(FLAG_CYCLES);
    assign fit_failed = state == S_TRACK && !override_q &&
                        (fit_direction_known || timer >= 10'(TRACK_LIMIT));

    logic can_step;
    assign can_step = fit_direction_known && steps < 2'(MAX_STEPS) &&
                      (flag_up ? band_q != 3'd7 : band_q != 3'd0);

    always_ff @(posedge ref_in or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state            <= S_OFF;
            timer            <= '0;
            bit_index        <= 2'd2;
            result           <= '0;
            count            <= '0;
            low_count        <= '0;
            high_count       <= '0;
            band_q           <= '0;
            steps            <= '0;
            searched_again   <= 1'b0;
            return_to_search <= 1'b0;
            return_to_fail   <= 1'b0;
            lost_sticky      <= 1'b0;
            cal_fail_sticky  <= 1'b0;
            ref_lost_sticky  <= 1'b0;
            clamp_sticky     <= 1'b0;
            clamp_last       <= 1'b0;
            pending_restart  <= 1'b0;
            pending_search   <= 1'b0;
            calibrated       <= 1'b0;
            band_measured    <= '0;
            difference       <= '0;
            drift            <= '0;
            stable           <= '0;
            quiet            <= '0;
            flag_run         <= '0;
            flag_up          <= 1'b0;
        end else begin
            timer <= timer + 10'd1;

            // sticky flags, set wins over clear
            if (write_status) begin
                if (PWDATA[1]) lost_sticky     <= 1'b0;
                if (PWDATA[2]) cal_fail_sticky <= 1'b0;
                if (PWDATA[3]) ref_lost_sticky <= 1'b0;
                if (PWDATA[7]) clamp_sticky    <= 1'b0;
            end
            if (code_ready) begin
                clamp_last <= use_calibration && gain_clamped;
                if (use_calibration && gain_clamped && !clamp_last) clamp_sticky <= 1'b1;
            end

            // lock detector counters
            if (tracking) begin
                if (early_sync || late_sync) quiet <= '0;
                else if (quiet != 6'(QUIET_CYCLES)) quiet <= quiet + 6'd1;

                // a cycle slip drops the flag for a cycle or two, so only a quiet spell ends the run
                if ((flag_late && flag_up) || (flag_early && !flag_up)) begin
                    if (flag_run != 5'(FLAG_CYCLES)) flag_run <= flag_run + 5'd1;
                end else if (flag_late || flag_early) begin
                    flag_run <= 5'd1;
                    flag_up  <= flag_late;
                end else if (quiet >= 6'(GAP_CYCLES - 1)) begin
                    flag_run <= '0;
                end

                if (state == S_LOCKED) begin
                    drift <= drift_next;
                end else if (drift_wide) begin
                    drift  <= '0;
                    stable <= '0;
                end else begin
                    drift <= drift_next;
                    if (stable != 7'(STABLE_CYCLES)) stable <= stable + 7'd1;
                end
            end else begin
                drift    <= '0;
                stable   <= '0;
                quiet    <= '0;
                flag_run <= '0;
            end

            // state transitions, in order of priority
            if (!enable_q && state != S_OFF && state != S_SHUTDOWN) begin
                state <= S_SHUTDOWN;
                timer <= '0;

            end else if (lost_sync && active && state != S_REF_RETURN && state != S_REF_START) begin
                pending_restart  <= restart_write;
                pending_search   <= restart_write && search_write;
                ref_lost_sticky  <= 1'b1;
                return_to_search <= in_search;
                return_to_fail   <= state == S_CAL_FAIL;
                state            <= S_REF_RETURN;
                timer            <= '0;

            end else if (active && state != S_REF_RETURN && state != S_REF_START &&
                         (write_div || override_changed)) begin
                steps          <= '0;
                searched_again <= 1'b0;
                timer          <= '0;
                drift          <= '0;
                stable         <= '0;
                quiet          <= '0;
                flag_run       <= '0;
                if (write_ctrl ? PWDATA[3] : override_q) begin
                    band_q <= write_ctrl ? PWDATA[6:4] : override_band_q;
                    state  <= close_state;
                end else if (write_div && half_move <= 4'd1 && tracking) begin
                    state <= S_SLEW;
                end else begin
                    bit_index <= 2'd2;
                    result    <= '0;
                    count     <= '0;
                    band_q    <= 3'd4;
                    state     <= S_SETTLE;
                end

            end else begin
                case (state)
                    S_OFF: begin
                        calibrated <= 1'b0;
                        if (enable_q) begin
                            state <= S_BIAS;
                            timer <= '0;
                        end
                    end

                    S_SHUTDOWN:
                        if (timer == 10'(OFF_CYCLES - 1)) state <= S_OFF;

                    S_BIAS:
                        if (timer == 10'(BIAS_CYCLES - 1)) begin
                            steps          <= '0;
                            searched_again <= 1'b0;
                            timer          <= '0;
                            if (override_q) begin
                                band_q <= override_band_q;
                                state  <= close_state;
                            end else begin
                                bit_index <= 2'd2;
                                result    <= '0;
                                band_q    <= 3'd4;
                                state     <= S_SETTLE;
                            end
                        end

                    S_SETTLE:
                        if (timer == 10'(SETTLE_CYCLES - 1)) begin
                            count <= '0;
                            timer <= '0;
                            state <= S_COUNT;
                        end

                    // 9-bit saturating total of divided edges
                    S_COUNT: begin
                        if (timer != 10'(COUNT_CYCLES)) begin
                            if ({3'd0, delta} > 9'd511 - count) count <= 9'd511;
                            else                                count <= count + {3'd0, delta};
                        end else begin
                            result <= result_next;
                            if (kept) low_count  <= count;
                            else      high_count <= count;
                            timer <= '0;
                            if (bit_index == 2'd0) begin
                                state <= S_CHOOSE;
                            end else begin
                                bit_index <= bit_index - 2'd1;
                                band_q    <= result_next | (bit_mask >> 1);
                                state     <= S_SETTLE;
                            end
                        end
                    end

                    // a search that ends at band 0 takes band 0; otherwise the nearer of r and r + 1
                    S_CHOOSE: begin
                        if (result == 3'd0 || result == 3'd7)
                            band_q <= result;
                        else if (9'd64 - low_count <= high_count - 9'd64)
                            band_q <= result;
                        else
                            band_q <= result + 3'd1;
                        timer <= '0;
                        state <= close_state;
                    end

                    // tap counts at N = 8, each over 128 cycles after the settle wait
                    S_CAL_HIGH, S_CAL_LOW: begin
                        if (timer == 10'(CAL_SETTLE_CYCLES - 1)) begin
                            count <= '0;
                        end else if (cal_counting) begin
                            if ({3'd0, delta} > 9'd511 - count) count <= 9'd511;
                            else                                count <= count + {3'd0, delta};
                        end else if (cal_done) begin
                            timer <= '0;
                            if (state == S_CAL_HIGH) begin
                                high_count <= count;
                                state      <= S_CAL_LOW;
                            end else begin
                                difference    <= cal_difference;
                                band_measured <= band_q;
                                calibrated    <= 1'b1;
                                state         <= S_CAL_END;
                            end
                        end
                    end

                    // Vdiff settles back to 0 with the divider at the programmed N, so the loop closes as
                    // it does after the search
                    S_CAL_END:
                        if (timer == 10'(CAL_SETTLE_CYCLES - 1)) begin
                            timer <= '0;
                            state <= S_SLEW;
                        end

                    // a band step keeps the control where it is and waits a whole slew again
                    S_SLEW, S_TRACK: begin
                        if (stable == 7'(STABLE_CYCLES) && quiet == 6'(QUIET_CYCLES)) begin
                            state <= S_LOCKED;
                            drift <= '0;
                        end else if (state == S_SLEW) begin
                            if (timer == 10'(SLEW_CYCLES - 1)) begin
                                state    <= S_TRACK;
                                flag_run <= '0;
                            end
                        end else if (fit_failed) begin
                            timer <= '0;
                            if (can_step) begin
                                band_q   <= flag_up ? band_q + 3'd1 : band_q - 3'd1;
                                steps    <= steps + 2'd1;
                                state    <= S_SLEW;
                                drift    <= '0;
                                stable   <= '0;
                                quiet    <= '0;
                                flag_run <= '0;
                            end else if (!searched_again) begin
                                searched_again <= 1'b1;
                                steps          <= '0;
                                bit_index      <= 2'd2;
                                result         <= '0;
                                band_q         <= 3'd4;
                                state          <= S_SETTLE;
                            end else begin
                                cal_fail_sticky <= 1'b1;
                                state           <= S_CAL_FAIL;
                            end
                        end
                    end

                    S_LOCKED:
                        if (drift_wide || flag_run == 5'(FLAG_CYCLES)) begin
                            lost_sticky    <= 1'b1;
                            steps          <= '0;
                            searched_again <= 1'b0;
                            timer          <= '0;
                            state          <= S_SLEW;
                            drift          <= '0;
                            stable         <= '0;
                            quiet          <= '0;
                            flag_run       <= '0;
                        end

                    S_CAL_FAIL: ;

                    // the divider is held until the loss detector has cleared, and it starts one cycle
                    // before hold drops, so that its first edge meets the next reference edge
                    S_REF_RETURN: begin
                        if (restart_write) begin
                            pending_restart <= 1'b1;
                            if (search_write) pending_search <= 1'b1;
                        end
                        if (timer >= 10'(RETURN_CYCLES) && !lost_sync) begin
                            timer <= '0;
                            state <= S_REF_START;
                        end
                    end

                    // a write taken while the reference was away acts here, with the rules of any other write
                    S_REF_START: begin
                        timer           <= '0;
                        steps           <= '0;
                        searched_again  <= 1'b0;
                        pending_restart <= 1'b0;
                        pending_search  <= 1'b0;
                        if ((pending_restart || restart_write) && (write_ctrl ? PWDATA[3] : override_q)) begin
                            band_q <= write_ctrl ? PWDATA[6:4] : override_band_q;
                            state  <= close_state;
                        end else if ((pending_restart || restart_write) &&
                                     (pending_search || search_write || return_to_fail || return_to_search)) begin
                            bit_index <= 2'd2;
                            result    <= '0;
                            band_q    <= 3'd4;
                            state     <= S_SETTLE;
                        end else if (pending_restart || restart_write) begin
                            state <= S_SLEW;
                        end else if (return_to_fail) begin
                            state <= S_CAL_FAIL;
                        end else if (return_to_search) begin
                            bit_index <= 2'd2;
                            result    <= '0;
                            band_q    <= 3'd4;
                            state     <= S_SETTLE;
                        end else begin
                            state <= S_SLEW;
                        end
                    end

                    default: state <= S_OFF;
                endcase
            end
        end

    // ------------------------------------------------------------------
    // outputs, all from flops

    logic pd_q, preset_q, tap_p_q, tap_n_q, hold_q, osc_off_q, locked_q;
    logic [2:0] band_out_q, m_q;
    logic [5:0] icp_q;
    logic       calibrating;

    assign calibrating = state == S_CAL_HIGH || state == S_CAL_LOW;

    // The divider is reset in the cycle that takes a new m, because divm, left mid-count by a count of 4 and given
    // m = 7, can run on a cycle of its own (4, 6, 6 oscillator periods on transistors at tt).
    logic [2:0] m_next;

    assign m_next = calibrating ? 3'd3 : half_q[2:0] - 3'd1;

    always_ff @(posedge ref_in or negedge ref_reset_n)
        if (!ref_reset_n) begin
            pd_q       <= 1'b1;
            preset_q   <= 1'b1;
            tap_p_q    <= 1'b0;
            tap_n_q    <= 1'b0;
            hold_q     <= 1'b1;
            div_rst_q  <= 1'b1;
            osc_off_q  <= 1'b1;
            locked_q   <= 1'b0;
            band_out_q <= '0;
            m_q        <= 3'd7;
            icp_q      <= '0;
        end else begin
            pd_q       <= state == S_OFF;
            osc_off_q  <= state == S_OFF || state == S_SHUTDOWN || state == S_BIAS;
            preset_q   <= !((tracking && (code_ready || !preset_q)) || state == S_REF_RETURN ||
                            state == S_REF_START);
            tap_p_q    <= state == S_CAL_HIGH;
            tap_n_q    <= state == S_CAL_LOW;
            hold_q     <= !(tracking && code_ready);
            div_rst_q  <= state == S_OFF || state == S_BIAS || state == S_REF_RETURN ||
                          (state == S_CAL_HIGH && timer == '0) || m_next != m_q;
            locked_q   <= state == S_LOCKED;
            band_out_q <= band_q;
            m_q        <= m_next;
            icp_q      <= icp_in_use;
        end

    // pump code
    // The loop is released only on a ready code, so preset and hold stay up after a tap count, a search or a write of
    // band or N until the gain has finished, and a band step while tracking holds the pump for those 9 cycles.
    // The gain takes band_q, a cycle ahead of the pins, so that a band set on the move to the slew state counts at once.
    logic [5:0] auto_code, calibrated_code;
    logic       gain_ready;

    pll_ctrl_gain gain (
        .clk             (ref_in),
        .reset_n         (ref_reset_n),
        .calibrated      (use_calibration),
        .half            (half_q),
        .band            (band_q),
        .scale           (icp_scale_q),
        .band_measured   (band_measured),
        .difference      (difference),
        .auto_code       (auto_code),
        .calibrated_code (calibrated_code),
        .clamped         (gain_clamped),
        .ready           (gain_ready)
    );

    assign use_calibration = icp_auto_q && calibrate_q && calibrated;
    assign code_ready      = !icp_auto_q || gain_ready;
    assign icp_in_use      = !icp_auto_q     ? icp_manual_q :
                             use_calibration ? calibrated_code : auto_code;

    assign pd      = pd_q;
    assign preset  = preset_q;
    assign tap_p   = tap_p_q;
    assign tap_n   = tap_n_q;
    assign hold    = hold_q | ref_missing | (edge_missed & locked_q);
    assign div_rst = div_rst_q;
    assign osc_off = osc_off_q;
    assign locked  = locked_q & ~ref_missing & ~edge_missed;
    assign icp     = icp_q;
    assign band    = band_out_q;
    assign m       = m_q;
    assign bypass  = bypass_q;
    assign out_en  = out_en_q;

endmodule


// Pump code of pll_ctrl. The auto code is round(2N x trim / 32 x scale / 16). The calibrated code scales it by
// the measured band's target count difference over the measured one, in quarter counts:
// round(half x trim x scale x target / (512 x difference)), held within 1 to 63, and 63 for a difference of
// zero or less. The trims hold trim x target near 4380 over the bands. The product, the scaling and each of the
// six restoring steps take a reference cycle of their own, so both codes are updated together 9 cycles after
// the last change of an operand, and ready is low from that change until then.
module pll_ctrl_gain (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              calibrated,
    input  logic [3:0]        half,
    input  logic [2:0]        band,
    input  logic [4:0]        scale,
    input  logic [2:0]        band_measured,
    input  logic signed [9:0] difference,
    output logic [5:0]        auto_code,
    output logic [5:0]        calibrated_code,
    output logic              clamped,
    output logic              ready
);

    logic [5:0] trim;
    logic [7:0] target;

    always_comb
        case (band)
            3'd0:    trim = 6'd26;
            3'd1:    trim = 6'd29;
            3'd2:    trim = 6'd31;
            3'd3:    trim = 6'd33;
            3'd4:    trim = 6'd35;
            3'd5:    trim = 6'd37;
            3'd6:    trim = 6'd39;
            default: trim = 6'd41;
        endcase

    // operands of the running sequence
    logic [25:0]       operands, held;
    logic              loaded, restart;
    logic [2:0]        held_measured;
    logic signed [9:0] held_difference;

    assign operands        = {calibrated, half, band, scale, band_measured, difference};
    assign held_measured   = held[12:10];
    assign held_difference = held[9:0];
    assign restart         = !loaded || operands != held;

    always_comb
        case (held_measured)
            3'd0:    target = 8'd168;
            3'd1:    target = 8'd153;
            3'd2:    target = 8'd142;
            3'd3:    target = 8'd133;
            3'd4:    target = 8'd125;
            3'd5:    target = 8'd119;
            3'd6:    target = 8'd112;
            default: target = 8'd108;
        endcase

    // Dividing by 512 x d is a shift by 9 and a division by d, so the quotient needs only six
    // restoring steps once a quotient of 64 or more has been caught as a clamp.
    logic        positive;
    logic [8:0]  divisor;
    logic [13:0] product, auto_sum;
    logic [21:0] numerator;
    logic [14:0] remainder, divisor_shifted;
    logic [5:0]  quotient;
    logic        over, ready_q;
    logic [2:0]  step;

    assign positive  = !held_difference[9] && held_difference != '0;
    assign divisor   = held_difference[8:0];
    assign numerator = product * target + {5'd0, divisor, 8'd0};
    assign auto_sum  = product + 14'd64;

    // step 0 scales, steps 1 to 6 give quotient bits 5 to 0, step 7 writes the codes
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            loaded          <= 1'b0;
            held            <= '0;
            product         <= '0;
            step            <= '0;
            remainder       <= '0;
            divisor_shifted <= '0;
            quotient        <= '0;
            over            <= 1'b0;
            ready_q         <= 1'b0;
            auto_code       <= '0;
            calibrated_code <= '0;
            clamped         <= 1'b0;
        end else if (restart) begin
            loaded  <= 1'b1;
            held    <= operands;
            product <= half * trim * scale;
            step    <= '0;
            ready_q <= 1'b0;
        end else if (step == 3'd0) begin
            remainder       <= {2'd0, numerator[21:9]};
            divisor_shifted <= {1'b0, divisor, 5'd0};
            step            <= 3'd1;
        end else if (step != 3'd7) begin
            if (step == 3'd1) over <= remainder >= {divisor, 6'd0};
            if (remainder >= divisor_shifted) begin
                remainder <= remainder - divisor_shifted;
                quotient  <= {quotient[4:0], 1'b1};
            end else begin
                quotient  <= {quotient[4:0], 1'b0};
            end
            divisor_shifted <= divisor_shifted >> 1;
            step            <= step + 3'd1;
        end else if (!ready_q) begin
            auto_code       <= auto_sum[13] ? 6'd63 : auto_sum[12:7];
            calibrated_code <= (!positive || over) ? 6'd63 : quotient == '0 ? 6'd1 : quotient;
            clamped         <= !positive || over || quotient == '0;
            ready_q         <= 1'b1;
        end

    assign ready = ready_q && !restart;

endmodule
