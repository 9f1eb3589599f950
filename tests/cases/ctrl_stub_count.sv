`timescale 1ps/1ps

// Test stand-in for the controller: counts divided edges at a fixed band and checks
// the divider state at its bit edges. When done the ring stops and band carries the
// count less 40, locked says every state check passed, and cal_failed marks the end.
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
    localparam int SETTLE = 8;
    localparam int WINDOW = 64;

    int cycle, rises, checks, wrong;
    logic counting;

    assign prdata = '0;
    assign pready = 1'b1;
    assign pslverr = 1'b0;
    assign inj_en = 1'b0;
    assign preset = 1'b1;

    initial begin
        rises = 0;
        checks = 0;
        wrong = 0;
        counting = 1'b0;
    end

    always @(posedge div_out) if (counting) rises = rises + 1;

    // the ripple has settled a few picoseconds after the last bit that moves
    always @(posedge div_out) begin
        #5;
        checks = checks + 1;
        if (div_state != 4'd0) wrong = wrong + 1;
    end
    always @(posedge div_state[3]) begin
        #5;
        checks = checks + 1;
        if (div_state != 4'd8) wrong = wrong + 1;
    end
    always @(posedge div_state[1]) begin
        #5;
        checks = checks + 1;
        if (div_state[0] != 1'b0) wrong = wrong + 1;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 0;
            ring_en <= 1'b0;
            band <= 5'd11;
            locked <= 1'b0;
            cal_failed <= 1'b0;
        end else begin
            cycle <= cycle + 1;
            ring_en <= 1'b1;
            if (cycle == SETTLE) counting <= 1'b1;
            if (cycle == SETTLE + WINDOW) begin
                counting <= 1'b0;
                ring_en <= 1'b0;
                band <= 5'(rises - 40);
                locked <= (wrong == 0 && checks > 100);
                cal_failed <= 1'b1;
            end
        end
    end
endmodule
