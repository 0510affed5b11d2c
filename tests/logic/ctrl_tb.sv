// Self-checking testbench of the sequencer around the real-number model of the loop.
`timescale 1ns/1ps

module ctrl_tb;

    localparam real STEP_NS = 5.0;
    localparam real HALF_PERIOD_NS = 31.25;  // 16 MHz
    localparam real RADIO_DELAY_NS = 1.0;    // clock to output of the radio's flops
    localparam real TWO_PI = 6.283185307179586;
    localparam real VIN = 0.02;
    localparam real MAX_ERROR_DB = 0.2;
    localparam int  HOLD_CYCLES = 160;
    localparam int  READY_CYCLES = 1024;
    localparam int  FIT_CYCLES = 2;          // whole IF cycles in the amplitude fit
    localparam int  DEPTH = 1024;            // samples kept, two cycles at 0.8 MHz take 500

    logic clk, rst_n, en, range_sel;
    logic pd, hold, range, ready;
    real  in_v, i_v, q_v, vctrl, det_i, det_q;

    ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .range_sel(range_sel),
        .pd(pd), .hold(hold), .range(range), .ready(ready)
    );

    leiden_iq_model #(.STEP_NS(STEP_NS)) core (
        .in_v(in_v), .pd(pd), .hold(hold), .range(range),
        .i_v(i_v), .q_v(q_v), .vctrl(vctrl), .det_i(det_i), .det_q(det_q)
    );

    int    failures;
    int    unknown_outputs;
    string scenario;

    // CLOCK
    // Rising edges fall on odd multiples of 31.25 ns, never on a model step or an input update.
    initial begin
        clk = 0;
        forever #(HALF_PERIOD_NS) clk = ~clk;
    end

    // IF SOURCE
    // The phase is accumulated, so a frequency change is phase-continuous. The input moves half a
    // step away from the model's steps, and each output is stored with the phase of the input
    // value that the model read for it.
    real frequency;
    real phase;
    real sample_i [0:DEPTH-1];
    real sample_q [0:DEPTH-1];
    real sample_phase [0:DEPTH-1];
    int  newest;
    int  stored;

    initial begin
        phase = 0;
        in_v = 0;
        newest = DEPTH - 1;
        stored = 0;
        #(STEP_NS / 2);
        forever begin
            newest = (newest + 1) % DEPTH;
            sample_i[newest] = i_v;
            sample_q[newest] = q_v;
            sample_phase[newest] = phase;
            if (stored < DEPTH) stored++;
            phase += TWO_PI * frequency * STEP_NS * 1e-9;
            in_v = VIN * $sin(phase);
            #(STEP_NS);
        end
    end

    // AMPLITUDE FIT
    function automatic real det3(input real a, input real b, input real c, input real d,
                                 input real e, input real f, input real g, input real h,
                                 input real k);
        return a * (e * k - f * h) - b * (d * k - f * g) + c * (d * h - e * g);
    endfunction

    // sine, cosine and offset fitted to the last FIT_CYCLES whole IF cycles
    task automatic check_amplitude();
        real ss, sc, s1, cc, c1, n, is, ic, i1, qs, qc, q1;
        real s, c, start, d, amplitude_i, amplitude_q, error_db;
        int  k, index;
        ss = 0; sc = 0; s1 = 0; cc = 0; c1 = 0; n = 0;
        is = 0; ic = 0; i1 = 0; qs = 0; qc = 0; q1 = 0;
        start = sample_phase[newest] - FIT_CYCLES * TWO_PI;
        k = 0;
        index = newest;
        while (k < stored && sample_phase[index] > start) begin
            s = $sin(sample_phase[index]);
            c = $cos(sample_phase[index]);
            ss += s * s; sc += s * c; s1 += s; cc += c * c; c1 += c; n += 1;
            is += sample_i[index] * s; ic += sample_i[index] * c; i1 += sample_i[index];
            qs += sample_q[index] * s; qc += sample_q[index] * c; q1 += sample_q[index];
            k++;
            index = (index + DEPTH - 1) % DEPTH;
        end
        if (k >= stored) begin
            failures++;
            $display("ready rose at %.3f us (%s) with fewer than %0d IF cycles stored",
                     $realtime / 1000, scenario, FIT_CYCLES);
            return;
        end

        d = det3(ss, sc, s1, sc, cc, c1, s1, c1, n);
        amplitude_i = $sqrt(det3(is, sc, s1, ic, cc, c1, i1, c1, n) ** 2
                            + det3(ss, is, s1, sc, ic, c1, s1, i1, n) ** 2) / $abs(d);
        amplitude_q = $sqrt(det3(qs, sc, s1, qc, cc, c1, q1, c1, n) ** 2
                            + det3(ss, qs, s1, sc, qc, c1, s1, q1, n) ** 2) / $abs(d);
        if (!(amplitude_i > 0 && amplitude_q > 0)) begin
            failures++;
            $display("ready rose at %.3f us (%s) with no I or Q output (I %.3g V, Q %.3g V)",
                     $realtime / 1000, scenario, amplitude_i, amplitude_q);
            return;
        end
        error_db = 20 * $log10(amplitude_q / amplitude_i);
        $display("ready rose at %.3f us (%s), I/Q amplitude error %.4f dB over %0d cycles at %.3g MHz",
                 $realtime / 1000, scenario, error_db, FIT_CYCLES, frequency / 1e6);
        if (!($abs(error_db) <= MAX_ERROR_DB)) begin
            failures++;
            $display("the I/Q amplitude error of %.4f dB at the ready edge at %.3f us (%s) exceeds %.1f dB",
                     error_db, $realtime / 1000, scenario, MAX_ERROR_DB);
        end
    endtask

    always @(posedge ready) if (ready === 1'b1) check_amplitude();

    // REFERENCE SEQUENCE
    // Edges are numbered from the start. Enable is the first edge that samples en high after
    // reset or a disable. The reference state clears at once when rst_n falls.
    int   edge_index;   // last edge taken into the state
    int   enable_edge;  // -1 while disabled or in reset
    int   change_edge;  // enable or the last range change since
    logic range_model;

    initial begin
        edge_index = 0;
        enable_edge = -1;
        change_edge = -1;
        range_model = 0;
    end

    always @(negedge rst_n) begin
        enable_edge = -1;
        range_model = 0;
    end

    task automatic compare(input string name, input logic actual, input logic expected);
        if ($isunknown(actual)) begin
            unknown_outputs++;
            $display("%s is unknown before edge %0d at %.3f us (%s)",
                     name, edge_index + 1, $realtime / 1000, scenario);
        end
        if (actual !== expected) begin
            failures++;
            if (enable_edge < 0)
                $display("%s is %b where the sequence gives %b before edge %0d at %.3f us (%s, not enabled)",
                         name, actual, expected, edge_index + 1, $realtime / 1000, scenario);
            else
                $display("%s is %b where the sequence gives %b before edge %0d at %.3f us (%s, %0d edges after enable, %0d after the last range change)",
                         name, actual, expected, edge_index + 1, $realtime / 1000, scenario,
                         edge_index - enable_edge, edge_index - change_edge);
        end
    endtask

    // The outputs are read at the edge, before ctrl's flops update: the values that the core has
    // seen through the cycle that ends there.
    always @(posedge clk) begin : reference
        logic enabled;
        enabled = en === 1'b1 && enable_edge >= 0;
        compare("pd", pd, !enabled);
        compare("hold", hold, !enabled || edge_index - enable_edge < HOLD_CYCLES);
        compare("range", range, range_model);
        compare("ready", ready, enabled && range_sel === range_model
                                && edge_index - change_edge >= READY_CYCLES);

        edge_index++;
        if (rst_n !== 1'b1) begin
            enable_edge = -1;
            range_model = 0;
        end else begin
            if (en !== 1'b1) begin
                enable_edge = -1;
            end else begin
                if (enable_edge < 0) begin
                    enable_edge = edge_index;
                    change_edge = edge_index;
                end
                if (range_sel !== range_model) change_edge = edge_index;
            end
            range_model = range_sel;
        end
    end

    // STIMULUS
    // The radio moves en, range_sel and the IF together, just after an edge.
    task automatic radio(input logic enable, input logic select, input real hz, input string name);
        @(posedge clk);
        #(RADIO_DELAY_NS);
        en = enable;
        range_sel = select;
        frequency = hz;
        scenario = name;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        failures = 0;
        unknown_outputs = 0;

        // RESET
        // en and range_sel move while rst_n is still low, and rst_n rises between edges
        scenario = "reset";
        rst_n = 0;
        en = 0;
        range_sel = 0;
        frequency = 1.2e6;
        wait_cycles(8);
        radio(1, 1, 2.4e6, "reset, en high");
        wait_cycles(8);
        #20 rst_n = 1;
        scenario = "enable out of reset, range B at 2.4 MHz";
        wait_cycles(READY_CYCLES + 100);

        // ENABLE IN RANGE A
        radio(0, 1, 2.4e6, "disable while locked");
        wait_cycles(40);
        radio(0, 0, 1.2e6, "range change while disabled, to range A at 1.2 MHz");
        wait_cycles(10);
        radio(1, 0, 1.2e6, "enable in range A at 1.2 MHz");
        wait_cycles(READY_CYCLES + 100);

        // RANGE CHANGES
        radio(1, 1, 1.6e6, "range change while locked, to range B at 1.6 MHz");
        wait_cycles(800);
        radio(1, 0, 0.8e6, "range change in the ready count, to range A at 0.8 MHz");
        wait_cycles(READY_CYCLES + 100);

        radio(0, 0, 0.8e6, "disable");
        wait_cycles(40);
        radio(0, 1, 2.4e6, "range change while disabled, to range B at 2.4 MHz");
        wait_cycles(10);
        radio(1, 1, 2.4e6, "enable in range B at 2.4 MHz");
        wait_cycles(80);
        radio(1, 0, 0.8e6, "range change in the hold count, to range A at 0.8 MHz");
        wait_cycles(READY_CYCLES + 100);

        // SHORT ENABLES
        radio(0, 0, 1.2e6, "disable");
        wait_cycles(40);
        radio(1, 0, 1.2e6, "enable shorter than the hold count, range A at 1.2 MHz");
        wait_cycles(100);
        radio(0, 0, 1.2e6, "disable in the hold count");
        wait_cycles(40);
        radio(1, 0, 1.2e6, "enable shorter than the ready count, range A at 1.2 MHz");
        wait_cycles(1000);
        radio(0, 0, 1.2e6, "disable in the ready count");
        wait_cycles(40);

        // ENABLE WITH A RANGE CHANGE
        radio(1, 1, 2.4e6, "enable and range change in one cycle, to range B at 2.4 MHz");
        wait_cycles(READY_CYCLES + 100);

        // RESET WHILE LOCKED
        // rst_n falls between edges with en high, and rises after en has fallen
        #20 rst_n = 0;
        scenario = "reset while locked";
        wait_cycles(8);
        radio(0, 1, 2.4e6, "reset, en low");
        wait_cycles(4);
        #20 rst_n = 1;
        scenario = "after reset, disabled";
        wait_cycles(40);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
