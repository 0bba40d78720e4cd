// Trim decoder testbench around the model

module ldo_trim_tb;
    localparam real TIMESTEP = 20e-9;
    localparam real SETTLE = 2e-3;
    localparam real AVERAGE = 100e-6;
    localparam real TOLERANCE = 0.5e-3;

    logic        clk = 1'b0;
    logic [3:0]  trim = 4'b1000;
    logic        trim_valid = 1'b1;
    logic [15:0] sel;
    real iload = 100e-6;
    real vout, vgate, vamp, junc, boost, vfb, isupply;
    int  failures = 0;

    ldo_trimdec decoder (.trim, .trim_valid, .sel);
    ldo_model #(.TIMESTEP(TIMESTEP)) model (.*);

    // run for a while and return the mean output over its end
    task automatic settle(input real duration, output real level);
        real sum = 0.0;
        int  samples = 0;
        int  steps = int'(duration / TIMESTEP);
        for (int n = 0; n < steps; n++) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            if ((steps - n) * TIMESTEP <= AVERAGE) begin
                sum += vout;
                samples++;
            end
        end
        level = sum / samples;
    endtask

    function automatic void fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endfunction

    initial begin
        real level[16];
        real nominal, expected, invalid;
        int  tap;

        #1;
        model.start();

        // every code from the lowest tap up, so the output is always driven up
        for (int code = -8; code < 8; code++) begin
            trim = 4'(code);
            #1;
            tap = code + 8;
            if (sel != 16'd1 << tap) fail($sformatf("code %0d selects %b, expected tap %0d", code, sel, tap));
            settle(SETTLE, level[tap]);
            if (code > -8) begin
                expected = level[tap - 1] * (model.ratio[tap - 1] / model.ratio[tap] - 1.0);
                if ((level[tap] - level[tap - 1] - expected) > TOLERANCE || (level[tap] - level[tap - 1] - expected) < -TOLERANCE)
                    fail($sformatf("code %0d moved the output by %.3f mV, expected %.3f mV", code,
                        (level[tap] - level[tap - 1]) * 1e3, expected * 1e3));
            end
            $display("code %3d  tap %2d  vout %.3f mV  step %.3f mV", code, tap, level[tap] * 1e3,
                code > -8 ? (level[tap] - level[tap - 1]) * 1e3 : 0.0);
        end

        // an unprogrammed fuse bank must give the nominal tap whatever the code
        nominal = level[8];
        trim_valid = 1'b0;
        #1;
        if (sel != 16'h0100) fail($sformatf("trim_valid low selects %b", sel));
        settle(3.0 * SETTLE, invalid);
        if (invalid - nominal > TOLERANCE || invalid - nominal < -TOLERANCE)
            fail($sformatf("trim_valid low gives %.3f mV against %.3f mV at code 0", invalid * 1e3, nominal * 1e3));
        $display("trim_valid low  vout %.3f mV", invalid * 1e3);
        for (int code = -8; code < 8; code++) begin
            trim = 4'(code);
            #1;
            if (sel != 16'h0100) fail($sformatf("trim_valid low with code %0d selects %b", code, sel));
        end

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
