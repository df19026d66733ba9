// poltune model bench
`timescale 1ns / 1ps

module poltune_model_bench;
    import poltune_complex::*;

    localparam real PI = 3.14159265358979;
    localparam real STEP_NS = 2.0;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real SOURCE_OHM = 10e3;

    string params, mode, folder;
    real amplitude, tone_hz, temp;
    int seed, tone_code, settle_periods, record_periods, noise;

    real in1, in2, in3, in4, out, vcm;
    logic [5:0] code;
    logic [5:0] tone_code_bits;
    logic clk = 1'b0, rst_n = 1'b0, cmp_q;
    logic [5:0] cal_code;
    logic rep_on, rep_rst, rep_pre, cmp_clk, done, fail;
    bit calibrating = 0;

    poltune_model #(.STEP_NS(STEP_NS)) model (
        .in1(in1), .in2(in2), .in3(in3), .in4(in4), .out(out), .vcm(vcm),
        .code(code), .rep_on(rep_on), .rep_rst(rep_rst), .rep_pre(rep_pre), .cmp_clk(cmp_clk), .cmp_q(cmp_q)
    );

    poltune_cal logic_block (
        .clk(clk), .rst_n(rst_n), .cmp_q(cmp_q), .code(cal_code), .rep_on(rep_on), .rep_rst(rep_rst),
        .rep_pre(rep_pre), .cmp_clk(cmp_clk), .done(done), .fail(fail)
    );

    assign code = calibrating ? cal_code : tone_code_bits;

    // 1 MHz calibration clock
    always #500 clk = !clk;

    // write the bandpass response at every code on the bp bench's grid
    task automatic sweep_codes();
        int at_code, fd, k;
        real hz;
        complex_t h;
        for (at_code = 0; at_code < 64; at_code++) begin
            fd = $fopen($sformatf("%s/model_bp_code%0d.txt", folder, at_code), "w");
            if (fd == 0) $fatal(1, "model bench: cannot write in %s", folder);
            $fdisplay(fd, " frequency h h");
            for (k = 0; k <= 400; k++) begin
                hz = 1e4 * 10.0 ** (k / 200.0);
                h = model.response(at_code, hz, 0);
                $fdisplay(fd, " %.9e %.9e %.9e", hz, re_of(h), im_of(h));
            end
            $fclose(fd);
        end
        $display("model: wrote the bandpass response at codes 0 to 63");
    endtask

    // write each stage's transconductance at the measurement frequency at every code
    task automatic dump_gm();
        int at_code, stage, fd;
        complex_t g;
        fd = $fopen($sformatf("%s/model_gm.txt", folder), "w");
        if (fd == 0) $fatal(1, "model bench: cannot write in %s", folder);
        for (at_code = 0; at_code < 64; at_code++)
            for (stage = 0; stage < 7; stage++) begin
                g = model.transconductance(stage, at_code, 2.0 * PI * model.measure_hz);
                $fdisplay(fd, "%0d %0d %.9e %.9e", at_code, stage, re_of(g), im_of(g));
            end
        $fclose(fd);
        $display("model: wrote the transconductances at codes 0 to 63");
    endtask

    // read the first ramp at the first strobe, at the reset code
    initial begin
        @(posedge cmp_clk);
        $display("model: first ramp at code %0d, z rose %.2f mV", code, (model.z - model.z_release) * 1e3);
        $display("ramp_ratio = %.6g", (model.z - model.z_release) / (model.t_step - model.t_cm));
        $display("threshold_ratio = %.6g", model.sense_n / model.sense_p);
    end

    // release reset and let the logic calibrate the model
    task automatic calibrate();
        int cycles;
        if (!model.calibration_ready()) $fatal(1, "model bench: %s lacks the replica's or the ramp sense's parameters", params);
        calibrating = 1;
        repeat (3) @(posedge clk);
        #200 rst_n = 1'b1;
        cycles = 0;
        // count the clock edges from release up to the one that raises done
        while (!done && cycles < 200) begin
            @(posedge clk);
            #1 cycles++;
        end
        if (!done) $display("model: done never rose in %0d clock cycles", cycles);
        $display("model: landed on code %0d after %0d clock cycles, fail %0d", cal_code, cycles, fail);
        $display("code = %0d", cal_code);
        $display("cycles = %0d", cycles);
        $display("done = %0d", done);
        $display("fail = %0d", fail);
    endtask

    // drive a tone into in3, record out over whole periods, and read its harmonics
    task automatic tone();
        int period_steps, steps, k, harmonic;
        real step_s, hz, phase, noise_sigma, t, sine [1:5], cosine [1:5], power, fundamental, distortion;
        real c_1, s_1, c_h, s_h, c_next;
        complex_t h;
        calibrating = 0;
        tone_code_bits = tone_code[5:0];
        rst_n = 1'b0;
        @(posedge clk);

        // snap the tone to a whole number of steps a period, so the record is coherent
        step_s = STEP_NS * 1e-9;
        period_steps = $rtoi(1.0 / (tone_hz * step_s) + 0.5);
        hz = 1.0 / (period_steps * step_s);
        phase = 2.0 * PI * ($urandom(seed) % 1000) / 1000.0;
        noise_sigma = noise ? $sqrt(2.0 * BOLTZMANN * (temp + 273.15) * SOURCE_OHM / step_s) : 0.0;

        // settle, then record; the harmonics come from the fundamental by the angle-sum recurrence
        for (k = 1; k <= 5; k++) begin
            sine[k] = 0.0;
            cosine[k] = 0.0;
        end
        steps = (settle_periods + record_periods) * period_steps;
        for (k = 0; k < steps; k++) begin
            t = k * step_s;
            in1 = vcm + noise_sigma * gauss();
            in2 = vcm + noise_sigma * gauss();
            in3 = vcm + amplitude * $sin(2.0 * PI * hz * t + phase) + noise_sigma * gauss();
            in4 = vcm + noise_sigma * gauss();
            #(STEP_NS);
            if (k >= settle_periods * period_steps) begin
                c_1 = $cos(2.0 * PI * hz * t);
                s_1 = $sin(2.0 * PI * hz * t);
                c_h = c_1;
                s_h = s_1;
                for (harmonic = 1; harmonic <= 5; harmonic++) begin
                    sine[harmonic] += (out - vcm) * s_h;
                    cosine[harmonic] += (out - vcm) * c_h;
                    c_next = c_h * c_1 - s_h * s_1;
                    s_h = s_h * c_1 + c_h * s_1;
                    c_h = c_next;
                end
            end
        end
        fundamental = 2.0 * $sqrt(sine[1] ** 2 + cosine[1] ** 2) / (record_periods * period_steps);
        power = 0.0;
        for (harmonic = 2; harmonic <= 5; harmonic++)
            power += (2.0 * $sqrt(sine[harmonic] ** 2 + cosine[harmonic] ** 2) / (record_periods * period_steps)) ** 2;
        distortion = 100.0 * $sqrt(power) / fundamental;
        h = model.response(tone_code, hz, 0);
        $display("model: %.3f mV peak at %.1f Hz, code %0d: %.4f mV at out, %.4f mV from the AC response, THD %.4f%%",
                 amplitude * 1e3, hz, tone_code, fundamental * 1e3, amplitude * cabs(h) * 1e3, distortion);
        $display("tone_hz = %.6g", hz);
        $display("tone_mv = %.6g", fundamental * 1e3);
        $display("ac_mv = %.6g", amplitude * cabs(h) * 1e3);
        $display("tone_error_pct = %.4g", 100.0 * (fundamental / (amplitude * cabs(h)) - 1.0));
        $display("thd_pct = %.4g", distortion);
    endtask

    // standard normal draw from the bench's seed
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "model bench: give +params=FILE");
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model bench: give +mode=codes, gm, cal or tone");
        if (!$value$plusargs("folder=%s", folder)) folder = ".";
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("noise=%d", noise)) noise = 1;
        if (!$value$plusargs("temp=%f", temp)) temp = 27.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 5e-3;
        if (!$value$plusargs("settle=%d", settle_periods)) settle_periods = 40;
        if (!$value$plusargs("record=%d", record_periods)) record_periods = 60;
        if (mode == "tone" && !($value$plusargs("code=%d", tone_code) && $value$plusargs("tone_hz=%f", tone_hz)))
            $fatal(1, "model bench: a tone needs +code=N and +tone_hz=F");
        model.load(params);
        in1 = model.vcm;
        in2 = model.vcm;
        in3 = model.vcm;
        in4 = model.vcm;
        if (mode == "codes") sweep_codes();
        else if (mode == "gm") dump_gm();
        else if (mode == "cal") calibrate();
        else if (mode == "tone") tone();
        else $fatal(1, "model bench: unknown mode %s", mode);
        $finish;
    end

endmodule
