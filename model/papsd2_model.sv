`timescale 1ns / 1ps

// real-number model of the modulator, one pass of the loop a clock
module papsd2_model #(
    parameter string  PARAMS   = "",
    parameter real    VIN_DC   = 0.0,
    parameter real    VIN_AMP  = 0.0,
    parameter real    VIN_FREQ = 50.0,
    parameter integer SEED     = 1
) (
    input  logic clk,
    input  logic rst,
    output logic dout
);

    localparam real FS        = 524288.0;
    localparam real OSR       = 128.0;
    localparam real PI        = 3.14159265358979323846;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real DB_TO_LN  = 0.11512925464970229;  // ln(10) / 20
    localparam real W1_PEAK   = 0.65;
    localparam integer LIMIT  = 32;

    // parameter file
    string  names [0:LIMIT-1];
    real    values [0:LIMIT-1];
    logic   given [0:LIMIT-1];
    integer count = 0;

    real  temp_k, vref;
    real  cs1, cint1, cref1, ccds1, cs2, cint2, cref2;
    real  ota_noise_vrms, comp_offset, comp_hyst, int1_loss;
    logic kt_noise;

    // per OTA: gain table, its integrals, clip level and settling error
    real  gain_0 [1:2], gain_300 [1:2], gain_600 [1:2];
    real  slope_low [1:2], slope_high [1:2];
    real  inverse_0 [1:2], inverse_300 [1:2], inverse_600 [1:2];
    real  area_300 [1:2], area_600 [1:2];
    real  clip [1:2], settle_err [1:2];
    logic ideal [1:2];

    // loop coefficients and noise a clock
    real ai1, af1, ai2, af2, load1, load2;
    real full_scale;
    real sigma_ota, sigma_kt1, sigma_kt2, sigma1;

    // loop state: the outputs after each transfer, and the voltage on each cint
    real w1, w2;
    real cint1_v, cint2_v, w2_held;
    real y;
    real x, target1, target2;
    integer sample;
    integer seed;

    task automatic define(input string name, input real value);
        names[count] = name;
        values[count] = value;
        given[count] = 1'b0;
        count = count + 1;
    endtask

    function automatic integer index_of(input string name);
        index_of = -1;
        for (int k = 0; k < count; k++)
            if (names[k] == name)
                index_of = k;
    endfunction

    function automatic real value_of(input string name);
        return values[index_of(name)];
    endfunction

    // one "name value" pair a line, '#' starts a comment
    task automatic read_parameters(input string path);
        integer fd, status, fields, line_number, index;
        string line, name, text, rest;
        real value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "papsd2_model: can't open parameter file %s", path);
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            status = $fgets(line, fd);
            if (status == 0)
                break;
            line_number = line_number + 1;
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#") begin
                    if (k == 0)
                        line = "";
                    else
                        line = line.substr(0, k - 1);
                    break;
                end

            fields = $sscanf(line, "%s %s %s", name, text, rest);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "papsd2_model: %s:%0d: expected a name and one value", path, line_number);
            index = index_of(name);
            if (index < 0)
                $fatal(1, "papsd2_model: %s:%0d: unknown parameter %s", path, line_number, name);
            if (given[index])
                $fatal(1, "papsd2_model: %s:%0d: %s is given twice", path, line_number, name);
            if ($sscanf(text, "%f%s", value, rest) != 1 || value != value
                    || value > 1.0e30 || value < -1.0e30)
                $fatal(1, "papsd2_model: %s:%0d: can't read %s as a number", path, line_number, text);
            values[index] = value;
            given[index] = 1'b1;
        end
        $fclose(fd);
    endtask

    task automatic require(input logic condition, input string message);
        if (!condition)
            $fatal(1, "papsd2_model: %s", message);
    endtask

    // Gain against |output| is linear in dB between 0, 0.3 and 0.6 V and held
    // beyond. The small-signal gains are incremental, so the input that an output
    // w needs is 1/A integrated from 0 to w, which is closed-form on each segment.
    function automatic real inverse_gain(input integer ota, input real u);
        if (u < 0.3)
            return $exp(-DB_TO_LN * (gain_0[ota] + slope_low[ota] * u));
        if (u < 0.6)
            return $exp(-DB_TO_LN * (gain_300[ota] + slope_high[ota] * (u - 0.3)));
        return inverse_600[ota];
    endfunction

    function automatic real area(input real inverse_start, input real inverse_end,
                                 input real slope, input real span);
        if (slope * span < 1.0e-6 && slope * span > -1.0e-6)
            return 0.5 * (inverse_start + inverse_end) * span;
        return (inverse_start - inverse_end) / (DB_TO_LN * slope);
    endfunction

    // input error that holds an output w, and 1/A there
    task automatic ota_error(input integer ota, input real w, output real error,
                             output real inverse);
        real u, total;
        u = (w < 0.0) ? -w : w;
        inverse = inverse_gain(ota, u);
        if (u < 0.3)
            total = area(inverse_0[ota], inverse, slope_low[ota], u);
        else if (u < 0.6)
            total = area_300[ota] + area(inverse_300[ota], inverse, slope_high[ota], u - 0.3);
        else
            total = area_600[ota] + inverse_600[ota] * (u - 0.6);
        error = (w < 0.0) ? -total : total;
    endtask

    task automatic set_ota(input integer ota, input string prefix);
        gain_0[ota] = value_of({prefix, "_gain_db_0"});
        gain_300[ota] = value_of({prefix, "_gain_db_300"});
        gain_600[ota] = value_of({prefix, "_gain_db_600"});
        clip[ota] = value_of({prefix, "_clip"});
        require(gain_0[ota] > 0.0 && gain_300[ota] > 0.0 && gain_600[ota] > 0.0,
                {prefix, " gains must be above 0 dB"});
        require(clip[ota] > 0.0, {prefix, "_clip must be positive"});

        ideal[ota] = gain_0[ota] >= 200.0 && gain_300[ota] >= 200.0 && gain_600[ota] >= 200.0;
        slope_low[ota] = (gain_300[ota] - gain_0[ota]) / 0.3;
        slope_high[ota] = (gain_600[ota] - gain_300[ota]) / 0.3;
        inverse_0[ota] = $exp(-DB_TO_LN * gain_0[ota]);
        inverse_300[ota] = $exp(-DB_TO_LN * gain_300[ota]);
        inverse_600[ota] = $exp(-DB_TO_LN * gain_600[ota]);
        area_300[ota] = area(inverse_0[ota], inverse_300[ota], slope_low[ota], 0.3);
        area_600[ota] = area_300[ota] + area(inverse_300[ota], inverse_600[ota], slope_high[ota], 0.3);
    endtask

    // Settled output of a transfer, w + load * error(w) = target, where load is
    // the summing node's capacitance over cint. Newton steps from a first guess;
    // two from the target leave under 1e-12 V at the w1 peak.
    task automatic settle(input integer ota, input real target, input real load,
                          input real guess, input integer steps, output real w);
        real error, inverse;
        w = guess;
        if (ideal[ota])
            w = target;
        else
            repeat (steps) begin
                ota_error(ota, w, error, inverse);
                w = w - (w + load * error - target) / (1.0 + load * inverse);
            end
    endtask

    function automatic real clipped(input integer ota, input real w);
        if (w > clip[ota])
            return clip[ota];
        if (w < -clip[ota])
            return -clip[ota];
        return w;
    endfunction

    // One transfer. The output ends short of its settled value by the unsettled
    // fraction of its step, then clips. The summing node keeps the charge that
    // did not reach cint, and the input capacitors lose it at the next sample.
    task automatic transfer(input integer ota, input real target, input real load,
                            input real start, output real w, output real cint_v);
        real final_v, summing_v;
        settle(ota, target, load, target, 2, final_v);
        w = clipped(ota, final_v - settle_err[ota] * (final_v - start));
        summing_v = (w - target) / load;
        cint_v = w - summing_v;
    endtask

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        define("temp_k", 300.15);
        define("vref", 1.0);
        define("cs1", 10e-12);
        define("cint1", 10e-12);
        define("cref1", 2e-12);
        define("ccds1", 5e-12);
        define("cs2", 2e-12);
        define("cint2", 4e-12);
        define("cref2", 1e-12);
        define("ota1_gain_db_0", 200.0);
        define("ota1_gain_db_300", 200.0);
        define("ota1_gain_db_600", 200.0);
        define("ota2_gain_db_0", 200.0);
        define("ota2_gain_db_300", 200.0);
        define("ota2_gain_db_600", 200.0);
        define("ota1_clip", 10.0);
        define("ota2_clip", 10.0);
        define("int1_settle_err", 0.0);
        define("int2_settle_err", 0.0);
        define("ota_noise_vrms", 0.0);
        define("comp_offset", 0.0);
        define("comp_hyst", 0.0);
        define("int1_loss", 0.0);
        define("kt_noise", 0.0);

        if (PARAMS != "")
            read_parameters(PARAMS);

        temp_k = value_of("temp_k");
        vref = value_of("vref");
        cs1 = value_of("cs1");
        cint1 = value_of("cint1");
        cref1 = value_of("cref1");
        ccds1 = value_of("ccds1");
        cs2 = value_of("cs2");
        cint2 = value_of("cint2");
        cref2 = value_of("cref2");
        set_ota(1, "ota1");
        set_ota(2, "ota2");
        settle_err[1] = value_of("int1_settle_err");
        settle_err[2] = value_of("int2_settle_err");
        ota_noise_vrms = value_of("ota_noise_vrms");
        comp_offset = value_of("comp_offset");
        comp_hyst = value_of("comp_hyst");
        int1_loss = value_of("int1_loss");
        kt_noise = value_of("kt_noise") != 0.0;

        require(temp_k > 0.0, "temp_k must be positive");
        require(vref > 0.0, "vref must be positive");
        require(cs1 > 0.0 && cint1 > 0.0 && cref1 > 0.0 && ccds1 > 0.0
                && cs2 > 0.0 && cint2 > 0.0 && cref2 > 0.0, "capacitors must be positive");
        require(settle_err[1] >= 0.0 && settle_err[1] < 1.0
                && settle_err[2] >= 0.0 && settle_err[2] < 1.0,
                "settling errors must lie in [0, 1)");
        require(ota_noise_vrms >= 0.0, "ota_noise_vrms must not be negative");
        require(value_of("kt_noise") == 0.0 || value_of("kt_noise") == 1.0,
                "kt_noise must be 0 or 1");

        // capacitor ratios; ccds1 enters no ratio, since X only holds its charge
        ai1 = cs1 / cint1;
        af1 = cref1 / cint1;
        ai2 = cs2 / cint2;
        af2 = cref2 / cint2;
        load1 = 1.0 + ai1 + af1;
        load2 = 1.0 + ai2 + af2;
        full_scale = af1 * vref / ai1;
        require(int1_loss * ai1 / W1_PEAK < 1.0 && int1_loss * ai1 / W1_PEAK > -1.0,
                "int1_loss is out of range");

        // Every phase leaves kT/C of charge noise on each sampling capacitor of
        // each half, so a clock adds 2 phases x 2 halves x kT (CS + CREF) to the
        // differential charge: 4kT (CS + CREF) / CINT^2 across cint.
        sigma_kt1 = kt_noise ? $sqrt(4.0 * BOLTZMANN * temp_k * (cs1 + cref1)) / cint1 : 0.0;
        sigma_kt2 = kt_noise ? $sqrt(4.0 * BOLTZMANN * temp_k * (cs2 + cref2)) / cint2 : 0.0;

        // the OTA's in-band figure spread white over fs/2, and drawn with
        // int1's kT/C, since both are white and added to the same charge
        sigma_ota = ota_noise_vrms * $sqrt(OSR);
        sigma1 = $sqrt(ai1 * ai1 * sigma_ota * sigma_ota + sigma_kt1 * sigma_kt1);

        seed = SEED;
        sample = 0;
        w1 = 0.0;
        w2 = 0.0;
        cint1_v = 0.0;
        cint2_v = 0.0;
        w2_held = 0.0;
        y = -1.0;
        dout = 1'b0;
    end

    always @(posedge clk) begin
        if (rst) begin
            w1 = 0.0;
            w2 = 0.0;
            cint1_v = 0.0;
            cint2_v = 0.0;
            w2_held = 0.0;
            sample = 0;
        end else begin
            x = VIN_DC + VIN_AMP * $sin(2.0 * PI * VIN_FREQ * sample / FS);
            sample = sample + 1;

            // p1: int2 takes the w1 it sampled and the held decision
            target2 = cint2_v + ai2 * w1 - af2 * vref * y;
            if (kt_noise)
                target2 = target2 + sigma_kt2 * gauss();
            transfer(2, target2, load2, w2_held, w2, cint2_v);

            // p1: cint1 floats and leaks while int1 samples x and its reference
            cint1_v = cint1_v - int1_loss * ai1 * cint1_v / W1_PEAK;
            target1 = cint1_v + ai1 * x - af1 * vref * y;
            if (sigma1 > 0.0)
                target1 = target1 + sigma1 * gauss();

            // latch after p1; comp_hyst is the rising trip less the falling one
            y = (w2 > comp_offset - y * comp_hyst / 2.0) ? 1.0 : -1.0;
            dout <= (y > 0.0);

            // p2: int1 transfers from an output at VCM, int2 holds on cint2 alone
            // one Newton step from w2 is enough, since the hold moves it by the
            // settling error only
            transfer(1, target1, load1, 0.0, w1, cint1_v);
            settle(2, cint2_v, 1.0, w2, 1, w2_held);
            w2_held = clipped(2, w2_held);
        end
    end

endmodule
