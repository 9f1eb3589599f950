`timescale 1ps/1ps

// VCO-cycle counter. We count div_out edges Gray-coded in their own domain and
// read the divider's low bits in the reference domain, giving the VCO position
// as 16 x div_out edges + divider state. While run is high, windows of `window`
// reference cycles follow each other without a gap. Each window ends with a done
// pulse and its VCO cycles in count, with four fractional bits.
module ctrl_vco_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_out,
    input  logic [3:0]  div_state,
    input  logic        run,
    input  logic [6:0]  window,
    output logic [15:0] count,
    output logic [15:0] target,
    output logic        done
);

    localparam logic [6:0] BOUNDARY_CYCLES = 7'd16;

    // div_out edges, Gray coded
    logic [11:0] upper_binary;
    logic [11:0] upper_gray;
    logic [11:0] upper_next;

    assign upper_next = upper_binary + 12'd1;

    always_ff @(posedge div_out or negedge rst_n) begin
        if (!rst_n) begin
            upper_binary <= '0;
            upper_gray   <= '0;
        end else begin
            upper_binary <= upper_next;
            upper_gray   <= upper_next ^ (upper_next >> 1);
        end
    end

    // Copies for the half where bit 1 is low, taken at the bit 0 rise from 2 to 3
    // (mod 4). The divider ripples upward from bit 0, so bits 3:2 and the div_out
    // count are settled there, and the copies move only while bit 1 is high,
    // when the reference domain does not use them.
    logic [11:0] upper_copy;
    logic [1:0]  quarter_copy;

    always_ff @(posedge div_state[0] or negedge rst_n) begin
        if (!rst_n) begin
            upper_copy   <= '0;
            quarter_copy <= '0;
        end else if (div_state[1]) begin
            upper_copy   <= upper_gray;
            quarter_copy <= div_state[3:2];
        end
    end

    // into the reference domain
    logic [3:0]  state_sync;
    logic [1:0]  quarter_sync;
    logic [11:0] copy_sync;
    logic [11:0] upper_sync;

    ctrl_sync #(.WIDTH(30)) u_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({div_state, quarter_copy, upper_copy, upper_gray}),
        .q     ({state_sync, quarter_sync, copy_sync, upper_sync})
    );

    // VCO position
    // A sample taken mid-ripple reads low bits that have already cleared under a
    // carry that has not yet arrived. We read bits 3:2 and the div_out count
    // directly only while bit 1 reads high, and otherwise take the copies and
    // advance them by one quarter. Only the step from bit 0 to bit 1 is left, so
    // a reading lies between the VCO edges counted and two fewer.
    logic [15:0] position;
    logic [11:0] upper_now;
    logic [11:0] upper_copied;

    // Gray to binary
    assign upper_now[11]    = upper_sync[11];
    assign upper_copied[11] = copy_sync[11];
    for (genvar i = 10; i >= 0; i--) begin : gray_decode
        assign upper_now[i]    = upper_now[i + 1] ^ upper_sync[i];
        assign upper_copied[i] = upper_copied[i + 1] ^ copy_sync[i];
    end

    assign position = state_sync[1]
                    ? {upper_now, state_sync[3:2], state_sync[1:0]}
                    : {upper_copied + {11'd0, quarter_sync == 2'd3}, quarter_sync + 2'd1, state_sync[1:0]};

    // Window boundaries
    // A reading two low against one exact would put a whole count of noise on a
    // window, and at a reference edge that sits on a bit 1 transition the two
    // alternate. Each boundary is therefore the sum of 16 readings, the last 16
    // of its window, and count is the difference of two sums (16 x the mean).
    // Sums wrap at 16 bits like the positions, which is exact while a window
    // holds fewer than 4096 cycles.
    logic [15:0] sum;
    logic [15:0] previous;
    logic [15:0] total;
    logic [6:0]  cycles;
    logic [6:0]  length;
    logic [6:0]  frame;
    logic        first;
    logic        active;

    assign frame = first ? BOUNDARY_CYCLES : length;
    assign total = sum + ((cycles > frame - BOUNDARY_CYCLES) ? position : 16'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum      <= '0;
            previous <= '0;
            cycles   <= '0;
            length   <= '0;
            first    <= 1'b0;
            active   <= 1'b0;
            count    <= '0;
            target   <= '0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!run) begin
                active <= 1'b0;
            end else if (!active) begin
                // first boundary, 16 readings
                active <= 1'b1;
                first  <= 1'b1;
                length <= window;
                sum    <= position;
                cycles <= 7'd2;
            end else if (cycles == frame) begin
                if (!first) begin
                    count  <= total - previous;
                    target <= {1'b0, length, 8'd0};
                    done   <= 1'b1;
                end
                previous <= total;
                sum      <= '0;
                cycles   <= 7'd1;
                first    <= 1'b0;
            end else begin
                sum    <= total;
                cycles <= cycles + 7'd1;
            end
        end
    end

endmodule
