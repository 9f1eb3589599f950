`timescale 1ps/1ps

// Behavioural VCO and ripple divide-by-16 standing in for the macro
module vco_standin (
    input  logic       enable,
    output logic       div_out,
    output logic [3:0] div_state
);

    // Set by the testbench. Edge times are kept as reals so that a period that
    // is not a whole number of picoseconds does not drift.
    real period      = 250.0;
    real first_delay = 100.0;
    real shift       = 0.0;
    real slip_step   = 0.0;
    integer slip_edges = 0;

    // ripple of the TSPC chain
    real bit0_delay  = 8.0;
    real stage_delay = 12.0;
    real out_to_state = 2.0;

    real    next_edge;
    integer edges = 0;

    initial begin
        div_out   = 1'b1;
        div_state = 4'd0;
    end

    // div_out is the complement of bit 3 and moves just before it
    task automatic ripple();
        #(bit0_delay) div_state[0] = ~div_state[0];
        if (!div_state[0]) begin
            #(stage_delay) div_state[1] = ~div_state[1];
            if (!div_state[1]) begin
                #(stage_delay) div_state[2] = ~div_state[2];
                if (!div_state[2]) begin
                    #(stage_delay) div_out = div_state[3];
                    #(out_to_state) div_state[3] = ~div_state[3];
                end
            end
        end
    endtask

    always begin
        wait (enable === 1'b1);
        next_edge = $realtime + first_delay;
        while (enable === 1'b1) begin
            #(next_edge - $realtime);
            edges = edges + 1;
            ripple();
            next_edge = next_edge + period + shift;
            shift = 0.0;
            if (slip_edges > 0) begin
                next_edge  = next_edge + slip_step;
                slip_edges = slip_edges - 1;
            end
        end
    end

endmodule
