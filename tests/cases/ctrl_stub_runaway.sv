`timescale 1ps/1ps

// Test stand-in for the controller: band 0, far too fast, with preset for 40 ns,
// then the tracking loop alone, which runs vctrl down to its rail.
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

    assign prdata = '0;
    assign pready = 1'b1;
    assign pslverr = 1'b0;
    assign band = 5'd0;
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
            if (cycle == 10) preset <= 1'b0;
        end
    end
endmodule
