`timescale 1ps/1ps

// Test stand-in for the controller: band 11 with preset for 200 ns, then the
// tracking loop alone, then injection from 1.2 us.
module gigainject_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_out,
    input  logic [3:0]  div_state,
    input  logic        phase_ok,
    input  logic        vc_low,
    input  logic        vc_high,
    output logic        ring_en,
    output logic        preset,
    output logic        inj_en,
    output logic [4:0]  band,
    output logic        locked,
    output logic        cal_failed,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);
    int cycle;

    // STATUS reads as state 5
    assign prdata = (psel && paddr == 8'h08) ? 32'd5 : 32'd0;
    assign pready = 1'b1;
    assign pslverr = 1'b0;
    assign band = 5'd11;
    assign cal_failed = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 0;
            ring_en <= 1'b0;
            preset <= 1'b1;
            inj_en <= 1'b0;
            locked <= 1'b0;
        end else begin
            cycle <= cycle + 1;
            ring_en <= 1'b1;
            if (cycle == 50) preset <= 1'b0;
            if (cycle == 300) inj_en <= 1'b1;
            // locked echoes phase_ok, so the test sees what the harness sampled
            locked <= phase_ok;
        end
    end
endmodule
