// ----------------------------------------------------------------------
// arlight_eye_tb.sv  PRBS-15 Manchester eye through the receiver model
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module arlight_eye_tb #(
    parameter real STEP_PS       = 250.0,
    parameter int  PREAMBLE_BITS = 1000,
    // Odd, so that traces start on first and second chips of a bit alike.
    parameter int  TRACE_EVERY   = 9
);

    real  i_photo;
    logic range_high;
    real  out, vref;

    arlight_model #(.STEP_PS(STEP_PS)) dut (
        .i_photo   (i_photo),
        .range_high(range_high),
        .out       (out),
        .vref      (vref)
    );

    // ==================================================================
    // stream and light
    // ==================================================================

    localparam real PI          = 3.141592653589793;
    localparam real CHIP_PS     = 50000.0;
    localparam real POINT_PS    = 1000.0;
    localparam real LED_HZ      = 15e6;
    localparam real FLICKER_HZ  = 120.0;
    localparam real IPP_HIGH    = 25e-6;
    localparam real IPP_LOW     = 250e-6;
    localparam int  PERIOD_BITS = 32767;
    localparam int  POST_BITS   = 4;

    // PRBS-15, x^15 + x^14 + 1, register seeded with ones; the output bit
    // is the feedback bit. IEEE 802.3 Manchester: bit 0 is chips 1,0 and
    // bit 1 is chips 0,1, and chip 1 is light on.
    localparam int STREAM_BITS = PREAMBLE_BITS + PERIOD_BITS + POST_BITS;
    bit stream [0:STREAM_BITS-1];

    task automatic make_stream;
        int register = 15'h7fff;
        int feedback;
        for (int index = 0; index < STREAM_BITS; index++) begin
            feedback = ((register >> 14) ^ (register >> 13)) & 1;
            register = ((register << 1) | feedback) & 15'h7fff;
            stream[index] = feedback;
        end
    endtask

    function automatic bit chip_value(input int chip);
        return stream[chip / 2] ^ (chip % 2 == 0);
    endfunction

    // ==================================================================
    // eye and decision state
    // ==================================================================
    // Bin j holds samples taken j steps after the start of a counted chip,
    // over two chips, so that any receiver delay below one chip keeps the
    // whole eye inside the bins.

    int  chip_steps, point_steps, bin_count, first_chip, last_chip, traces, trace_points;
    real dark_min  [];
    real lit_max   [];
    real margin    [];
    int  errors    [];
    real history   [];
    real trace     [];

    // ==================================================================
    // run
    // ==================================================================

    string params, range_name, result_path, eye_path;
    real   ambient, depth, ipp, h, led_decay, led, drive, t, t_count, value, spread;
    int    total_steps, chip, bin, bit_index, first, select, offset;
    int    best, low_edge, high_edge, fd;
    bit    decided;

    function automatic real ambient_at(input real time_s);
        return ambient * (1.0 + depth * $sin(2.0 * PI * FLICKER_HZ * (time_s - t_count) - 0.5 * PI));
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params)) begin
            $display("arlight_eye_tb: no +params");
            $fatal(1);
        end
        if (!$value$plusargs("range=%s", range_name) || !(range_name == "high" || range_name == "low")) begin
            $display("arlight_eye_tb: +range must be high or low");
            $fatal(1);
        end
        if (!$value$plusargs("iamb=%f", ambient) || !$value$plusargs("depth=%f", depth)) begin
            $display("arlight_eye_tb: +iamb and +depth are needed");
            $fatal(1);
        end
        if (!$value$plusargs("result=%s", result_path) || !$value$plusargs("eye=%s", eye_path)) begin
            $display("arlight_eye_tb: +result and +eye are needed");
            $fatal(1);
        end
        if (ambient < 0.0 || depth < 0.0 || depth > 1.0) begin
            $display("arlight_eye_tb: ambient %g A with depth %g would go negative", ambient, depth);
            $fatal(1);
        end

        // steps per chip and per trace point
        chip_steps  = $rtoi(CHIP_PS / STEP_PS + 0.5);
        point_steps = $rtoi(POINT_PS / STEP_PS + 0.5);
        if (chip_steps * STEP_PS != CHIP_PS || point_steps * STEP_PS != POINT_PS) begin
            $display("arlight_eye_tb: STEP_PS %g does not divide the chip and the 1 ns trace point", STEP_PS);
            $fatal(1);
        end
        bin_count    = 2 * chip_steps;
        first_chip   = 2 * PREAMBLE_BITS;
        last_chip    = first_chip + 2 * PERIOD_BITS - 1;
        traces       = 2 * PERIOD_BITS / TRACE_EVERY;
        trace_points = 4 * chip_steps / point_steps;
        total_steps  = 2 * STREAM_BITS * chip_steps;

        dark_min = new[bin_count];
        lit_max  = new[bin_count];
        margin   = new[bin_count];
        errors   = new[bin_count];
        history  = new[chip_steps];
        trace    = new[traces * trace_points];
        for (int j = 0; j < bin_count; j++) begin
            dark_min[j] = 1e9;
            lit_max[j]  = -1e9;
            margin[j]   = 1e9;
            errors[j]   = 0;
        end

        // light levels
        make_stream();
        range_high = range_name == "high";
        ipp        = range_high ? IPP_HIGH : IPP_LOW;
        h          = STEP_PS * 1e-12;
        led_decay  = $exp(-2.0 * PI * LED_HZ * h);
        t_count    = first_chip * chip_steps * h;
        led        = 0.0;
        i_photo    = ambient_at(0.0) + 0.5 * ipp;

        // start half a step before the model's first step
        dut.start(params, i_photo);
        #(STEP_PS / 2.0);

        for (int k = 1; k <= total_steps; k++) begin

            // LED, exact for a drive held over the step
            chip    = (k - 1) / chip_steps;
            drive   = chip_value(chip) ? 1.0 : -1.0;
            led     = drive + (led - drive) * led_decay;
            t       = k * h;
            i_photo = ambient_at(t) + 0.5 * ipp * (1.0 + led);
            #(STEP_PS);
            value = out - vref;

            // chip eye: this chip and the one before
            for (int back = 0; back < 2; back++) begin
                chip = k / chip_steps - back;
                bin  = k % chip_steps + back * chip_steps;
                if (chip >= first_chip && chip <= last_chip) begin
                    if (chip_value(chip)) begin
                        if (value > lit_max[bin]) lit_max[bin] = value;
                    end else begin
                        if (value < dark_min[bin]) dark_min[bin] = value;
                    end
                end
            end

            // Manchester decision, first chip against second
            first = k - chip_steps;
            if (first >= 0) begin
                bit_index = first / bin_count;
                bin       = first % bin_count;
                if (bit_index >= PREAMBLE_BITS && bit_index < PREAMBLE_BITS + PERIOD_BITS) begin
                    decided = history[first % chip_steps] > value;
                    if (decided != stream[bit_index]) errors[bin]++;
                    spread = stream[bit_index] ? history[first % chip_steps] - value
                                               : value - history[first % chip_steps];
                    if (spread < margin[bin]) margin[bin] = spread;
                end
            end
            history[k % chip_steps] = value;

            // traces from one chip before a selected chip to three after
            offset = k - (first_chip - 1) * chip_steps;
            if (offset >= 0) begin
                select = offset / (TRACE_EVERY * chip_steps);
                offset = offset % (TRACE_EVERY * chip_steps);
                if (select < traces && offset < 4 * chip_steps && offset % point_steps == 0)
                    trace[select * trace_points + offset / point_steps] = value;
            end
        end

        // ==============================================================
        // openings
        // ==============================================================

        // The settled top of the eye is nearly flat and its largest opening
        // sits just before the next edge, so the sampling phase is taken in
        // the middle of the open phases, as the link slicer does.
        best = 0;
        for (int j = 1; j < bin_count; j++)
            if (dark_min[j] - lit_max[j] > dark_min[best] - lit_max[best]) best = j;
        low_edge  = best;
        high_edge = best;
        if (dark_min[best] > lit_max[best]) begin
            while (low_edge > 0 && dark_min[low_edge - 1] > lit_max[low_edge - 1]) low_edge--;
            while (high_edge < bin_count - 1 && dark_min[high_edge + 1] > lit_max[high_edge + 1]) high_edge++;
            if (low_edge == 0 || high_edge == bin_count - 1) begin
                $display("arlight_eye_tb: the eye reaches the end of its two-chip window (bins %0d to %0d)",
                         low_edge, high_edge);
                $fatal(1);
            end
            best = (low_edge + high_edge) / 2;
        end

        fd = $fopen(result_path, "w");
        if (fd == 0) begin
            $display("arlight_eye_tb: cannot write %s", result_path);
            $fatal(1);
        end
        $fdisplay(fd, "# %s range, %s", range_name, params);
        $fdisplay(fd, "ambient_mean_ua    = %.3f", ambient * 1e6);
        $fdisplay(fd, "flicker_depth      = %.3f", depth);
        $fdisplay(fd, "signal_ipp_ua      = %.3f", ipp * 1e6);
        $fdisplay(fd, "bits               = %0d", PERIOD_BITS);
        $fdisplay(fd, "bit_errors         = %0d", errors[best]);
        $fdisplay(fd, "eye_vertical_mv    = %.3f", 1e3 * (dark_min[best] - lit_max[best]));
        $fdisplay(fd, "eye_horizontal_ns  = %.3f",
                  dark_min[best] > lit_max[best] ? (high_edge - low_edge + 1) * STEP_PS / 1e3 : 0.0);
        $fdisplay(fd, "eye_phase_ns       = %.3f", best * STEP_PS / 1e3);
        $fdisplay(fd, "decision_margin_mv = %.3f", 1e3 * margin[best]);
        $fclose(fd);

        // traces about the sampling phase, 1 ns a point
        fd = $fopen(eye_path, "w");
        if (fd == 0) begin
            $display("arlight_eye_tb: cannot write %s", eye_path);
            $fatal(1);
        end
        $fdisplay(fd, "# time from the sampling phase (ns), OUT - VREF (mV), one trace every %0d chips", TRACE_EVERY);
        for (int s = 0; s < traces; s++) begin
            for (int p = 0; p < trace_points; p++) begin
                offset = p * point_steps - chip_steps - best;
                if (offset >= -chip_steps && offset <= chip_steps)
                    $fdisplay(fd, "%.2f %.3f", offset * STEP_PS / 1e3, 1e3 * trace[s * trace_points + p]);
            end
            $fdisplay(fd, "");
        end
        $fclose(fd);
        $finish;
    end

endmodule
