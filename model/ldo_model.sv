// Retention LDO real-number model

module ldo_model #(
    parameter string PARAMETERS = "model_params.txt",
    parameter real TIMESTEP = 10e-9
) (
    input  logic        clk,
    input  real         iload,
    input  logic [15:0] sel,
    output real         vout,
    output real         vgate,
    output real         vamp,
    output real         junc,
    output real         boost,
    output real         vfb,
    output real         isupply
);

    // block parameters, read from the extraction's file
    real vin, vref;
    real ratio[16];
    real rdiv, rupper, rlower, cff, ctap;
    real gmtab_vd0, gmtab_vd_step, gmtab_boost0, gmtab_boost_step;
    int  gmtab_vd_points, gmtab_boost_points;
    real amp_current[], junc_current[], amp_rise_current[], junc_rise_current[];
    real junc_level0, junc_level_step;
    int  junc_level_points;
    real junc_shift[], junc_rise_shift[];
    real vamp_rest, ro_idle, ro_boost, ro_rise, camp;
    real rc, cc;
    real follower_vgs0, follower_vgs_step;
    int  follower_vgs_points;
    real follower_idle[], follower_boosted[];
    real pass_vgate0, pass_vgate_step;
    int  pass_points;
    real pass_current[];
    real cgate;
    real sink_threshold = -1.0, sink_current = -1.0;
    real cout, esr;
    real slope_threshold, detector_delay, detector_hold;
    real boost_rise, boost_release, boost_high, boost_rest;
    real rise_threshold, rise_delay, rise_hold;
    real rise_rise, rise_release, rise_high, rise_rest;
    real iq_idle, iq_boost, iq_rise;
    real kick_time0, kick_time_step;
    int  kick_points;
    real kick_amp[], kick_gate[], kick_junc[], kick_fb[], kick_ref[];
    real kick_ref_tau;

    // internal states
    real vcap, vtap, vout_last, rise;
    logic tripped, drive, rise_tripped, rise_drive;
    real trip_timer, rise_timer;
    int  tap;
    real kick_age, kick_scale;

    function automatic real table_1d(input real x0, input real step, input int points, ref real values[], input real x);
        real position;
        int  index;
        position = (x - x0) / step;
        if (position <= 0.0) return values[0];
        if (position >= points - 1) return values[points - 1];
        index = int'($floor(position));
        return values[index] + (position - index) * (values[index + 1] - values[index]);
    endfunction

    // bilinear in the input difference and the boost level; rows are boost levels
    function automatic real table_2d(ref real values[], input real vd, input real level);
        real pv, pb;
        int  iv, ib;
        real low, high;
        pv = (vd - gmtab_vd0) / gmtab_vd_step;
        pb = (level - gmtab_boost0) / gmtab_boost_step;
        pv = pv < 0.0 ? 0.0 : (pv > gmtab_vd_points - 1.001 ? gmtab_vd_points - 1.001 : pv);
        pb = pb < 0.0 ? 0.0 : (pb > gmtab_boost_points - 1.001 ? gmtab_boost_points - 1.001 : pb);
        iv = int'($floor(pv));
        ib = int'($floor(pb));
        low = values[ib * gmtab_vd_points + iv] + (pv - iv) * (values[ib * gmtab_vd_points + iv + 1] - values[ib * gmtab_vd_points + iv]);
        high = values[(ib + 1) * gmtab_vd_points + iv] + (pv - iv) * (values[(ib + 1) * gmtab_vd_points + iv + 1] - values[(ib + 1) * gmtab_vd_points + iv]);
        return low + (pb - ib) * (high - low);
    endfunction

    // boost and rise each add their own share to the idle amplifier, taken from a table over their level
    function automatic real amplifier(input real vd, input real level, input real rising, input real out);
        real conductance;
        conductance = 1.0 / ro_idle + (level / boost_high) * (1.0 / ro_boost - 1.0 / ro_idle)
            + (rising / rise_high) * (1.0 / ro_rise - 1.0 / ro_idle);
        return table_2d(amp_current, vd, level) + table_2d(amp_rise_current, vd, rising)
            - table_2d(amp_rise_current, vd, 0.0) + (vamp_rest - out) * conductance;
    endfunction

    // bilinear in the junction level and the boost level; rows are boost levels
    function automatic real junction_table(ref real values[], input real node, input real level);
        real pj, pb;
        int  ij, ib;
        real low, high;
        pj = (node - junc_level0) / junc_level_step;
        pb = (level - gmtab_boost0) / gmtab_boost_step;
        pj = pj < 0.0 ? 0.0 : (pj > junc_level_points - 1.001 ? junc_level_points - 1.001 : pj);
        pb = pb < 0.0 ? 0.0 : (pb > gmtab_boost_points - 1.001 ? gmtab_boost_points - 1.001 : pb);
        ij = int'($floor(pj));
        ib = int'($floor(pb));
        low = values[ib * junc_level_points + ij] + (pj - ij) * (values[ib * junc_level_points + ij + 1] - values[ib * junc_level_points + ij]);
        high = values[(ib + 1) * junc_level_points + ij] + (pj - ij) * (values[(ib + 1) * junc_level_points + ij + 1] - values[(ib + 1) * junc_level_points + ij]);
        return low + (pb - ib) * (high - low);
    endfunction

    // The boost pair's output conductance at the junction is far above 1/Rc, so its current also follows the
    // junction's own level, not only the input difference.
    function automatic real junction(input real vd, input real level, input real rising, input real node);
        return table_2d(junc_current, vd, level) + table_2d(junc_rise_current, vd, rising)
            - table_2d(junc_rise_current, vd, 0.0) + junction_table(junc_shift, node, level)
            + junction_table(junc_rise_shift, node, rising) - junction_table(junc_rise_shift, node, 0.0);
    endfunction

    // net current into the gate node, follower source less its pull-down; rows are idle and boosted
    function automatic real follower(input real vgs, input real level);
        real idle, boosted, fraction;
        idle = table_1d(follower_vgs0, follower_vgs_step, follower_vgs_points, follower_idle, vgs);
        boosted = table_1d(follower_vgs0, follower_vgs_step, follower_vgs_points, follower_boosted, vgs);
        fraction = level / boost_high;
        fraction = fraction < 0.0 ? 0.0 : (fraction > 1.0 ? 1.0 : fraction);
        return idle + fraction * (boosted - idle);
    endfunction

    function automatic real pass(input real gate);
        return table_1d(pass_vgate0, pass_vgate_step, pass_points, pass_current, gate);
    endfunction

    // read the parameter file
    task automatic read_parameters();
        int    file, count, status;
        string name;
        real   value;
        real   values[$];
        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "cannot open %s", PARAMETERS);
        while (!$feof(file)) begin
            status = $fscanf(file, "%s %d", name, count);
            if (status != 2) break;
            values.delete();
            for (int i = 0; i < count; i++) begin
                if ($fscanf(file, "%f", value) != 1) $fatal(1, "%s: short list", name);
                values.push_back(value);
            end
            case (name)
                "vin": vin = values[0];
                "vref": vref = values[0];
                "ratio": for (int i = 0; i < 16; i++) ratio[i] = values[i];
                "rdiv": rdiv = values[0];
                "rupper": rupper = values[0];
                "rlower": rlower = values[0];
                "cff": cff = values[0];
                "ctap": ctap = values[0];
                "amp_vd": begin gmtab_vd0 = values[0]; gmtab_vd_step = values[1]; gmtab_vd_points = int'(values[2]); end
                "amp_boost": begin gmtab_boost0 = values[0]; gmtab_boost_step = values[1]; gmtab_boost_points = int'(values[2]); end
                "amp_current": begin amp_current = new[count]; foreach (values[i]) amp_current[i] = values[i]; end
                "junc_current": begin junc_current = new[count]; foreach (values[i]) junc_current[i] = values[i]; end
                "junc_level": begin junc_level0 = values[0]; junc_level_step = values[1]; junc_level_points = int'(values[2]); end
                "junc_shift": begin junc_shift = new[count]; foreach (values[i]) junc_shift[i] = values[i]; end
                "junc_rise_shift": begin junc_rise_shift = new[count]; foreach (values[i]) junc_rise_shift[i] = values[i]; end
                "amp_rise_current": begin amp_rise_current = new[count]; foreach (values[i]) amp_rise_current[i] = values[i]; end
                "junc_rise_current": begin junc_rise_current = new[count]; foreach (values[i]) junc_rise_current[i] = values[i]; end
                "vamp_rest": vamp_rest = values[0];
                "ro": begin ro_idle = values[0]; ro_boost = values[1]; ro_rise = values[2]; end
                "camp": camp = values[0];
                "rc": rc = values[0];
                "cc": cc = values[0];
                "follower_vgs": begin follower_vgs0 = values[0]; follower_vgs_step = values[1]; follower_vgs_points = int'(values[2]); end
                "follower_idle": begin follower_idle = new[count]; foreach (values[i]) follower_idle[i] = values[i]; end
                "follower_boosted": begin follower_boosted = new[count]; foreach (values[i]) follower_boosted[i] = values[i]; end
                "pass_vgate": begin pass_vgate0 = values[0]; pass_vgate_step = values[1]; pass_points = int'(values[2]); end
                "pass_current": begin pass_current = new[count]; foreach (values[i]) pass_current[i] = values[i]; end
                "cgate": cgate = values[0];
                "sink": begin sink_threshold = values[0]; sink_current = values[1]; end
                "board": begin cout = values[0]; esr = values[1]; end
                "detector": begin slope_threshold = values[0]; detector_delay = values[1]; detector_hold = values[2]; end
                "boost": begin boost_rise = values[0]; boost_release = values[1]; boost_high = values[2]; boost_rest = values[3]; end
                "rise_detector": begin rise_threshold = values[0]; rise_delay = values[1]; rise_hold = values[2]; end
                "rise": begin rise_rise = values[0]; rise_release = values[1]; rise_high = values[2]; rise_rest = values[3]; end
                "iq": begin iq_idle = values[0]; iq_boost = values[1]; iq_rise = values[2]; end
                "kick_time": begin kick_time0 = values[0]; kick_time_step = values[1]; kick_points = int'(values[2]); end
                "kick_amp": begin kick_amp = new[count]; foreach (values[i]) kick_amp[i] = values[i]; end
                "kick_gate": begin kick_gate = new[count]; foreach (values[i]) kick_gate[i] = values[i]; end
                "kick_junc": begin kick_junc = new[count]; foreach (values[i]) kick_junc[i] = values[i]; end
                "kick_fb": begin kick_fb = new[count]; foreach (values[i]) kick_fb[i] = values[i]; end
                "kick_ref": begin kick_ref = new[count]; foreach (values[i]) kick_ref[i] = values[i]; end
                "kick_ref_tau": kick_ref_tau = values[0];
                default: $fatal(1, "unknown parameter %s", name);
            endcase
        end
        $fclose(file);
        if (pass_points < 2 || pass_current.size() != pass_points || follower_idle.size() != follower_vgs_points
                || follower_boosted.size() != follower_vgs_points || amp_current.size() != gmtab_vd_points * gmtab_boost_points
                || junc_current.size() != amp_current.size() || amp_rise_current.size() != amp_current.size()
                || junc_rise_current.size() != amp_current.size() || junc_level_points < 2 || junc_level_step <= 0.0
                || junc_shift.size() != junc_level_points * gmtab_boost_points || junc_rise_shift.size() != junc_shift.size()
                || ro_rise <= 0.0 || rise_high <= 0.0 || rc <= 0.0 || cc <= 0.0 || cout <= 0.0
                || kick_points < 2 || kick_time_step <= 0.0 || kick_amp.size() != kick_points
                || kick_gate.size() != kick_points || kick_junc.size() != kick_points || kick_fb.size() != kick_points
                || kick_ref.size() != kick_points || kick_ref_tau <= 0.0 || sink_threshold <= 0.0 || sink_current < 0.0)
            $fatal(1, "incomplete parameters in %s", PARAMETERS);
    endtask

    // monotone solvers by bisection, so a table kink cannot make them diverge
    function automatic real pass_gate(input real current);
        real low = 0.0, high = vin, middle;
        for (int i = 0; i < 50; i++) begin
            middle = 0.5 * (low + high);
            if (pass(middle) > current) low = middle; else high = middle;
        end
        return middle;
    endfunction

    function automatic real follower_vgs(input real level);
        real low = follower_vgs0, high = follower_vgs0 + follower_vgs_step * (follower_vgs_points - 1), middle;
        for (int i = 0; i < 50; i++) begin
            middle = 0.5 * (low + high);
            if (follower(middle, level) < 0.0) low = middle; else high = middle;
        end
        return middle;
    endfunction

    function automatic real amplifier_vd(input real level, input real rising, input real out);
        real low = gmtab_vd0, high = gmtab_vd0 + gmtab_vd_step * (gmtab_vd_points - 1), middle;
        for (int i = 0; i < 50; i++) begin
            middle = 0.5 * (low + high);
            if (amplifier(middle, level, rising, out) < 0.0) low = middle; else high = middle;
        end
        return middle;
    endfunction

    // backward Euler on the gate node, because the follower's exponential current makes it stiff
    function automatic real gate_step(input real gate, input real drive_node, input real level, input real extra);
        real low = -0.5, high = vin + 0.5, middle;
        for (int i = 0; i < 40; i++) begin
            middle = 0.5 * (low + high);
            if (cgate * (middle - gate) / TIMESTEP - follower(drive_node - middle, level) - extra < 0.0) low = middle;
            else high = middle;
        end
        return middle;
    endfunction

    function automatic real selected_ratio(input logic [15:0] select);
        real sum = 0.0;
        int  count = 0;
        for (int i = 0; i < 16; i++)
            if (select[i]) begin
                sum += ratio[i];
                count++;
            end
        return count == 0 ? -1.0 : sum / count;
    endfunction

    // start at the settled state for the present load and tap
    task automatic start();
        real fraction, vd, ipass;
        read_parameters();
        boost = boost_rest;
        rise = rise_rest;
        fraction = selected_ratio(sel);
        if (fraction <= 0.0) fraction = ratio[8];
        vout = vref / fraction;
        vamp = vamp_rest;
        for (int i = 0; i < 4; i++) begin
            ipass = iload + vout / rdiv;
            vgate = pass_gate(ipass);
            vamp = vgate + follower_vgs(boost);
            vd = amplifier_vd(boost, rise, vamp);
            vout = (vref + vd) / fraction;
        end
        junc = vamp;
        vcap = vout;
        vout_last = vout;
        vtap = vout * ratio[8];
        vfb = vout * fraction;
        tripped = 1'b0;
        trip_timer = 0.0;
        drive = 1'b0;
        rise_tripped = 1'b0;
        rise_timer = 0.0;
        rise_drive = 1'b0;
        kick_age = -1.0;
        kick_scale = 0.0;
        isupply = ipass + iq_idle + (iq_boost - iq_idle) * boost / boost_high + (iq_rise - iq_idle) * rise / rise_high;
    endtask

    always @(posedge clk) begin
        real fraction, level, rising, vd, iamp, irc, ipass, isink, icap, slope, next_gate;
        real kick_into_amp, kick_into_gate, kick_into_junc, kick_into_fb, kick_end, reference;
        logic raw;
        level = boost;
        rising = rise;

        // kick of a rising boost edge through the bias lines and the pair's gates, scaled by the swing still to
        // come; the reference keeps its slow return after the table
        kick_into_amp = 0.0;
        kick_into_gate = 0.0;
        kick_into_junc = 0.0;
        kick_into_fb = 0.0;
        reference = vref;
        kick_end = kick_time0 + kick_time_step * (kick_points - 1);
        if (kick_age >= 0.0) begin
            if (kick_age <= kick_end) begin
                kick_into_amp = kick_scale * table_1d(kick_time0, kick_time_step, kick_points, kick_amp, kick_age);
                kick_into_gate = kick_scale * table_1d(kick_time0, kick_time_step, kick_points, kick_gate, kick_age);
                kick_into_junc = kick_scale * table_1d(kick_time0, kick_time_step, kick_points, kick_junc, kick_age);
                kick_into_fb = kick_scale * table_1d(kick_time0, kick_time_step, kick_points, kick_fb, kick_age);
                reference = vref + kick_scale * table_1d(kick_time0, kick_time_step, kick_points, kick_ref, kick_age);
            end else
                reference = vref + kick_scale * kick_ref[kick_points - 1] * $exp(-(kick_age - kick_end) / kick_ref_tau);
            kick_age = kick_age + TIMESTEP;
            if (kick_age > kick_end + 20.0 * kick_ref_tau) kick_age = -1.0;
        end

        // divider with Cff across the upper string
        vtap = vtap + (TIMESTEP * ((vout - vtap) / rupper - vtap / rlower + kick_into_fb) + cff * (vout - vout_last)) / (cff + ctap);
        fraction = selected_ratio(sel);
        if (fraction > 0.0) vfb = vtap * fraction / ratio[8];

        // amplifier output and the Rc-Cc junction
        vd = vfb - reference;
        iamp = amplifier(vd, level, rising, vamp) + kick_into_amp;
        irc = (vamp - junc) / rc;
        vamp = vamp + TIMESTEP * (iamp - irc) / camp;
        junc = junc + TIMESTEP * (irc + junction(vd, level, rising, junc) + kick_into_junc) / cc;

        // follower into the pass gate
        next_gate = gate_step(vgate, vamp, level, kick_into_gate);
        vgate = next_gate;

        // pass device into the board capacitor and its ESR
        ipass = pass(vgate);

        // sink: one pass finger against its bias, so the output is pulled down while the pass carries under the
        // threshold
        isink = ipass < sink_threshold ? sink_current : 0.0;
        icap = ipass - isink - iload - vout / rdiv;
        vcap = vcap + TIMESTEP * icap / cout;
        vout_last = vout;
        vout = vcap + esr * icap;

        // detector: falling slope against its threshold, asserted after its delay and held after the slope ends
        slope = (vout_last - vout) / TIMESTEP;
        raw = slope > slope_threshold;
        if (raw != tripped) begin
            trip_timer = trip_timer + TIMESTEP;
            if (trip_timer >= (raw ? detector_delay : detector_hold)) begin
                tripped = raw;
                trip_timer = 0.0;
            end
        end else trip_timer = 0.0;

        // boost: pull-up while tripped, C1 discharge otherwise; a detector that rests asserted inverts this
        if ((tripped ^ (boost_rest > 0.5 * boost_high)) && !drive) begin
            kick_age = 0.0;
            kick_scale = (boost_high - boost) / boost_high;
        end
        drive = tripped ^ (boost_rest > 0.5 * boost_high);
        boost = drive ? boost + boost_rise * TIMESTEP : boost - boost_release * TIMESTEP;
        boost = boost < 0.0 ? 0.0 : (boost > boost_high ? boost_high : boost);

        // rise: rising slope against its own threshold, then C2's pull-up and discharge as for boost
        raw = -slope > rise_threshold;
        if (raw != rise_tripped) begin
            rise_timer = rise_timer + TIMESTEP;
            if (rise_timer >= (raw ? rise_delay : rise_hold)) begin
                rise_tripped = raw;
                rise_timer = 0.0;
            end
        end else rise_timer = 0.0;
        rise_drive = rise_tripped ^ (rise_rest > 0.5 * rise_high);
        rise = rise_drive ? rise + rise_rise * TIMESTEP : rise - rise_release * TIMESTEP;
        rise = rise < 0.0 ? 0.0 : (rise > rise_high ? rise_high : rise);

        isupply = ipass + iq_idle + (iq_boost - iq_idle) * boost / boost_high + (iq_rise - iq_idle) * rise / rise_high;
    end
endmodule
