// ----------------------------------------------------------------------
// arlight_model.sv  timed real-number model of the receiver
// ----------------------------------------------------------------------
// The parameter file holds one "name value" pair a line. Sink table rows
// are "sink_high gate current" or "sink_low gate current", in rising gate
// voltage. Per-range names end in _high or _low.

`timescale 1ps/1fs

module arlight_model #(
    parameter real STEP_PS = 250.0
) (
    input  real  i_photo,
    input  logic range_high,
    output real  out,
    output real  vref
);

    localparam int STATES    = 7;
    localparam int SINK_ROWS = 512;

    // ==================================================================
    // parameters
    // ==================================================================

    // photodiode, output low-pass and error OTA
    real vdd, c_pd, r_pd, r_lp, c_lp, ota_gm, ota_imax, gate_min, gate_max;

    // each range: index 1 high, 0 low
    real amp_fn   [0:1];
    real amp_n    [0:1][0:3];
    real amp_d    [0:1][1:4];
    real c_in     [0:1];
    real g_in     [0:1];
    real r_f      [0:1];
    real r_sw     [0:1];
    real c_f      [0:1];
    real c_int    [0:1];
    real sink_v   [0:1][0:SINK_ROWS-1];
    real sink_i   [0:1][0:SINK_ROWS-1];
    int  sink_rows[0:1];

    // ==================================================================
    // state
    // ==================================================================

    // x: photodiode anode, IN, C_f voltage and the amplifier's four
    // states, the voltages taken from VREF; OUT is c_out . x
    real x      [0:STATES-1];
    real a      [0:STATES-1][0:STATES-1];
    real b_pd   [0:STATES-1];
    real b_in   [0:STATES-1];
    real m      [0:STATES-1][0:STATES-1];
    real p      [0:STATES-1][0:STATES-1];
    real q_pd   [0:STATES-1];
    real q_in   [0:STATES-1];
    real c_out  [0:STATES-1];
    real lowpass, gate, i_sink, i_photo_last;
    int  active;
    bit  ready = 0;

    // ==================================================================
    // parameter file
    // ==================================================================

    // every name must be given
    localparam int REQUIRED = 39;
    string required [0:REQUIRED-1] = '{
        "vdd", "c_pd", "r_pd", "r_lp", "c_lp", "ota_gm", "ota_imax", "gate_min", "gate_max",
        "amp_fn_high", "amp_n0_high", "amp_n1_high", "amp_n2_high", "amp_n3_high",
        "amp_d1_high", "amp_d2_high", "amp_d3_high", "amp_d4_high", "c_in_high", "g_in_high",
        "r_f_high", "r_sw_high", "c_f_high", "c_int_high",
        "amp_fn_low", "amp_n0_low", "amp_n1_low", "amp_n2_low", "amp_n3_low",
        "amp_d1_low", "amp_d2_low", "amp_d3_low", "amp_d4_low", "c_in_low", "g_in_low",
        "r_f_low", "r_sw_low", "c_f_low", "c_int_low"
    };

    function automatic int range_index(input string name);
        if (name.len() > 5 && name.substr(name.len()-5, name.len()-1) == "_high")
            return 1;
        if (name.len() > 4 && name.substr(name.len()-4, name.len()-1) == "_low")
            return 0;
        return -1;
    endfunction

    function automatic string base_name(input string name);
        int r = range_index(name);
        if (r == 1) return name.substr(0, name.len()-6);
        if (r == 0) return name.substr(0, name.len()-5);
        return name;
    endfunction

    task automatic read_parameters(input string path);
        int    fd, n, r, errors;
        string line, name, base;
        real   value, current;
        bit    seen [0:REQUIRED-1];

        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("arlight_model: cannot open parameter file %s", path);
            $fatal(1);
        end
        errors = 0;
        for (int k = 0; k < REQUIRED; k++) seen[k] = 0;
        sink_rows[0] = 0;
        sink_rows[1] = 0;
        while ($fgets(line, fd) > 0) begin
            n = $sscanf(line, "%s", name);
            if (n < 1 || name.substr(0, 0) == "#")
                continue;
            r = range_index(name);
            base = base_name(name);
            if (base == "sink") begin
                if ($sscanf(line, "%s %f %f %s", name, value, current, base) != 3 || r < 0
                    || sink_rows[r] >= SINK_ROWS) begin
                    $display("arlight_model: bad line: %s", line);
                    errors++;
                    continue;
                end
                sink_v[r][sink_rows[r]] = value;
                sink_i[r][sink_rows[r]] = current;
                sink_rows[r]++;
                continue;
            end
            if ($sscanf(line, "%s %f %s", name, value, base) != 2) begin
                $display("arlight_model: bad line: %s", line);
                errors++;
                continue;
            end
            for (int k = 0; k < REQUIRED; k++)
                if (required[k] == name) seen[k] = 1;
            if      (base == "vdd") vdd = value;
            else if (base == "c_pd") c_pd = value;
            else if (base == "r_pd") r_pd = value;
            else if (base == "r_lp") r_lp = value;
            else if (base == "c_lp") c_lp = value;
            else if (base == "ota_gm") ota_gm = value;
            else if (base == "ota_imax") ota_imax = value;
            else if (base == "gate_min") gate_min = value;
            else if (base == "gate_max") gate_max = value;
            else if (base == "amp_fn") amp_fn[r] = value;
            else if (base == "amp_n0") amp_n[r][0] = value;
            else if (base == "amp_n1") amp_n[r][1] = value;
            else if (base == "amp_n2") amp_n[r][2] = value;
            else if (base == "amp_n3") amp_n[r][3] = value;
            else if (base == "amp_d1") amp_d[r][1] = value;
            else if (base == "amp_d2") amp_d[r][2] = value;
            else if (base == "amp_d3") amp_d[r][3] = value;
            else if (base == "amp_d4") amp_d[r][4] = value;
            else if (base == "c_in") c_in[r] = value;
            else if (base == "g_in") g_in[r] = value;
            else if (base == "r_f") r_f[r] = value;
            else if (base == "r_sw") r_sw[r] = value;
            else if (base == "c_f") c_f[r] = value;
            else if (base == "c_int") c_int[r] = value;
            else begin
                $display("arlight_model: unknown parameter %s", name);
                errors++;
            end
        end
        $fclose(fd);

        // every name must be given, each range's in both ranges
        for (int k = 0; k < REQUIRED; k++) begin
            if (!seen[k]) begin
                $display("arlight_model: parameter %s missing from %s", required[k], path);
                errors++;
            end
        end
        if (!(vdd > 0 && c_pd > 0 && r_pd > 0 && r_lp > 0 && c_lp > 0 && ota_gm >= 0
              && ota_imax > 0 && gate_max > gate_min)) begin
            $display("arlight_model: a common parameter is out of range in %s", path);
            errors++;
        end
        for (int rr = 0; rr < 2; rr++)
            if (!(amp_fn[rr] > 0 && amp_d[rr][1] > 0 && amp_d[rr][2] > 0 && amp_d[rr][3] > 0
                  && amp_d[rr][4] > 0 && c_in[rr] > 0
                  && r_f[rr] > 0 && r_sw[rr] > 0 && c_f[rr] > 0 && c_int[rr] > 0)) begin
                $display("arlight_model: a parameter of range %0d is out of range in %s", rr, path);
                errors++;
            end
        for (int rr = 0; rr < 2; rr++)
            if (sink_rows[rr] < 2) begin
                $display("arlight_model: sink table of range %0d has %0d rows", rr, sink_rows[rr]);
                errors++;
            end
        if (errors > 0) begin
            $display("arlight_model: %0d errors in %s", errors, path);
            $fatal(1);
        end
    endtask


    // ==================================================================
    // sink current against gate voltage
    // ==================================================================

    function automatic real sink_current(input int r, input real v);
        int k;
        if (v <= sink_v[r][0]) return sink_i[r][0];
        for (k = 1; k < sink_rows[r]; k++)
            if (v <= sink_v[r][k])
                return sink_i[r][k-1] + (sink_i[r][k] - sink_i[r][k-1])
                       * (v - sink_v[r][k-1]) / (sink_v[r][k] - sink_v[r][k-1]);
        return sink_i[r][sink_rows[r]-1];
    endfunction

    // lowest gate voltage that carries a current, within the OTA's limits
    function automatic real sink_gate(input int r, input real current);
        int k;
        if (current <= sink_current(r, gate_min)) return gate_min;
        for (k = 1; k < sink_rows[r]; k++)
            if (sink_i[r][k] >= current && sink_v[r][k] > gate_min)
                return sink_v[r][k-1] + (sink_v[r][k] - sink_v[r][k-1])
                       * (current - sink_i[r][k-1]) / (sink_i[r][k] - sink_i[r][k-1]);
        return gate_max;
    endfunction

    // ==================================================================
    // linear front end
    // ==================================================================
    // d/dt x = a x + b_pd i_photo + b_in i_in, advanced by the trapezoidal
    // rule: (1 - h/2 a) x' = (1 + h/2 a) x + h/2 b (u + u'), so
    // x' = p x + q (u + u') with p and q found once for each range.

    real lhs [0:STATES-1][0:STATES-1];

    task automatic build_front_end(input int r);
        real h, g_sw, w_n, d4;

        h    = STEP_PS * 1e-12;
        g_sw = 1.0 / r_sw[r];
        w_n  = 2.0 * 3.141592653589793 * amp_fn[r];
        d4   = amp_d[r][4];
        for (int i = 0; i < STATES; i++) begin
            b_pd[i]  = 0.0;
            b_in[i]  = 0.0;
            c_out[i] = 0.0;
            for (int j = 0; j < STATES; j++) a[i][j] = 0.0;
        end

        // OUT = (n0 z1 + n1 z2 + n2 z3 + n3 z4) / d4
        for (int k = 0; k < 4; k++) c_out[3 + k] = amp_n[r][k] / d4;

        // photodiode anode: C_pd dq/dt = i_photo - (q - u)/R_pd
        a[0][0] = -1.0 / (r_pd * c_pd);
        a[0][1] =  1.0 / (r_pd * c_pd);
        b_pd[0] =  1.0 / c_pd;

        // IN: C_in du/dt = (q - u)/R_pd - G_in u + (y - w - u)/R_sw + i_in
        a[1][0] =  1.0 / (r_pd * c_in[r]);
        a[1][1] = -(1.0 / r_pd + g_in[r] + g_sw) / c_in[r];
        a[1][2] = -g_sw / c_in[r];
        for (int j = 0; j < STATES; j++) a[1][j] += g_sw * c_out[j] / c_in[r];
        b_in[1] =  1.0 / c_in[r];

        // C_f: C_f dw/dt = (y - w - u)/R_sw - w/R_f
        a[2][1] = -g_sw / c_f[r];
        a[2][2] = -(g_sw + 1.0 / r_f[r]) / c_f[r];
        for (int j = 0; j < STATES; j++) a[2][j] += g_sw * c_out[j] / c_f[r];

        // amplifier, y = -A(s) u with A = N(x)/D(x) and x = s/w_n, in
        // controllable canonical form: z1' = w_n z2, z2' = w_n z3,
        // z3' = w_n z4, z4' = w_n (-(z1 + d1 z2 + d2 z3 + d3 z4)/d4 - u)
        a[3][4] = w_n;
        a[4][5] = w_n;
        a[5][6] = w_n;
        a[6][3] = -w_n / d4;
        a[6][4] = -w_n * amp_d[r][1] / d4;
        a[6][5] = -w_n * amp_d[r][2] / d4;
        a[6][6] = -w_n * amp_d[r][3] / d4;
        a[6][1] = -w_n;

        for (int i = 0; i < STATES; i++)
            for (int j = 0; j < STATES; j++)
                lhs[i][j] = (i == j ? 1.0 : 0.0) - 0.5 * h * a[i][j];
        invert();
        for (int i = 0; i < STATES; i++) begin
            q_pd[i] = 0.0;
            q_in[i] = 0.0;
            for (int j = 0; j < STATES; j++) begin
                p[i][j] = m[i][j];
                for (int k = 0; k < STATES; k++) p[i][j] += 0.5 * h * m[i][k] * a[k][j];
                q_pd[i] += 0.5 * h * m[i][j] * b_pd[j];
                q_in[i] += 0.5 * h * m[i][j] * b_in[j];
            end
        end
    endtask

    // m = inverse of lhs, by Gauss-Jordan with partial pivoting
    task automatic invert;
        real work [0:STATES-1][0:2*STATES-1];
        real pivot, factor, swap;
        int  best;

        for (int i = 0; i < STATES; i++)
            for (int j = 0; j < 2*STATES; j++)
                work[i][j] = j < STATES ? lhs[i][j] : (j - STATES == i ? 1.0 : 0.0);
        for (int col = 0; col < STATES; col++) begin
            best = col;
            for (int i = col + 1; i < STATES; i++)
                if ((work[i][col] < 0 ? -work[i][col] : work[i][col]) >
                    (work[best][col] < 0 ? -work[best][col] : work[best][col]))
                    best = i;
            for (int j = 0; j < 2*STATES; j++) begin
                swap = work[col][j];
                work[col][j] = work[best][j];
                work[best][j] = swap;
            end
            pivot = work[col][col];
            if (pivot == 0.0) begin
                $display("arlight_model: singular front-end matrix");
                $fatal(1);
            end
            for (int j = 0; j < 2*STATES; j++) work[col][j] /= pivot;
            for (int i = 0; i < STATES; i++)
                if (i != col) begin
                    factor = work[i][col];
                    for (int j = 0; j < 2*STATES; j++) work[i][j] -= factor * work[col][j];
                end
        end
        for (int i = 0; i < STATES; i++)
            for (int j = 0; j < STATES; j++)
                m[i][j] = work[i][j + STATES];
    endtask

    // ==================================================================
    // operating point
    // ==================================================================
    // At rest the sink carries the DC photocurrent, the loop holds OUT at
    // VREF and no current flows in the feedback network.

    task automatic settle(input real i_dc);
        gate    = sink_gate(active, i_dc);
        i_sink  = sink_current(active, gate);
        lowpass = 0.0;
        for (int i = 0; i < STATES; i++) x[i] = 0.0;
        x[0] = r_pd * i_dc;
        i_photo_last = i_dc;
    endtask

    task automatic start(input string path, input real i_dc);
        read_parameters(path);
        active = range_high ? 1 : 0;
        build_front_end(active);
        vref = vdd / 2.0;
        settle(i_dc);
        out = vref + output_voltage();
        ready = 1;
    endtask

    // ==================================================================
    // time step
    // ==================================================================

    function automatic real ota_current(input real error);
        return ota_imax * $tanh(ota_gm * error / ota_imax);
    endfunction

    real next [0:STATES-1];
    real h, decay, i_ota_last, i_ota_now, y_last, y_now;

    function automatic real output_voltage;
        real y = 0.0;
        for (int i = 0; i < STATES; i++) y += c_out[i] * x[i];
        return y;
    endfunction

    always #(STEP_PS) if (ready) begin
        h = STEP_PS * 1e-12;

        // a RANGE change rebuilds the front end, and the loop reacquires
        if ((range_high ? 1 : 0) != active) begin
            active = range_high ? 1 : 0;
            build_front_end(active);
        end

        // front end, with the sink held over the step
        for (int i = 0; i < STATES; i++) begin
            next[i] = q_pd[i] * (i_photo_last + i_photo) - 2.0 * q_in[i] * i_sink;
            for (int j = 0; j < STATES; j++) next[i] += p[i][j] * x[j];
        end
        y_last = output_voltage();
        for (int i = 0; i < STATES; i++) x[i] = next[i];
        i_photo_last = i_photo;

        // low-pass of OUT, exact for OUT linear over the step
        decay = $exp(-h / (r_lp * c_lp));
        i_ota_last = ota_current(-lowpass);
        y_now = output_voltage();
        lowpass = y_now + (lowpass - y_last) * decay
                  - (y_now - y_last) * (r_lp * c_lp / h) * (1.0 - decay);

        // integrator, trapezoidal, within the OTA's output limits
        i_ota_now = ota_current(-lowpass);
        gate = gate + 0.5 * h * (i_ota_last + i_ota_now) / c_int[active];
        if (gate < gate_min) gate = gate_min;
        if (gate > gate_max) gate = gate_max;
        i_sink = sink_current(active, gate);

        out = vref + output_voltage();
    end

endmodule
