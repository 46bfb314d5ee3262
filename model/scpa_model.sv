// Real-number model of the SCPA macro: fundamental at rf_out and at the load against the slice enables, supply and body bias.
module scpa_model (
    input  logic [30:0] en,          // slice enables, by slice position
    input  real         vdd,         // V
    input  real         vbb,         // forward body bias of the switch inverters, V
    output real         rf_amp,      // V peak
    output real         rf_phase,    // degrees against the LO
    output real         load_amp,    // V peak
    output real         load_phase,  // degrees against the LO
    output real         pout_dbm,
    output real         supply_mw
);

    localparam int  M = 31;
    localparam real PI = 3.14159265358979;

    // PARAMETERS
    // The defaults are the block runs of the model bench at the typical corner on the extracted
    // array (model bench of signoff run signoff/scpa.toml, 2026-12-22), with every slice at the
    // mean of the 31. +scpa_params=FILE loads another set.
    real f_lo = 2.44e9;
    real vdd_ref = 1.8;              // supply of the block runs
    real vbb_ref = 0.4;              // body bias of code 15 in the block runs

    real k_p = 9.2991e-04, vt_p = 0.6947, gamma_p = 0.3249;  // PMOS switch, eq. (8): A/V^2, V, V/V
    real k_n = 9.2113e-04, vt_n = 0.7934, gamma_n = 0.2760;  // NMOS switch, fitted at the full-code current

    real e_slice_0 = 102.7e-15, e_slice_ref = 109.3e-15;  // drivers and switch per period, J
    real e_lo = 1.343e-12;           // LO buffer per period, J
    real p_bias_off = 11.5e-6, p_bias_on = 98.9e-6;       // DAC, well bias and buffers, W
    real p_decoder = 10.3e-6;        // W at 20 MHz
    real i_leak_0 = 1.044e-9;        // static current of one slice at vdd_ref and no body bias, A
    real v_leak_bb = 0.150, v_leak_dd = 0.416;            // its growth with body bias and supply, V

    real c_par = 28.49e-15;          // rf_out to ground
    real c_plate = 4.24e-15;         // each bottom plate to ground, F
    real hold_ratio = 0.850;         // a disabled switch's resistance at its small current over r_on of the NMOS
    real l_series = 12.48e-9, c_match = 0.61e-12, l_match = 2.91e-9, q_network = 15.0, r_load = 50.0;

    real amp_0[M], amp_ref[M];       // source behind the switch at full code and vdd_ref, V peak, body bias 0 and vbb_ref
    real delay_0[M], delay_ref[M];   // its delay against the LO, s
    real c_unit[M];                  // unit capacitor with its coupling to rf_out, F

    // CODE-DEPENDENT SWITCHING
    // An enabled plate's edges slow as its unit capacitor carries more current, which happens as fewer
    // slices are enabled. Each point holds a number of enabled slices with the gain and the added
    // delay of every enabled source there against full code, in rising order of count. The model
    // interpolates linearly in the count and holds the end points beyond them.
    localparam int POINTS = 4;
    int  shift_points = 0;
    real shift_count[POINTS], shift_gain[POINTS], shift_delay[POINTS];

    // COMPLEX ARITHMETIC
    // A phasor is a pair of reals, since Icarus has no unpacked structs.
    task automatic multiply(input real ar, ai, br, bi, output real cr, ci);
        cr = ar * br - ai * bi;
        ci = ar * bi + ai * br;
    endtask

    task automatic divide(input real ar, ai, br, bi, output real cr, ci);
        real d;
        d = br * br + bi * bi;
        cr = (ar * br + ai * bi) / d;
        ci = (ai * br - ar * bi) / d;
    endtask

    function automatic real degrees(input real re, input real im);
        return $atan2(im, re) * 180.0 / PI;
    endfunction

    // ON-RESISTANCE WITH BODY BIAS
    // r_on = 1 / (K (Vdd - (|Vt0| - gamma |Vbb|))) for one slice's switch, after the forward-body-bias
    // SCPA paper, Section III.A, with K for the slice's width and length.
    function automatic real r_on(input real k, input real vt, input real gamma, input real supply, input real bias);
        real overdrive;
        overdrive = supply - (vt - gamma * bias);
        if (overdrive <= 0.0)
            return 1e12;
        return 1.0 / (k * overdrive);
    endfunction

    // SLICE BRANCH
    // Each enabled slice is a source behind its switch resistance and unit capacitor. A disabled
    // slice holds its bottom plate at ground through its NMOS.
    real omega, vdd_scale, bias_weight;
    real r_enabled, r_disabled;

    real gain_now, delay_now;

    task automatic shift_at(input int count);
        real share;
        gain_now = 1.0;
        delay_now = 0.0;
        if (shift_points == 0)
            return;
        if (count <= shift_count[0]) begin
            gain_now = shift_gain[0];
            delay_now = shift_delay[0];
            return;
        end
        for (int p = 1; p < shift_points; p++)
            if (count <= shift_count[p]) begin
                share = (count - shift_count[p - 1]) / (shift_count[p] - shift_count[p - 1]);
                gain_now = shift_gain[p - 1] + share * (shift_gain[p] - shift_gain[p - 1]);
                delay_now = shift_delay[p - 1] + share * (shift_delay[p] - shift_delay[p - 1]);
                return;
            end
        gain_now = shift_gain[shift_points - 1];
        delay_now = shift_delay[shift_points - 1];
    endtask

    // The source and its switch resistance with the plate's capacitance to ground form a Thevenin
    // source of V_s / (1 + jw C_plate R) behind R / (1 + jw C_plate R), which drives the unit capacitor.
    task automatic branch(input int slice, input bit on, output real yr, yi, output real vr, vi);
        real amplitude, delay, r, zr, zi, sr, si;
        r = on ? r_enabled : r_disabled;
        divide(r, 0.0, 1.0, omega * c_plate * r, zr, zi);
        divide(1.0, 0.0, zr, zi - 1.0 / (omega * c_unit[slice]), yr, yi);
        amplitude = on ? gain_now * vdd_scale * (amp_0[slice] + bias_weight * (amp_ref[slice] - amp_0[slice])) : 0.0;
        delay = delay_now + delay_0[slice] + bias_weight * (delay_ref[slice] - delay_0[slice]);
        sr = amplitude * $cos(omega * delay);
        si = -amplitude * $sin(omega * delay);
        divide(sr, si, 1.0, omega * c_plate * r, vr, vi);
    endtask

    // EVALUATION
    real p_sc, p_rf, p_diss, p_slices, p_lo, p_leak, p_bias, c_array;
    real switch_current;             // mean fundamental current of the enabled switches, A peak
    int  enabled;

    task automatic evaluate();
        real yr, yi, vr, vi, ir, ii;
        real y_total_r, y_total_i, i_source_r, i_source_i;
        real z_cm_r, z_cm_i, z_lm_r, z_lm_i, z_match_r, z_match_i, z_net_r, z_net_i, sum_r, sum_i;
        real v_rf_r, v_rf_i, v_match_r, v_match_i, v_load_r, v_load_i, i_net_r, i_net_i;

        // An unknown enable leaves every output unknown, as NaN.
        if ($isunknown(en)) begin
            rf_amp = $sqrt(-1.0);
            rf_phase = rf_amp;
            load_amp = rf_amp;
            load_phase = rf_amp;
            pout_dbm = rf_amp;
            supply_mw = rf_amp;
            return;
        end

        omega = 2.0 * PI * f_lo;
        vdd_scale = vdd / vdd_ref;
        bias_weight = vbb / vbb_ref;
        r_enabled = 0.5 * (r_on(k_p, vt_p, gamma_p, vdd, vbb) + r_on(k_n, vt_n, gamma_n, vdd, vbb));
        r_disabled = hold_ratio * r_on(k_n, vt_n, gamma_n, vdd, vbb);
        shift_at($countones(en));

        // OUTPUT NETWORK
        // Series Ls, then Cm to ground and Lm into the load, each reactance with its Q as a series resistance.
        z_cm_r = 1.0 / (omega * c_match * q_network);
        z_cm_i = -1.0 / (omega * c_match);
        z_lm_r = omega * l_match / q_network + r_load;
        z_lm_i = omega * l_match;
        multiply(z_cm_r, z_cm_i, z_lm_r, z_lm_i, vr, vi);
        divide(vr, vi, z_cm_r + z_lm_r, z_cm_i + z_lm_i, z_match_r, z_match_i);
        z_net_r = omega * l_series / q_network + z_match_r;
        z_net_i = omega * l_series + z_match_i;

        // NODAL EQUATION AT RF_OUT
        divide(1.0, 0.0, z_net_r, z_net_i, y_total_r, y_total_i);
        y_total_i += omega * c_par;
        i_source_r = 0.0;
        i_source_i = 0.0;
        enabled = 0;
        c_array = 0.0;
        for (int s = 0; s < M; s++) begin
            branch(s, en[s], yr, yi, vr, vi);
            multiply(vr, vi, yr, yi, ir, ii);
            i_source_r += ir;
            i_source_i += ii;
            y_total_r += yr;
            y_total_i += yi;
            enabled += en[s];
            c_array += c_unit[s];
        end
        divide(i_source_r, i_source_i, y_total_r, y_total_i, v_rf_r, v_rf_i);

        // LOAD
        multiply(v_rf_r, v_rf_i, z_match_r, z_match_i, vr, vi);
        divide(vr, vi, z_net_r, z_net_i, v_match_r, v_match_i);
        divide(v_match_r * r_load, v_match_i * r_load, z_lm_r, z_lm_i, v_load_r, v_load_i);
        divide(v_rf_r, v_rf_i, z_net_r, z_net_i, i_net_r, i_net_i);

        // SUPPLY POWER
        // Array charging at back-off, power into the network, switch loss at the fundamental, then the
        // drivers, LO buffer, leakage, body bias and decoder, after the paper's Sections II to IV.
        p_sc = f_lo * vdd * vdd * enabled * (M - enabled) / (M * M) * c_array;
        p_rf = 0.5 * (v_rf_r * i_net_r + v_rf_i * i_net_i);
        p_diss = 0.0;
        switch_current = 0.0;
        for (int s = 0; s < M; s++) begin
            real plate_r, plate_i, switch_r, switch_i;
            branch(s, en[s], yr, yi, vr, vi);
            multiply(vr - v_rf_r, vi - v_rf_i, yr, yi, ir, ii);
            // The switch carries the unit capacitor's current and that of the plate's capacitance.
            plate_r = v_rf_r + ii / (omega * c_unit[s]);
            plate_i = v_rf_i - ir / (omega * c_unit[s]);
            switch_r = ir - omega * c_plate * plate_i;
            switch_i = ii + omega * c_plate * plate_r;
            p_diss += 0.5 * (en[s] ? r_enabled : r_disabled) * (switch_r * switch_r + switch_i * switch_i);
            if (en[s])
                switch_current += $sqrt(switch_r * switch_r + switch_i * switch_i) / enabled;
        end
        p_slices = enabled * f_lo * vdd_scale * vdd_scale * (e_slice_0 + bias_weight * (e_slice_ref - e_slice_0));
        p_lo = f_lo * e_lo * vdd_scale * vdd_scale;
        p_leak = M * vdd * i_leak_0 * $exp(vbb / v_leak_bb + (vdd - vdd_ref) / v_leak_dd);
        p_bias = (vbb > 0.0 ? p_bias_on : p_bias_off) * vdd_scale;

        rf_amp = $sqrt(v_rf_r * v_rf_r + v_rf_i * v_rf_i);
        rf_phase = degrees(v_rf_r, v_rf_i);
        load_amp = $sqrt(v_load_r * v_load_r + v_load_i * v_load_i);
        load_phase = degrees(v_load_r, v_load_i);
        pout_dbm = 10.0 * $log10(1e3 * load_amp * load_amp / (2.0 * r_load));
        supply_mw = 1e3 * (p_sc + p_rf + p_diss + p_slices + p_lo + p_leak + p_bias + p_decoder * vdd_scale);
    endtask

    // PARAMETER FILE
    // One "name value" or "name slice value" per line. An unknown name, a slice out of range or a
    // line that does not parse stops the simulation.
    string params_path;

    task automatic load_params(input string path);
        int file, slice;
        string line, name, first, second, rest;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "scpa_model: cannot open %s", path);
        // A file replaces the default shift points, and one without them leaves none.
        shift_points = 0;
        while ($fgets(line, file) != 0) begin
            name = "";
            first = "";
            second = "";
            void'($sscanf(line, "%s %s %s", name, first, second));
            if (name == "" || name.substr(0, 0) == "#")
                continue;
            if (second != "" && number(first, 1) && number(second, 0)) begin
                void'($sscanf(first, "%d", slice));
                void'($sscanf(second, "%f", value));
                set_slice(name, slice, value);
            end else if (second == "" && number(first, 0)) begin
                void'($sscanf(first, "%f", value));
                set_scalar(name, value);
            end else
                $fatal(1, "scpa_model: %s: cannot read \"%s\"", path, line);
        end
        $fclose(file);
    endtask

    function automatic bit number(input string word, input bit whole);
        int count;
        int index;
        real value;
        string rest;
        rest = "";
        count = whole ? $sscanf(word, "%d%s", index, rest) : $sscanf(word, "%f%s", value, rest);
        return count == 1 && rest == "";
    endfunction

    // Icarus compares strings in if chains only, not in case items.
    task automatic set_slice(input string name, input int slice, input real value);
        if (name == "shift_count" || name == "shift_gain" || name == "shift_delay") begin
            set_point(name, slice, value);
            return;
        end
        if (slice < 0 || slice >= M)
            $fatal(1, "scpa_model: slice %0d of %s out of range", slice, name);
        if (name == "amp_0") amp_0[slice] = value;
        else if (name == "amp_ref") amp_ref[slice] = value;
        else if (name == "delay_0") delay_0[slice] = value;
        else if (name == "delay_ref") delay_ref[slice] = value;
        else if (name == "c_unit") c_unit[slice] = value;
        else $fatal(1, "scpa_model: unknown slice parameter %s", name);
    endtask

    task automatic set_point(input string name, input int point, input real value);
        if (point < 0 || point >= POINTS)
            $fatal(1, "scpa_model: point %0d of %s out of range", point, name);
        if (name == "shift_count") shift_count[point] = value;
        else if (name == "shift_gain") shift_gain[point] = value;
        else shift_delay[point] = value;
        if (point >= shift_points)
            shift_points = point + 1;
    endtask

    task automatic set_scalar(input string name, input real value);
        if (name == "f_lo") f_lo = value;
        else if (name == "vdd_ref") vdd_ref = value;
        else if (name == "vbb_ref") vbb_ref = value;
        else if (name == "k_p") k_p = value;
        else if (name == "vt_p") vt_p = value;
        else if (name == "gamma_p") gamma_p = value;
        else if (name == "k_n") k_n = value;
        else if (name == "vt_n") vt_n = value;
        else if (name == "gamma_n") gamma_n = value;
        else if (name == "e_slice_0") e_slice_0 = value;
        else if (name == "e_slice_ref") e_slice_ref = value;
        else if (name == "e_lo") e_lo = value;
        else if (name == "p_bias_off") p_bias_off = value;
        else if (name == "p_bias_on") p_bias_on = value;
        else if (name == "p_decoder") p_decoder = value;
        else if (name == "i_leak_0") i_leak_0 = value;
        else if (name == "v_leak_bb") v_leak_bb = value;
        else if (name == "v_leak_dd") v_leak_dd = value;
        else if (name == "c_par") c_par = value;
        else if (name == "c_plate") c_plate = value;
        else if (name == "hold_ratio") hold_ratio = value;
        else if (name == "l_series") l_series = value;
        else if (name == "c_match") c_match = value;
        else if (name == "l_match") l_match = value;
        else if (name == "q_network") q_network = value;
        else if (name == "r_load") r_load = value;
        else $fatal(1, "scpa_model: unknown parameter %s", name);
    endtask

    initial begin
        for (int s = 0; s < M; s++) begin
            amp_0[s] = 1.1366;
            amp_ref[s] = 1.1390;
            delay_0[s] = -139.37e-12;
            delay_ref[s] = -143.62e-12;
            c_unit[s] = 10.001e-15;
        end
        shift_points = 3;
        shift_count[0] = 1; shift_gain[0] = 0.9695; shift_delay[0] = 10.52e-12;
        shift_count[1] = 8; shift_gain[1] = 0.9836; shift_delay[1] = 6.99e-12;
        shift_count[2] = 31; shift_gain[2] = 1.0000; shift_delay[2] = 0.00e-12;
        if ($value$plusargs("scpa_params=%s", params_path))
            load_params(params_path);
        for (int p = 1; p < shift_points; p++)
            if (shift_count[p] <= shift_count[p - 1])
                $fatal(1, "scpa_model: shift points are not in rising order of count");
        evaluate();
    end

    always @(en, vdd, vbb)
        evaluate();

endmodule
