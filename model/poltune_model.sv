// poltune real-number model
`timescale 1ns / 1ps

package poltune_complex;

    // a complex number as the bits of two reals, since Icarus has no unpacked structs
    typedef logic [127:0] complex_t;

    function automatic complex_t cx(real re, real im);
        return {$realtobits(re), $realtobits(im)};
    endfunction

    function automatic real re_of(complex_t a);
        return $bitstoreal(a[127:64]);
    endfunction

    function automatic real im_of(complex_t a);
        return $bitstoreal(a[63:0]);
    endfunction

    function automatic complex_t cadd(complex_t a, complex_t b);
        return cx(re_of(a) + re_of(b), im_of(a) + im_of(b));
    endfunction

    function automatic complex_t cmul(complex_t a, complex_t b);
        return cx(re_of(a) * re_of(b) - im_of(a) * im_of(b), re_of(a) * im_of(b) + im_of(a) * re_of(b));
    endfunction

    function automatic complex_t cdiv(complex_t a, complex_t b);
        real d;
        d = re_of(b) * re_of(b) + im_of(b) * im_of(b);
        return cx((re_of(a) * re_of(b) + im_of(a) * im_of(b)) / d, (im_of(a) * re_of(b) - re_of(a) * im_of(b)) / d);
    endfunction

    function automatic real cabs(complex_t a);
        return $sqrt(re_of(a) * re_of(a) + im_of(a) * im_of(a));
    endfunction

endpackage

module poltune_model #(
    parameter real STEP_NS = 2.0
) (
    input  real        in1,
    input  real        in2,
    input  real        in3,
    input  real        in4,
    output real        out,
    output real        vcm,
    input  logic [5:0] code,
    input  logic       rep_on,
    input  logic       rep_rst,
    input  logic       rep_pre,
    input  logic       cmp_clk,
    output logic       cmp_q
);
    import poltune_complex::*;

    localparam real PI = 3.14159265358979;
    localparam int FIT_MAX = 8;

    // stages, and their tail units on the DAC line
    localparam int F1 = 0, F2 = 1, F3 = 2, S1 = 3, S2 = 4, S3 = 5, R = 6, STAGES = 7;
    int units [0:STAGES-1] = '{5, 1, 10, 5, 10, 1, 5};

    // figures kept against the fit codes, each as a ratio to its tail current
    localparam int GM = 0, TAU = 7, G_V1 = 14, G_V2 = 15, G_OUT = 16, G_Z = 17, FIGURES = 18;

    // corner parameters
    real vdd;
    real measure_hz;
    real itail_filter [0:63];
    real itail_replica [0:63];
    int  fit_count;
    int  fit_code [0:FIT_MAX-1];
    real fit_ratio [0:FIGURES-1][0:FIT_MAX-1];
    real c1, r1, cp_v1, c2, r2, cp_v2, c_out;
    real c_rep, c_fixed, r_precharge, v_precharge;  // c_fixed holds all of z's capacitance until the file is read
    real t_cm, t_step, t_thr, replica_offset, hold_step, ramp_decay;
    int  ramp_code = -1;
    real cs, ct, cs_twin, ct_twin, c_in_p, c_in_n, cmp_offset, cmp_delay;
    real sense_p, sense_n;  // shares of z's rise on inp and of the step on inn
    bit  loaded = 0;

    // state: filter nodes as deviations from vcm, stage output currents, replica and sense
    real v1 = 0, v1c = 0, v2 = 0, v2c = 0, vout = 0;
    real current [0:STAGES-1] = '{0, 0, 0, 0, 0, 0, 0};
    real z = 0, n = 0, z_release = 0, inp = 0, inn = 0;
    logic [5:0] filter_code = 6'd32;
    logic was_reset = 1'b1;

    assign out = vcm + vout;

    // read one parameter file of 'name value ...' lines
    task automatic load(string path);
        int fd, k;
        string name;
        real re, im;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "poltune_model: cannot open %s", path);
        fit_count = 0;
        while (!$feof(fd)) begin
            if ($fscanf(fd, "%s", name) != 1) break;
            if (name.substr(0, 0) == "#" || name == "corner" || is_check(name)) begin
                void'($fgets(name, fd));
                continue;
            end
            if (name == "vdd") expect_value(fd, name, vdd);
            else if (name == "measure_hz") expect_value(fd, name, measure_hz);
            else if (name == "itail_filter") for (k = 0; k < 64; k++) begin
                expect_value(fd, name, re);
                itail_filter[k] = re;
            end
            else if (name == "itail_replica") for (k = 0; k < 64; k++) begin
                expect_value(fd, name, re);
                itail_replica[k] = re;
            end
            else if (name == "fit_codes") begin
                void'($fscanf(fd, "%d", fit_count));
                if (fit_count < 1 || fit_count == 2 || fit_count > FIT_MAX) $fatal(1, "poltune_model: %0d fit codes", fit_count);
                for (k = 0; k < fit_count; k++) void'($fscanf(fd, "%d", fit_code[k]));
            end
            else if (stage_of(name) >= 0) begin
                expect_count(fd, name);
                for (k = 0; k < fit_count; k++) begin
                    expect_value(fd, name, re);
                    expect_value(fd, name, im);
                    set_stage(stage_of(name), k, re, im);
                end
            end
            else if (figure_of(name) >= 0) begin
                expect_count(fd, name);
                for (k = 0; k < fit_count; k++) begin
                    expect_value(fd, name, re);
                    fit_ratio[figure_of(name)][k] = re / tail(figure_of(name) == G_Z ? R : F1, fit_code[k]);
                end
            end
            else if (name == "c1") expect_value(fd, name, c1);
            else if (name == "r1") expect_value(fd, name, r1);
            else if (name == "cp_v1") expect_value(fd, name, cp_v1);
            else if (name == "c2") expect_value(fd, name, c2);
            else if (name == "r2") expect_value(fd, name, r2);
            else if (name == "cp_v2") expect_value(fd, name, cp_v2);
            else if (name == "c_out") expect_value(fd, name, c_out);
            else if (name == "c_rep") expect_value(fd, name, c_rep);
            else if (name == "c_z") expect_value(fd, name, c_fixed);
            else if (name == "r_precharge") expect_value(fd, name, r_precharge);
            else if (name == "v_precharge") expect_value(fd, name, v_precharge);
            else if (name == "t_cm") expect_value(fd, name, t_cm);
            else if (name == "t_step") expect_value(fd, name, t_step);
            else if (name == "t_thr") expect_value(fd, name, t_thr);
            else if (name == "replica_offset") expect_value(fd, name, replica_offset);
            else if (name == "hold_step") expect_value(fd, name, hold_step);
            else if (name == "ramp_decay") expect_value(fd, name, ramp_decay);
            else if (name == "ramp_code") begin
                expect_value(fd, name, re);
                ramp_code = $rtoi(re);
            end
            else if (name == "cs") expect_value(fd, name, cs);
            else if (name == "ct") expect_value(fd, name, ct);
            else if (name == "cs_twin") expect_value(fd, name, cs_twin);
            else if (name == "ct_twin") expect_value(fd, name, ct_twin);
            else if (name == "c_in_p") expect_value(fd, name, c_in_p);
            else if (name == "c_in_n") expect_value(fd, name, c_in_n);
            else if (name == "cmp_offset") expect_value(fd, name, cmp_offset);
            else if (name == "cmp_delay") expect_value(fd, name, cmp_delay);
            else $fatal(1, "poltune_model: unknown parameter %s in %s", name, path);
        end
        $fclose(fd);
        if (fit_count == 0 || vdd <= 0 || measure_hz <= 0 || c1 <= 0 || c2 <= 0 || c_out <= 0 || r1 <= 0 || r2 <= 0)
            $fatal(1, "poltune_model: %s lacks the filter's parameters", path);
        c_fixed = c_fixed - c_rep;
        sense_p = cs / (cs + ct_twin + c_in_p);
        sense_n = ct / (cs_twin + ct + c_in_n);
        vcm = vdd / 2.0;
        tabulate();
        loaded = 1;
    endtask

    task automatic expect_value(int fd, string name, output real value);
        if ($fscanf(fd, "%e", value) != 1) $fatal(1, "poltune_model: no number for %s", name);
    endtask

    task automatic expect_count(int fd, string name);
        int count;
        if ($fscanf(fd, "%d", count) != 1 || count != fit_count)
            $fatal(1, "poltune_model: %s has no count of %0d fit codes", name, fit_count);
    endtask

    // the replica and the ramp sense are in the file
    function automatic bit calibration_ready();
        return c_fixed > 0 && c_rep > 0 && r_precharge > 0 && cs > 0 && ct > 0 && cs_twin > 0 && ct_twin > 0
               && t_step > t_cm && cmp_delay > 0 && ramp_code >= 0;
    endfunction

    // figures in the file that the model does not take: the transistors' own readings, with which
    // the bench compares the model, and each stage's transconductance at 1 kHz
    function automatic bit is_check(string name);
        return name == "temp" || name == "sense_gain" || name == "threshold_ratio" || name == "ramp_ratio" || (name.len() > 3 && name.substr(name.len() - 3, name.len() - 1) == "_lf");
    endfunction

    function automatic int stage_of(string name);
        if (name == "gm_f1") return F1;
        if (name == "gm_f2") return F2;
        if (name == "gm_f3") return F3;
        if (name == "gm_s1") return S1;
        if (name == "gm_s2") return S2;
        if (name == "gm_s3") return S3;
        if (name == "gm_r") return R;
        return -1;
    endfunction

    function automatic int figure_of(string name);
        if (name == "g_v1") return G_V1;
        if (name == "g_v2") return G_V2;
        if (name == "g_out") return G_OUT;
        if (name == "g_z") return G_Z;
        return -1;
    endfunction

    // fit one pole to a stage's transconductance at the measurement frequency:
    // G = gm / (1 + j w tau) gives w tau = -Im G / Re G and gm = |G|^2 / Re G
    task automatic set_stage(int stage, int k, real re, real im);
        real w;
        w = 2.0 * PI * measure_hz;
        if (re <= 0) $fatal(1, "poltune_model: stage %0d has no positive transconductance", stage);
        fit_ratio[GM + stage][k] = (re * re + im * im) / re / tail(stage, fit_code[k]);
        fit_ratio[TAU + stage][k] = -im / (w * re) * tail(stage, fit_code[k]);
    endtask

    // tail current of a stage at a code
    function automatic real tail(int stage, int at_code);
        return units[stage] * (stage == R ? itail_replica[at_code] : itail_filter[at_code]);
    endfunction

    // a figure at any code from its fit codes, on a parabola in log tail current through the three
    // nearest: transconductances and conductances as a ratio to the tail current, mirror time
    // constants as a product with it
    function automatic real fitted(int figure, int stage, int at_code);
        real x, y, term, scale;
        int k, m, middle;
        scale = (figure >= TAU && figure < TAU + STAGES) ? 1.0 / tail(stage, at_code) : tail(stage, at_code);
        if (fit_count < 3) return fit_ratio[figure][0] * scale;
        x = $ln(tail(stage, at_code));
        middle = 1;
        for (k = 1; k < fit_count - 1; k++)
            if ($abs(x - $ln(tail(stage, fit_code[k]))) < $abs(x - $ln(tail(stage, fit_code[middle])))) middle = k;
        y = 0.0;
        for (k = middle - 1; k <= middle + 1; k++) begin
            term = fit_ratio[figure][k];
            for (m = middle - 1; m <= middle + 1; m++)
                if (m != k) term = term * (x - $ln(tail(stage, fit_code[m]))) / ($ln(tail(stage, fit_code[k])) - $ln(tail(stage, fit_code[m])));
            y = y + term;
        end
        return y * scale;
    endfunction

    // tabulate every figure at every code once the file is read
    real by_code [0:FIGURES-1][0:63];

    task automatic tabulate();
        int figure, at_code, k, pass;
        real drive, slope, gm0, limit, scale;

        // the replica's gm is read in its release state, with the ramp's own drive across the pair,
        // so take the pair law's slope there: gm0 sech^2(gm0 drive / I) = measured
        drive = t_step - t_cm;
        for (k = 0; k < fit_count; k++) begin
            limit = tail(R, fit_code[k]);
            slope = fit_ratio[GM + R][k] * limit;
            gm0 = slope;
            for (pass = 0; pass < 20; pass++)
                gm0 = slope / (1.0 - $tanh(gm0 * drive / limit) ** 2);
            fit_ratio[GM + R][k] = gm0 / limit;
        end

        for (figure = 0; figure < FIGURES; figure++)
            for (at_code = 0; at_code < 64; at_code++)
                by_code[figure][at_code] = fitted(figure, owner(figure), at_code);

        // the ramp bends less than z's conductance with p and n held would bend it, so scale that
        // conductance to the ramp's own bend at the ramp code and keep its trend against code
        if (ramp_code >= 0 && ramp_code < 64 && by_code[G_Z][ramp_code] > 0) begin
            scale = $max(ramp_decay, 0.0) * (c_rep + c_fixed) / by_code[G_Z][ramp_code];
            for (at_code = 0; at_code < 64; at_code++) by_code[G_Z][at_code] = scale * by_code[G_Z][at_code];
        end
    endtask

    // the stage whose tail a figure follows
    function automatic int owner(int figure);
        if (figure < TAU) return figure - GM;
        if (figure < G_V1) return figure - TAU;
        if (figure == G_Z) return R;
        return F1;
    endfunction

    function automatic real gm(int stage, int at_code);
        return by_code[GM + stage][at_code];
    endfunction

    function automatic real tau(int stage, int at_code);
        return by_code[TAU + stage][at_code];
    endfunction

    // small-signal transconductance with its mirror pole
    function automatic complex_t transconductance(int stage, int at_code, real w);
        return cdiv(cx(gm(stage, at_code), 0.0), cx(1.0, w * tau(stage, at_code)));
    endfunction

    // node admittance: conductance, capacitance on the node, capacitor behind its lead
    function automatic complex_t node(real g, real cp, real c, real r, real w);
        complex_t lead;
        lead = cdiv(cx(0.0, w * c), cx(1.0, w * r * c));
        return cadd(cx(g, w * cp), lead);
    endfunction

    // filter response at out to in3 (bandpass) or in1 (lowpass), from the node equations
    //   Y1 v1 = GF1 (in1 - out)
    //   Y2 v2 = GF2 (in3 - in2) + GS1 v1 - GS3 out
    //   Yo out = GF3 (in4 - out) + GS2 v2
    function automatic complex_t response(int at_code, real hz, bit lowpass);
        real w;
        complex_t gf1, gf2, gf3, gs1, gs2, gs3, y1, y2, yo, den;
        w = 2.0 * PI * hz;
        gf1 = transconductance(F1, at_code, w);
        gf2 = transconductance(F2, at_code, w);
        gf3 = transconductance(F3, at_code, w);
        gs1 = transconductance(S1, at_code, w);
        gs2 = transconductance(S2, at_code, w);
        gs3 = transconductance(S3, at_code, w);
        y1 = node(by_code[G_V1][at_code], cp_v1, c1, r1, w);
        y2 = node(by_code[G_V2][at_code], cp_v2, c2, r2, w);
        yo = cx(by_code[G_OUT][at_code], w * c_out);
        den = cadd(cmul(cmul(y1, y2), cadd(yo, gf3)), cmul(gs2, cadd(cmul(gs1, gf1), cmul(gs3, y1))));
        if (lowpass) return cdiv(cmul(gs2, cmul(gs1, gf1)), den);
        return cdiv(cmul(gs2, cmul(gf2, y1)), den);
    endfunction

    // coefficients of one step at the codes in use, refreshed when a code moves
    real step_s = STEP_NS * 1e-9;
    real limit [0:STAGES-1], slope [0:STAGES-1], keep [0:STAGES-1];
    real g_v1, g_v2, g_o, keep_v1, keep_v2, keep_out;
    real g_z [0:1][0:1], keep_z [0:1][0:1];
    int  prepared_filter = -1, prepared_replica = -1;

    task automatic prepare(int stage, int at_code);
        limit[stage] = tail(stage, at_code);
        slope[stage] = gm(stage, at_code);
        keep[stage] = tau(stage, at_code) > 0 ? $exp(-step_s / tau(stage, at_code)) : 0.0;
    endtask

    // C1 and C2 take cp in the transient, because the lead's drop is nothing against cp's reactance
    task automatic prepare_filter(int at_code);
        int k;
        for (k = F1; k <= S3; k++) prepare(k, at_code);
        g_v1 = by_code[G_V1][at_code];
        g_v2 = by_code[G_V2][at_code];
        g_o = by_code[G_OUT][at_code];
        keep_v1 = $exp(-step_s * g_v1 / (1.0 + g_v1 * r1) / (c1 + cp_v1));
        keep_v2 = $exp(-step_s * g_v2 / (1.0 + g_v2 * r2) / (c2 + cp_v2));
        keep_out = $exp(-step_s * g_o / c_out);
        prepared_filter = at_code;
    endtask

    // z's conductance by rep_on and rep_pre: the stage's output while the tail is on, the divider
    // while it precharges
    task automatic prepare_replica(int at_code);
        int on, pre;
        prepare(R, at_code);
        for (on = 0; on < 2; on++)
            for (pre = 0; pre < 2; pre++) begin
                g_z[on][pre] = (on ? by_code[G_Z][at_code] : 0.0) + (pre ? 1.0 / r_precharge : 0.0);
                keep_z[on][pre] = $exp(-step_s * g_z[on][pre] / (c_rep + c_fixed));
            end
        prepared_replica = at_code;
    endtask

    // pair current: the tail limits it, gm sets its slope
    function automatic real pair(int stage, real vd);
        if (limit[stage] <= 0) return 0.0;
        return limit[stage] * $tanh(slope[stage] * vd / limit[stage]);
    endfunction

    // settle a node over one step: C dv/dt = J - G v, exact for constant J, with keep = exp(-dt G/C)
    function automatic real settle(real v, real j, real g, real keep_factor, real c);
        if (g <= 0) return v + j * step_s / c;
        return j / g + (v - j / g) * keep_factor;
    endfunction

    // advance the filter, the replica and the ramp sense by one step
    task automatic advance();
        int k;
        real target [0:STAGES-1];
        real p, j, drive;

        // hold the filter's code while the replica runs, as its tails hold their gates
        if (!rep_on) filter_code = code;
        if (filter_code != prepared_filter) prepare_filter(filter_code);
        if (code != prepared_replica) prepare_replica(code);

        // pair currents, each behind its mirror pole
        target[F1] = pair(F1, in1 - out);
        target[F2] = pair(F2, in3 - in2);
        target[F3] = pair(F3, in4 - out);
        target[S1] = pair(S1, v1);
        target[S2] = pair(S2, v2);
        target[S3] = pair(S3, -vout);
        p = rep_rst ? t_cm : t_step;
        target[R] = rep_on ? pair(R, p - n + replica_offset) : 0.0;
        for (k = 0; k < STAGES; k++)
            current[k] = target[k] + (current[k] - target[k]) * keep[k];

        // filter nodes: the capacitor charges through its lead, and v1 sits the lead's drop above it
        drive = current[F1] / (1.0 + g_v1 * r1);
        v1c = settle(v1c, drive, g_v1 / (1.0 + g_v1 * r1), keep_v1, c1 + cp_v1);
        v1 = v1c + r1 * (current[F1] - g_v1 * v1c) / (1.0 + g_v1 * r1);
        drive = (current[F2] + current[S1] + current[S3]) / (1.0 + g_v2 * r2);
        v2c = settle(v2c, drive, g_v2 / (1.0 + g_v2 * r2), keep_v2, c2 + cp_v2);
        v2 = v2c + r2 * (current[F2] + current[S1] + current[S3] - g_v2 * v2c) / (1.0 + g_v2 * r2);
        vout = settle(vout, current[F3] + current[S2], g_o, keep_out, c_out);

        // replica z: Crep and the capacitance that is not MIM, the stage current, its output
        // conductance to t_cm, and the precharge divider
        j = current[R] + (rep_on ? g_z[1][0] * t_cm : 0.0) + (rep_pre ? v_precharge / r_precharge : 0.0);
        z = settle(z, j, g_z[rep_on][rep_pre], keep_z[rep_on][rep_pre], c_rep + c_fixed);

        // auto-zero: n follows z through its switch, then holds with the switch's charge
        if (rep_rst) n = z;
        else if (was_reset) begin
            n = n + hold_step;
            z_release = z;
        end
        was_reset = rep_rst;

        // ramp sense: inp carries the rise of z, inn the threshold charge while the step is high
        if (rep_rst) begin
            inp = t_thr;
            inn = t_thr;
        end else begin
            inp = t_thr + sense_p * (z - z_release);
            inn = t_thr + (rep_pre ? 0.0 : sense_n * vdd);
        end
    endtask

    // run the analog state at a fixed step once the parameters are in
    always #(STEP_NS) if (loaded) advance();

    // comparator: decide at the clock's rise, with the offset at its inputs
    always @(posedge cmp_clk) if (loaded) cmp_q <= #(cmp_delay * 1e9) (inp - inn + cmp_offset > 0.0);

endmodule
