// Real-number model of the self-tuning RC-CR quadrature generator, stepped at a fixed time step.
`timescale 1ns/1ps

module leiden_iq_model #(
    parameter real STEP_NS = 5.0
) (
    input  real  in_v,    // differential input at the source, V
    input  logic pd,
    input  logic hold,
    input  logic range,   // 0 selects range A, 1 range B
    output real  i_v,     // differential follower outputs, V
    output real  q_v,
    output real  vctrl,
    output real  det_i,
    output real  det_q
);

    localparam real T = STEP_NS * 1e-9;
    localparam real TWO_PI = 6.283185307179586;
    localparam real A_REF = 0.01;       // detector law reference amplitude, V
    localparam real A_FLOOR = 1e-6;
    localparam real ENVELOPE_HZ = 20e3; // node a amplitude tracker for the large-signal terms
    localparam int  COUNT = 74;

    // PARAMETERS
    // Arrays indexed by range hold range A at 0 and range B at 1. A file of 'name value' lines,
    // named by +model_params, sets every one of them; a missing or unknown name stops the run.
    real k_in [0:1];                             // node a over the source
    real lp_k [0:1], lp_vt [0:1], lp_theta [0:1];  // LP pole law, rad/s per V, V, 1/V
    real hp_k [0:1], hp_vt [0:1], hp_theta [0:1];
    real lp_g0 [0:1], lp_g1 [0:1];               // LP gain, linear in vctrl
    real hp_g0 [0:1], hp_g1 [0:1];
    real lp_pole_c0 [0:1], lp_pole_c2 [0:1];     // large signal: relative, and per V^2 at node a
    real hp_pole_c0 [0:1], hp_pole_c2 [0:1];
    real lp_gain_c0 [0:1], lp_gain_c2 [0:1];
    real hp_gain_c0 [0:1], hp_gain_c2 [0:1];
    real follower_i [0:1], follower_q [0:1];     // follower gain, at the IF
    real det_pedestal [0:1], det_offset [0:1];   // pair mean at A_REF, and Q minus I
    real det_i_d1 [0:1], det_i_d2 [0:1];         // V per neper, V per neper^2
    real det_q_d1 [0:1], det_q_d2 [0:1];
    real det_pole1_hz, det_pole2_hz;
    real ea_a0, ea_fu_hz, ea_fz_hz, ea_fp2_hz;           // a negative zero lies in the right half-plane
    real ea_fa_hz;                               // two all-pass sections, for the phase at 2f
    real ea_vos, ea_vlock, ea_vmin, ea_vmax;             // vint at the lock and its rails, V
    real map_i0, map_n_ut;                       // exponential device: A at vint = 0, V
    real map_ispec, map_vt, map_nr_ut;           // replica: specific current A, V, V
    real map_c;                                  // on vctrl, F
    real map_vint_low, map_vint_high;            // window of the law, V
    real map_preset;                             // vint during hold, V

    int given;

    task automatic set_parameter(input string name, input real value);
        string base;
        int r;
        r = -1;
        base = name;
        if (name.len() > 2 && name.substr(name.len() - 2, name.len() - 1) == "_a") r = 0;
        if (name.len() > 2 && name.substr(name.len() - 2, name.len() - 1) == "_b") r = 1;
        if (r >= 0) base = name.substr(0, name.len() - 3);
        given++;
        if (r >= 0) begin
            if      (base == "k_in")       k_in[r] = value;
            else if (base == "lp_k")       lp_k[r] = value;
            else if (base == "lp_vt")      lp_vt[r] = value;
            else if (base == "lp_theta")   lp_theta[r] = value;
            else if (base == "hp_k")       hp_k[r] = value;
            else if (base == "hp_vt")      hp_vt[r] = value;
            else if (base == "hp_theta")   hp_theta[r] = value;
            else if (base == "lp_g0")      lp_g0[r] = value;
            else if (base == "lp_g1")      lp_g1[r] = value;
            else if (base == "hp_g0")      hp_g0[r] = value;
            else if (base == "hp_g1")      hp_g1[r] = value;
            else if (base == "lp_pole_c0") lp_pole_c0[r] = value;
            else if (base == "lp_pole_c2") lp_pole_c2[r] = value;
            else if (base == "hp_pole_c0") hp_pole_c0[r] = value;
            else if (base == "hp_pole_c2") hp_pole_c2[r] = value;
            else if (base == "lp_gain_c0") lp_gain_c0[r] = value;
            else if (base == "lp_gain_c2") lp_gain_c2[r] = value;
            else if (base == "hp_gain_c0") hp_gain_c0[r] = value;
            else if (base == "hp_gain_c2") hp_gain_c2[r] = value;
            else if (base == "follower_i") follower_i[r] = value;
            else if (base == "follower_q") follower_q[r] = value;
            else if (base == "det_pedestal") det_pedestal[r] = value;
            else if (base == "det_offset") det_offset[r] = value;
            else if (base == "det_i_d1")   det_i_d1[r] = value;
            else if (base == "det_i_d2")   det_i_d2[r] = value;
            else if (base == "det_q_d1")   det_q_d1[r] = value;
            else if (base == "det_q_d2")   det_q_d2[r] = value;
            else $fatal(1, "unknown model parameter %s", name);
        end
        else if (name == "det_pole1_hz") det_pole1_hz = value;
        else if (name == "det_pole2_hz") det_pole2_hz = value;
        else if (name == "ea_a0")        ea_a0 = value;
        else if (name == "ea_fu_hz")     ea_fu_hz = value;
        else if (name == "ea_fz_hz")     ea_fz_hz = value;
        else if (name == "ea_fp2_hz")    ea_fp2_hz = value;
        else if (name == "ea_fa_hz")     ea_fa_hz = value;
        else if (name == "ea_vos")       ea_vos = value;
        else if (name == "ea_vlock")     ea_vlock = value;
        else if (name == "ea_vmin")      ea_vmin = value;
        else if (name == "ea_vmax")      ea_vmax = value;
        else if (name == "map_i0")       map_i0 = value;
        else if (name == "map_n_ut")     map_n_ut = value;
        else if (name == "map_ispec")    map_ispec = value;
        else if (name == "map_vt")       map_vt = value;
        else if (name == "map_nr_ut")    map_nr_ut = value;
        else if (name == "map_c")        map_c = value;
        else if (name == "map_vint_low") map_vint_low = value;
        else if (name == "map_vint_high") map_vint_high = value;
        else if (name == "map_preset")   map_preset = value;
        else $fatal(1, "unknown model parameter %s", name);
    endtask

    initial begin
        string path, line, name;
        real value;
        int fd, code;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        given = 0;
        while (!$feof(fd)) begin
            code = $fgets(line, fd);
            if (code > 0 && line.substr(0, 0) != "#" && line.len() > 1) begin
                code = $sscanf(line, "%s %g", name, value);
                if (code != 2) $fatal(1, "%s: cannot read '%s'", path, line);
                set_parameter(name, value);
            end
        end
        $fclose(fd);
        if (given != COUNT) $fatal(1, "%s sets %0d parameters, the model has %0d", path, given, COUNT);
    end

    // FIRST-ORDER SECTIONS
    // Bilinear steps: an LP and an HP section on one pole keep a ratio of exactly 90 degrees at
    // any step, so the model adds no quadrature error of its own.
    function automatic real lowpass(input real previous, input real x, input real x_previous,
                                    input real pole, input real gain);
        real alpha;
        alpha = pole * T / 2;
        return ((1 - alpha) * previous + alpha * gain * (x + x_previous)) / (1 + alpha);
    endfunction

    // (1 - s/w) / (1 + s/w)
    function automatic real allpass(input real previous, input real x, input real x_previous,
                                    input real pole);
        real k;
        k = 2 / (pole * T);
        return ((1 - k) * x + (1 + k) * x_previous - (1 - k) * previous) / (1 + k);
    endfunction

    function automatic real highpass(input real previous, input real x, input real x_previous,
                                     input real pole, input real gain);
        real alpha;
        alpha = pole * T / 2;
        return ((1 - alpha) * previous + gain * (x - x_previous)) / (1 + alpha);
    endfunction

    // VCR LAW
    // triode conductance over C, with mobility falling as the overdrive rises
    function automatic real vcr_pole(input real k, input real vt, input real theta, input real v);
        real overdrive;
        overdrive = v - vt;
        if (overdrive < 1e-3) overdrive = 1e-3;
        return k * overdrive / (1 + theta * overdrive);
    endfunction

    // TUNING MAP
    // The exponential device's current I0 exp(vint / n Ut), mirrored 1:1 into the diode-connected
    // replica, which follows the EKV law I_r = Is ln^2(1 + exp((vctrl - Vt) / (2 nr Ut))). Past
    // the window of its fit the law holds its value at the nearer edge.
    function automatic real replica_current(input real v);
        real clamped;
        clamped = v < map_vint_low ? map_vint_low : (v > map_vint_high ? map_vint_high : v);
        return map_i0 * $exp(clamped / map_n_ut);
    endfunction

    function automatic real map_law(input real current);
        return map_vt + 2 * map_nr_ut * $ln($exp($sqrt(current / map_ispec)) - 1);
    endfunction

    // the replica's gm against the capacitance on vctrl
    function automatic real map_pole(input real current);
        real root;
        root = $sqrt(current / map_ispec);
        return $sqrt(current * map_ispec) * (1 - $exp(-root)) / map_nr_ut / map_c;
    endfunction

    // DETECTOR LAW
    // output falls with the log of the amplitude, pedestal and offset at A_REF
    function automatic real detector_law(input real amplitude, input real pedestal,
                                         input real d1, input real d2);
        real u;
        u = $ln((amplitude > A_FLOOR ? amplitude : A_FLOOR) / A_REF);
        return pedestal - d1 * u - d2 * u * u;
    endfunction

    // STATE
    real x, x_prev, envelope_ms;
    real lp, hp;
    real ms_i, ms_q, sq_i_prev, sq_q_prev, raw_i, raw_q, raw_i_prev, raw_q_prev;
    real error, error_prev, ea_state, ea_out, ea_out_prev, ea_pass1, ea_pass1_prev, ea_pass, vint;
    real map_current, map_target, map_target_prev;
    real lp_pole_now, hp_pole_now, lp_gain_now, hp_gain_now;

    initial begin
        x_prev = 0; envelope_ms = 0; lp = 0; hp = 0;
        ms_i = 0; ms_q = 0; sq_i_prev = 0; sq_q_prev = 0;
        raw_i_prev = 0; raw_q_prev = 0; det_i = 0; det_q = 0;
        error_prev = 0; ea_state = 0; ea_out = 0; ea_out_prev = 0; vint = 0; vctrl = 0;
        ea_pass1 = 0; ea_pass1_prev = 0; ea_pass = 0;
        map_current = 0; map_target = 0; map_target_prev = 0;
        i_v = 0; q_v = 0;
    end

    always #(STEP_NS) begin : step
        int r;
        real a2, b0, b1, a0, a1, kz, kp, sq_i, sq_q, previous;
        r = range ? 1 : 0;

        // INPUT COUPLING
        x = k_in[r] * in_v;
        envelope_ms = lowpass(envelope_ms, x * x, x_prev * x_prev, TWO_PI * ENVELOPE_HZ, 1.0);
        a2 = 2 * envelope_ms;

        // RC-CR BRANCHES
        lp_pole_now = vcr_pole(lp_k[r], lp_vt[r], lp_theta[r], vctrl)
                      * (1 + lp_pole_c0[r] + lp_pole_c2[r] * a2);
        hp_pole_now = vcr_pole(hp_k[r], hp_vt[r], hp_theta[r], vctrl)
                      * (1 + hp_pole_c0[r] + hp_pole_c2[r] * a2);
        lp_gain_now = (lp_g0[r] + lp_g1[r] * vctrl) * (1 + lp_gain_c0[r] + lp_gain_c2[r] * a2);
        hp_gain_now = (hp_g0[r] + hp_g1[r] * vctrl) * (1 + hp_gain_c0[r] + hp_gain_c2[r] * a2);
        lp = lowpass(lp, x, x_prev, lp_pole_now, lp_gain_now);
        hp = highpass(hp, x, x_prev, hp_pole_now, hp_gain_now);
        x_prev = x;

        // FOLLOWERS
        if (pd) begin
            i_v = 0;
            q_v = 0;
        end else begin
            i_v = follower_i[r] * lp;
            q_v = follower_q[r] * hp;
        end

        // LEVEL DETECTORS
        // mean square through the first output pole, the log law, then the second pole
        sq_i = i_v * i_v;
        sq_q = q_v * q_v;
        ms_i = lowpass(ms_i, sq_i, sq_i_prev, TWO_PI * det_pole1_hz, 1.0);
        ms_q = lowpass(ms_q, sq_q, sq_q_prev, TWO_PI * det_pole1_hz, 1.0);
        sq_i_prev = sq_i;
        sq_q_prev = sq_q;
        raw_i = detector_law($sqrt(2 * (ms_i > 0 ? ms_i : 0)), det_pedestal[r] - det_offset[r] / 2,
                             det_i_d1[r], det_i_d2[r]);
        raw_q = detector_law($sqrt(2 * (ms_q > 0 ? ms_q : 0)), det_pedestal[r] + det_offset[r] / 2,
                             det_q_d1[r], det_q_d2[r]);
        det_i = lowpass(det_i, raw_i, raw_i_prev, TWO_PI * det_pole2_hz, 1.0);
        det_q = lowpass(det_q, raw_q, raw_q_prev, TWO_PI * det_pole2_hz, 1.0);
        raw_i_prev = raw_i;
        raw_q_prev = raw_q;

        // ERROR AMPLIFIER
        // A0 (1 + s/wz) / ((1 + s A0/wu) (1 + s/wp2)) about the lock level, bilinear, then two
        // all-pass sections that carry the phase of the path to vctrl past the fit's band, at the
        // detectors' 2f ripple. Every state is clamped with the output, as the amplifier's own
        // stages saturate.
        error = det_i - det_q - ea_vos;
        kz = 2 / (T * TWO_PI * ea_fz_hz);
        kp = 2 / (T * TWO_PI * ea_fu_hz / ea_a0);
        b0 = ea_a0 * (1 + kz);
        b1 = ea_a0 * (1 - kz);
        a0 = 1 + kp;
        a1 = 1 - kp;
        if (pd) begin
            vint = 0;
            ea_state = -ea_vlock;
            ea_out = -ea_vlock;
            ea_pass1 = ea_out;
            ea_pass = ea_out;
        end else if (hold) begin
            vint = map_preset;
            ea_state = map_preset - ea_vlock;
            ea_out = ea_state;
            ea_pass1 = ea_out;
            ea_pass = ea_out;
        end else begin
            previous = ea_state;
            ea_state = (b0 * error + b1 * error_prev - a1 * ea_state) / a0;
            ea_out = lowpass(ea_out, ea_state, previous, TWO_PI * ea_fp2_hz, 1.0);
            ea_pass1 = allpass(ea_pass1, ea_out, ea_out_prev, TWO_PI * ea_fa_hz);
            ea_pass = allpass(ea_pass, ea_pass1, ea_pass1_prev, TWO_PI * ea_fa_hz);
            vint = ea_vlock + ea_pass;
            if (vint > ea_vmax || vint < ea_vmin) begin
                vint = vint > ea_vmax ? ea_vmax : ea_vmin;
                ea_pass = vint - ea_vlock;
                ea_pass1 = ea_pass;
                ea_out = ea_pass;
                ea_state = ea_pass;
            end
        end
        error_prev = error;
        ea_out_prev = ea_out;
        ea_pass1_prev = ea_pass1;

        // TUNING MAP
        // vctrl follows the law through one pole, the replica's gm at the present current
        if (pd) begin
            map_target = 0;
            vctrl = 0;
        end else begin
            map_current = replica_current(vint);
            map_target = map_law(map_current);
            vctrl = lowpass(vctrl, map_target, map_target_prev, map_pole(map_current), 1.0);
        end
        map_target_prev = map_target;
    end

endmodule


// IMAGE REJECTION
// Least-squares fit of sin, cos and offset at the known IF to each output over a window, as the
// transistor benches' post scripts do, and the IRR of the pair.
module leiden_iq_irr #(
    parameter real STEP_NS = 5.0
) (
    input  real i_v,
    input  real q_v,
    input  real freq,
    input  real start_s,
    input  real stop_s,
    output real gain_error,
    output real phase_error,  // radians, Q leading I by 90 degrees is zero
    output real irr_db,
    output logic done
);

    localparam real TWO_PI = 6.283185307179586;
    localparam real PI = 3.141592653589793;

    real ss, sc, s1, cc, c1, n, is, ic, i1, qs, qc, q1;

    initial begin
        ss = 0; sc = 0; s1 = 0; cc = 0; c1 = 0; n = 0;
        is = 0; ic = 0; i1 = 0; qs = 0; qc = 0; q1 = 0;
        done = 0;
    end

    function automatic real det3(input real a, input real b, input real c, input real d,
                                 input real e, input real f, input real g, input real h,
                                 input real k);
        return a * (e * k - f * h) - b * (d * k - f * g) + c * (d * h - e * g);
    endfunction

    // solve [ss sc s1; sc cc c1; s1 c1 n] [a b c] = [ys yc y1] for the sine and cosine parts
    task automatic least_squares(input real ys, input real yc, input real y1, output real sine,
                         output real cosine);
        real d;
        d = det3(ss, sc, s1, sc, cc, c1, s1, c1, n);
        sine = det3(ys, sc, s1, yc, cc, c1, y1, c1, n) / d;
        cosine = det3(ss, ys, s1, sc, yc, c1, s1, y1, n) / d;
    endtask

    always #(STEP_NS) begin : accumulate
        real t, s, c, sine_i, cosine_i, sine_q, cosine_q, amplitude_i, amplitude_q, phase;
        t = $realtime * 1e-9;
        if (!done && t >= start_s && t <= stop_s) begin
            s = $sin(TWO_PI * freq * t);
            c = $cos(TWO_PI * freq * t);
            ss += s * s; sc += s * c; s1 += s; cc += c * c; c1 += c; n += 1;
            is += i_v * s; ic += i_v * c; i1 += i_v;
            qs += q_v * s; qc += q_v * c; q1 += q_v;
        end
        if (!done && t > stop_s) begin
            least_squares(is, ic, i1, sine_i, cosine_i);
            least_squares(qs, qc, q1, sine_q, cosine_q);
            amplitude_i = $sqrt(sine_i * sine_i + cosine_i * cosine_i);
            amplitude_q = $sqrt(sine_q * sine_q + cosine_q * cosine_q);
            gain_error = amplitude_q / amplitude_i - 1;
            phase = $atan2(cosine_q, sine_q) - $atan2(cosine_i, sine_i) - PI / 2;
            while (phase > PI) phase -= 2 * PI;
            while (phase < -PI) phase += 2 * PI;
            phase_error = phase;
            irr_db = 10 * $log10(4 / (gain_error * gain_error + phase_error * phase_error));
            done = 1;
        end
    end

endmodule
