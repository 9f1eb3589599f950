`timescale 1ps/1ps

// Phase qualification and lock by count. phase_held rises once phase_ok has been
// high for 16 cycles in a row. With injection on, each window adds its VCO count
// minus 16 M to a running difference, so a count that reads off in one window is
// paid back in the next. A difference of two VCO cycles either way, or phase_ok
// falling, is a loss of lock, and a window that ends inside that is clean.
module ctrl_lock_monitor (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               enable,
    input  logic               phase_ok,
    input  logic [15:0]        count,
    input  logic [15:0]        target,
    input  logic               done,
    output logic               phase_held,
    output logic               clean,
    output logic               lost,
    output logic signed [11:0] difference
);

    localparam logic [4:0] HELD_CYCLES = 5'd16;

    // counts carry four fractional bits, so two cycles are 32
    localparam logic signed [11:0] LOSS = 12'sd32;
    localparam logic signed [17:0] LIMIT = 18'sd2047;

    // phase_ok run length
    logic [4:0] run_length;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_length <= '0;
        end else if (clear || !phase_ok) begin
            run_length <= '0;
        end else if (run_length != HELD_CYCLES) begin
            run_length <= run_length + 5'd1;
        end
    end

    assign phase_held = (run_length == HELD_CYCLES);

    // running difference, saturated
    logic signed [16:0] window_error;
    logic signed [17:0] sum;
    logic signed [11:0] next_difference;

    assign window_error    = $signed({1'b0, count}) - $signed({1'b0, target});
    assign sum             = $signed({{6{difference[11]}}, difference}) + $signed({window_error[16], window_error});
    assign next_difference = (sum > LIMIT) ? 12'sd2047 : (sum < -LIMIT) ? -12'sd2047 : sum[11:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            difference <= '0;
            clean      <= 1'b0;
            lost       <= 1'b0;
        end else begin
            clean <= 1'b0;
            lost  <= 1'b0;
            if (!enable) begin
                difference <= '0;
            end else begin
                if (done) difference <= next_difference;
                if (!phase_ok || (done && (next_difference >= LOSS || next_difference <= -LOSS))) begin
                    lost <= 1'b1;
                end else if (done) begin
                    clean <= 1'b1;
                end
            end
        end
    end

endmodule
