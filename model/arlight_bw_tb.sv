// ----------------------------------------------------------------------
// arlight_bw_tb.sv  model transimpedance and -3 dB bandwidth
// ----------------------------------------------------------------------
// Plusargs: +params=FILE +range=high|low +iamb=AMPS, optional +step_ps=PS
// is fixed at compile time by -P arlight_bw_tb.STEP_PS.

`timescale 1ps/1fs

module arlight_bw_tb #(
    parameter real STEP_PS = 250.0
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

    localparam real PI = 3.141592653589793;

    string params, range_name;
    real   i_dc, amplitude;

    // ==================================================================
    // transimpedance at one frequency
    // ==================================================================
    // A sine of small amplitude starts from rest, and after the front end
    // settles a least-squares fit of a sin + b cos + c to OUT gives |Zt|.

    task automatic transimpedance(input real frequency, output real zt);
        real h, omega, t, settle_time, window, s, c, y;
        real ss, sc, cc, s1, c1, n, ys, yc, y1;
        real det, a_sin, a_cos;
        int  settle_steps, window_steps;

        h            = STEP_PS * 1e-12;
        omega        = 2.0 * PI * frequency;
        settle_time  = 0.3e-6;
        window       = 4.0 / frequency > 0.5e-6 ? 4.0 / frequency : 0.5e-6;
        settle_steps = $rtoi(settle_time / h);
        window_steps = $rtoi(window / h);

        // restart half a step before a model step
        dut.settle(i_dc);
        i_photo = i_dc;
        ss = 0; sc = 0; cc = 0; s1 = 0; c1 = 0; n = 0; ys = 0; yc = 0; y1 = 0;
        for (int k = 1; k <= settle_steps + window_steps; k++) begin
            t = k * h;
            i_photo = i_dc + amplitude * $sin(omega * t);
            #(STEP_PS);
            if (k > settle_steps) begin
                s = $sin(omega * t);
                c = $cos(omega * t);
                y = out - vref;
                ss += s * s; sc += s * c; cc += c * c; s1 += s; c1 += c; n += 1;
                ys += y * s; yc += y * c; y1 += y;
            end
        end

        // normal equations of [s c 1]
        det = ss * (cc * n - c1 * c1) - sc * (sc * n - c1 * s1) + s1 * (sc * c1 - cc * s1);
        a_sin = (ys * (cc * n - c1 * c1) - sc * (yc * n - c1 * y1) + s1 * (yc * c1 - cc * y1)) / det;
        a_cos = (ss * (yc * n - y1 * c1) - ys * (sc * n - c1 * s1) + s1 * (sc * y1 - yc * s1)) / det;
        zt = $sqrt(a_sin * a_sin + a_cos * a_cos) / amplitude;
    endtask

    // ==================================================================
    // -3 dB point above 1 MHz
    // ==================================================================

    real midband, zt, f_above, f_below, f_mid, target;

    initial begin
        if (!$value$plusargs("params=%s", params)) begin
            $display("arlight_bw_tb: no +params");
            $fatal(1);
        end
        if (!$value$plusargs("range=%s", range_name) || !(range_name == "high" || range_name == "low")) begin
            $display("arlight_bw_tb: +range must be high or low");
            $fatal(1);
        end
        if (!$value$plusargs("iamb=%f", i_dc)) i_dc = 0.0;
        range_high = range_name == "high";
        amplitude  = range_high ? 1e-6 : 10e-6;
        i_photo    = i_dc;

        // start half a step before the model's first step
        dut.start(params, i_dc);
        #(STEP_PS / 2.0);

        transimpedance(1e6, midband);
        target = midband / $sqrt(2.0);

        // rising scan past any peaking, then bisection in log frequency
        f_above = 1e6;
        f_below = 0;
        f_mid = 5e6;
        while (f_below == 0 && f_mid < 1e9) begin
            transimpedance(f_mid, zt);
            if (zt < target) f_below = f_mid;
            else             f_above = f_mid;
            f_mid *= 1.15;
        end
        if (f_below == 0) begin
            $display("arlight_bw_tb: no -3 dB point below 1 GHz");
            $fatal(1);
        end
        for (int k = 0; k < 10; k++) begin
            f_mid = $sqrt(f_above * f_below);
            transimpedance(f_mid, zt);
            if (zt < target) f_below = f_mid;
            else             f_above = f_mid;
        end

        $display("zt_dbohm = %.4f", 20.0 * $log10(midband));
        $display("bw_mhz = %.5f", $sqrt(f_above * f_below) / 1e6);
        $finish;
    end

endmodule
