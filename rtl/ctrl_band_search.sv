`timescale 1ps/1ps

// Band search with preset held. A binary search sets the five code bits from the
// top, keeping a bit while the VCO counts more than the target (a higher code is
// slower). It then measures whichever of the final code and its slower neighbour
// was not measured last and keeps the one nearer the target, which also undoes a
// wrong decision caused by a count that reads one off.
module ctrl_band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic [15:0] count,
    input  logic [15:0] target,
    input  logic        done,
    output logic        run,
    output logic [4:0]  code,
    output logic        finished
);

    // The band reaches the macro a cycle after the code and the synchronisers add
    // two more, so each window starts four cycles after a band change.
    localparam logic [2:0] GAP_CYCLES = 3'd4;

    typedef enum logic [2:0] {
        IDLE,
        GAP,
        MEASURE,
        NEIGHBOUR_GAP,
        NEIGHBOUR,
        CHOOSE
    } phase_t;

    phase_t      phase;
    logic [2:0]  gap;
    logic [2:0]  level;
    logic [4:0]  result;
    logic [15:0] fast_count;
    logic [15:0] slow_count;
    logic        neighbour_slow;

    logic        faster;
    logic [15:0] fast_error;
    logic [15:0] slow_error;

    assign faster = count > target;

    // distances from the target, either side
    assign fast_error = (fast_count >= target) ? fast_count - target : target - fast_count;
    assign slow_error = (slow_count >= target) ? slow_count - target : target - slow_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            gap            <= '0;
            level          <= '0;
            result         <= '0;
            code           <= 5'b10000;
            fast_count     <= '0;
            slow_count     <= '0;
            neighbour_slow <= 1'b0;
            run            <= 1'b0;
            finished       <= 1'b0;
        end else if (!enable) begin
            phase    <= IDLE;
            run      <= 1'b0;
            finished <= 1'b0;
        end else begin
            finished <= 1'b0;
            case (phase)
                IDLE: begin
                    if (start) begin
                        level  <= 3'd4;
                        result <= '0;
                        code   <= 5'b10000;
                        gap    <= '0;
                        phase  <= GAP;
                    end
                end

                GAP, NEIGHBOUR_GAP: begin
                    if (gap == GAP_CYCLES) begin
                        run <= 1'b1;
                        if (phase == GAP) phase <= MEASURE;
                        else phase <= NEIGHBOUR;
                    end else begin
                        gap <= gap + 3'd1;
                    end
                end

                MEASURE: begin
                    if (done) begin
                        run <= 1'b0;
                        gap <= '0;
                        if (level != 3'd0) begin
                            level <= level - 3'd1;
                            if (faster) begin
                                result <= code;
                                code   <= code | (5'b00001 << (level - 3'd1));
                            end else begin
                                code <= result | (5'b00001 << (level - 3'd1));
                            end
                            phase <= GAP;
                        end else if (faster) begin
                            // code is the final choice, its slower neighbour is next
                            result     <= code;
                            fast_count <= count;
                            if (code == 5'b11111) begin
                                phase    <= IDLE;
                                finished <= 1'b1;
                            end else begin
                                neighbour_slow <= 1'b1;
                                code           <= code + 5'd1;
                                phase          <= NEIGHBOUR_GAP;
                            end
                        end else begin
                            // code is the slower neighbour of the choice
                            slow_count     <= count;
                            neighbour_slow <= 1'b0;
                            code           <= result;
                            phase          <= NEIGHBOUR_GAP;
                        end
                    end
                end

                NEIGHBOUR: begin
                    if (done) begin
                        run <= 1'b0;
                        if (neighbour_slow) slow_count <= count;
                        else fast_count <= count;
                        phase <= CHOOSE;
                    end
                end

                CHOOSE: begin
                    code     <= (slow_error < fast_error) ? result + 5'd1 : result;
                    phase    <= IDLE;
                    finished <= 1'b1;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
