// Load step testbench of the model

module ldo_step_tb;
    localparam real TIMESTEP = 10e-9;

    real tstep = 0.5e-3, trelease = 1.5e-3, tend = 2.5e-3, load_edge = 1e-6;
    real ilow = 10e-6, ihigh = 1e-3;

    logic        clk = 1'b0;
    logic [15:0] sel = 16'h0100;
    real iload, vout, vgate, vamp, junc, boost, vfb, isupply;

    ldo_model #(.TIMESTEP(TIMESTEP)) model (.*);

    // trapezoidal load, as the transistor bench
    function automatic real load(input real t);
        if (t < tstep) return ilow;
        if (t < tstep + load_edge) return ilow + (ihigh - ilow) * (t - tstep) / load_edge;
        if (t < trelease) return ihigh;
        if (t < trelease + load_edge) return ihigh - (ihigh - ilow) * (t - trelease) / load_edge;
        return ilow;
    endfunction

    initial begin
        real t, sum, vpre, vlow, vhigh, tlow, lowest_gate, highest_junc;
        int  samples, pulses, rise_pulses, steps, wave;
        string wave_path;
        logic high, was_high, rising, was_rising;

        // read the step from the command line
        void'($value$plusargs("istep=%f", ihigh));
        void'($value$plusargs("tstep=%f", tstep));
        trelease = tstep + 1e-3;
        tend = trelease + 1e-3;
        wave = 0;
        if ($value$plusargs("wave=%s", wave_path)) begin
            wave = $fopen(wave_path, "w");
            if (wave == 0) $fatal(1, "cannot open %s", wave_path);
        end
        iload = load(0.0);
        model.start();

        sum = 0.0;
        samples = 0;
        vlow = 1e9;
        vhigh = -1e9;
        pulses = 0;
        rise_pulses = 0;
        was_high = 1'b0;
        was_rising = 1'b0;
        steps = int'(tend / TIMESTEP);
        for (int n = 0; n < steps; n++) begin
            t = n * TIMESTEP;
            iload = load(t);
            #1 clk = 1'b1;
            #1 clk = 1'b0;

            // waveforms through the step
            if (wave != 0 && ((t >= tstep - 20e-6 && t < tstep + 300e-6) || (t >= trelease - 20e-6 && t < trelease + 300e-6)))
                $fwrite(wave, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", t, vout, vgate, vamp, junc, boost, model.pass(vgate), model.rise);

            // settled output, extremes and boost edges after tpre
            if (t >= tstep - 50e-6 && t < tstep) begin
                sum += vout;
                samples++;
            end
            if (t >= tstep && t < trelease && vout < vlow) begin
                vlow = vout;
                tlow = t;
            end
            if (t >= trelease) vhigh = vout > vhigh ? vout : vhigh;
            high = boost > 0.5 * model.vin;
            if (t >= tstep - 50e-6) begin
                if (t > tstep - 50e-6 && high && !was_high) pulses++;
            end
            was_high = high;
            rising = model.rise > 0.5 * model.vin;
            if (t > tstep - 50e-6 && rising && !was_rising) rise_pulses++;
            was_rising = rising;
            if (vout != vout || vout < 0.0 || vout > 2.0 * model.vin) $fatal(1, "model output left its range at %g s: %g V", t, vout);
        end
        if (wave != 0) $fclose(wave);
        vpre = sum / samples;
        $display("model_vpre_mv = %.4f", vpre * 1e3);
        $display("model_undershoot_mv = %.4f", (vpre - vlow) * 1e3);
        $display("model_low_us = %.3f", (tlow - tstep) * 1e6);
        $display("model_overshoot_mv = %.4f", (vhigh - vpre) * 1e3);
        $display("model_boost_pulses = %0d", pulses);
        $display("model_rise_pulses = %0d", rise_pulses);
        $finish;
    end
endmodule
