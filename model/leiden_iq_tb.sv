// Image rejection of the model from power-down, as the transistor irr bench runs it.
`timescale 1ns/1ps

module leiden_iq_tb;

    localparam real STEP_NS = 5.0;
    localparam real TWO_PI = 6.283185307179586;
    localparam real WINDOW_S = 20e-6;

    real fin, vin, t_pd, t_hold, t_stop;
    int range_sel;
    string wave_path;
    int wave_fd;

    real in_v, i_v, q_v, vctrl, det_i, det_q;
    logic pd, hold, range;
    real start_s, stop_s, gain_error, phase_error, irr_db;
    logic done;

    leiden_iq_model #(.STEP_NS(STEP_NS)) dut (
        .in_v(in_v), .pd(pd), .hold(hold), .range(range),
        .i_v(i_v), .q_v(q_v), .vctrl(vctrl), .det_i(det_i), .det_q(det_q)
    );

    leiden_iq_irr #(.STEP_NS(STEP_NS)) meter (
        .i_v(i_v), .q_v(q_v), .freq(fin), .start_s(start_s), .stop_s(stop_s),
        .gain_error(gain_error), .phase_error(phase_error), .irr_db(irr_db), .done(done)
    );

    // SETTINGS
    initial begin
        if (!$value$plusargs("fin=%g", fin)) $fatal(1, "no +fin");
        if (!$value$plusargs("vin=%g", vin)) $fatal(1, "no +vin");
        if (!$value$plusargs("range=%d", range_sel)) $fatal(1, "no +range");
        if (!$value$plusargs("t_pd=%g", t_pd)) t_pd = 2e-6;
        if (!$value$plusargs("t_hold=%g", t_hold)) t_hold = 12e-6;
        if (!$value$plusargs("t_stop=%g", t_stop)) t_stop = 180e-6;
        wave_fd = 0;
        if ($value$plusargs("wave=%s", wave_path)) begin
            wave_fd = $fopen(wave_path, "w");
            $fdisplay(wave_fd, "time i q vctrl det_i det_q");
        end
        // the window is the last whole number of IF cycles in 20 us
        stop_s = t_stop;
        start_s = t_stop - $floor(WINDOW_S * fin * (1 + 1e-9)) / fin;
        range = range_sel[0];
        pd = 1;
        hold = 1;
        in_v = 0;
    end

    // FORCE
    // The input changes half a step away from the model's steps, so the model always reads the
    // value of the half step before.
    initial begin
        #(STEP_NS / 2);
        forever begin
            in_v = vin * $sin(TWO_PI * fin * $realtime * 1e-9);
            #(STEP_NS);
        end
    end

    initial begin
        #(t_pd * 1e9) pd = 0;
        #((t_hold - t_pd) * 1e9) hold = 0;
    end

    // RECORD
    always #(10 * STEP_NS) if (wave_fd != 0)
        $fdisplay(wave_fd, "%.9e %.9e %.9e %.9e %.9e %.9e", $realtime * 1e-9, i_v, q_v, vctrl, det_i, det_q);

    // MEASURE
    initial begin
        wait (done);
        $display("irr_db = %.6g", irr_db);
        $display("gain_error_pct = %.6g", 100 * gain_error);
        $display("phase_error_deg = %.6g", phase_error * 360 / TWO_PI);
        $display("vctrl_v = %.6g", vctrl);
        if (wave_fd != 0) $fclose(wave_fd);
        $finish;
    end

endmodule
