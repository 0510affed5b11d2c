// Power-up and range sequencer of the quadrature generator.
`timescale 1ns/1ps

module ctrl #(
    parameter int HOLD_CYCLES  = 160,  // 10 us at 16 MHz
    parameter int READY_CYCLES = 1024  // 64 us at 16 MHz
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic range_sel,
    output logic pd,
    output logic hold,
    output logic range,
    output logic ready
);

    localparam int WIDTH = $clog2(READY_CYCLES + 1);
    localparam int HOLD_WIDTH = $clog2(HOLD_CYCLES + 1);
    localparam logic [WIDTH-1:0] READY_COUNT = WIDTH'(READY_CYCLES);
    localparam logic [HOLD_WIDTH-1:0] HOLD_COUNT = HOLD_WIDTH'(HOLD_CYCLES);

    logic                  running;     // en was high at the last edge
    logic [WIDTH-1:0]      count;       // edges since enable or the last range change
    logic [WIDTH-1:0]      count_next;
    logic [HOLD_WIDTH-1:0] hold_count;  // edges since enable, range changes aside
    logic [HOLD_WIDTH-1:0] hold_count_next;
    logic                  restart;
    logic                  hold_q;
    logic                  ready_q;

    // COUNTS
    // Hold counts from enable only: the bias start-up that it covers does not repeat on a range
    // change, while the ready count restarts.
    assign restart    = !running || range_sel != range;
    assign count_next = restart ? '0
                      : count == READY_COUNT ? count
                      : count + 1'b1;
    assign hold_count_next = !running ? '0
                           : hold_count == HOLD_COUNT ? hold_count
                           : hold_count + 1'b1;

    // STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            count      <= '0;
            hold_count <= '0;
            hold_q     <= 1'b1;
            ready_q    <= 1'b0;
            range      <= 1'b0;
        end else begin
            range <= range_sel;
            if (!en) begin
                running    <= 1'b0;
                count      <= '0;
                hold_count <= '0;
                hold_q     <= 1'b1;
                ready_q    <= 1'b0;
            end else begin
                running    <= 1'b1;
                count      <= count_next;
                hold_count <= hold_count_next;
                if (hold_count_next == HOLD_COUNT) hold_q <= 1'b0;
                ready_q <= count_next == READY_COUNT;
            end
        end
    end

    // OUTPUTS
    // Gating with en and range_sel drops ready, and raises pd and hold, in the cycle in which
    // the input changes. Both inputs come from flops of the radio controller, so no glitch results.
    assign pd    = !(en && running);
    assign hold  = !en || hold_q;
    assign ready = en && ready_q && range_sel == range;

endmodule
