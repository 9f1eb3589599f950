`timescale 1ps/1ps

// Drives the harness's quadrant input and samplers and prints what it sees.
module harness_tb;
    logic clk = 1'b0, rst_n = 1'b0, div_out = 1'b0;
    logic [3:0] div_state = 4'd0;
    logic phase_near = 1'b0, below = 1'b0, above = 1'b0;
    logic [1:0] quadrant = 2'b00;
    logic ring_en, preset, inj_en, locked, cal_failed, from_zero, plus, minus;
    logic [4:0] band;
    logic [3:0] state;

    loop_harness dut (
        .clk(clk), .rst_n(rst_n), .div_out(div_out), .div_state(div_state),
        .phase_near(phase_near), .below(below), .above(above), .quadrant(quadrant),
        .ring_en(ring_en), .preset(preset), .inj_en(inj_en), .band(band),
        .locked(locked), .cal_failed(cal_failed),
        .from_zero(from_zero), .plus(plus), .minus(minus), .state(state)
    );

    task automatic go(input logic [1:0] next);
        quadrant = next;
        #10;
        $display("quadrant %b from_zero %b plus %b minus %b", quadrant, from_zero, plus, minus);
    endtask

    initial begin
        // slips, upward then downward, then a jump
        go(2'b01); go(2'b11); go(2'b10); go(2'b00);
        go(2'b10); go(2'b11); go(2'b01); go(2'b00); go(2'b10);
        go(2'b01); go(2'b00); go(2'b11);

        // lockdet sampled at the reference edge, seen 31 ps later
        rst_n = 1'b1;
        phase_near = 1'b1;
        #100 clk = 1'b1;
        #20 $display("sampler at 20 ps phase_ok %b", dut.phase_ok);
        #20 $display("sampler at 40 ps phase_ok %b", dut.phase_ok);
        phase_near = 1'b0;
        #100 $display("sampler between edges phase_ok %b", dut.phase_ok);

        // status reads: setup, access, then the state is taken
        repeat (4) begin
            #2000 clk = 1'b0;
            #2000 clk = 1'b1;
        end
        #10 $display("status state %0d", state);
        $finish;
    end
endmodule
