`timescale 1ps/1ps

// The controller as the behavioural loop sees it. The harness also holds the PFD's
// slip state and the clocked samplers of lockdet and vmon, which the analog deck
// cannot keep because the model's blocks are continuous-time only. It reads the
// sequencer's state from STATUS over APB, so the bench can log the sequence.
module loop_harness (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       div_out,
    input  logic [3:0] div_state,
    input  logic       phase_near,
    input  logic       below,
    input  logic       above,
    input  logic [1:0] quadrant,
    output logic       ring_en,
    output logic       preset,
    output logic       inj_en,
    output logic [4:0] band,
    output logic       locked,
    output logic       cal_failed,
    output logic       from_zero,
    output logic       plus,
    output logic       minus,
    output logic [3:0] state,
    output logic       phase_ok
);

    localparam logic [1:0] Q0 = 2'b00, Q1 = 2'b01, Q2 = 2'b11, Q3 = 2'b10;

    // lockdet decides at refc + T/8 and vmon latches just after the reference edge
    localparam int LOCKDET_DELAY = 31;
    localparam int VMON_DELAY = 30;

    // STATUS, with the sequencer's state in bits 3:0
    localparam logic [7:0] STATUS_ADDRESS = 8'h08;

    logic vc_low, vc_high;
    logic psel, penable;
    logic [31:0] prdata;
    logic pready, pslverr;

    gigainject_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .div_out(div_out), .div_state(div_state),
        .phase_ok(phase_ok), .vc_low(vc_low), .vc_high(vc_high),
        .ring_en(ring_en), .preset(preset), .inj_en(inj_en), .band(band),
        .locked(locked), .cal_failed(cal_failed),
        .psel(psel), .penable(penable), .pwrite(1'b0), .paddr(STATUS_ADDRESS), .pwdata(32'd0),
        .prdata(prdata), .pready(pready), .pslverr(pslverr)
    );

    // samplers
    initial begin
        phase_ok = 1'b0;
        vc_low = 1'b0;
        vc_high = 1'b0;
    end

    always @(posedge clk) begin
        phase_ok <= #LOCKDET_DELAY phase_near;
        vc_low <= #VMON_DELAY below;
        vc_high <= #VMON_DELAY above;
    end

    // status reads, back to back
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            psel <= 1'b0;
            penable <= 1'b0;
            state <= 4'd0;
        end else if (!psel) begin
            psel <= 1'b1;
        end else if (!penable) begin
            penable <= 1'b1;
        end else if (pready) begin
            state <= prdata[3:0];
            psel <= 1'b0;
            penable <= 1'b0;
        end
    end

    // PFD slip state
    // The deck reads the PFD's phase p from one of two copies of the divided phase,
    // wrapped at zero (from_zero) or at half a reference period, plus slip times a
    // period. The copy is swapped a quarter period away from both seams, so the
    // one-step lag of the bridges never lands on a seam. A slip clears the count
    // where p reaches a full period, as a tri-state PFD does.
    logic [1:0] last;
    int slip;

    initial begin
        last = Q0;
        slip = 0;
        from_zero = 1'b0;
    end

    always @(quadrant) begin
        case ({last, quadrant})
            {Q0, Q1}: from_zero <= 1'b1;
            {Q1, Q0}: from_zero <= 1'b0;
            {Q3, Q2}: begin from_zero <= 1'b1; slip <= slip - 1; end
            {Q2, Q3}: begin from_zero <= 1'b0; slip <= slip + 1; end
            {Q3, Q0}: if (slip == 1) slip <= 0;
            {Q0, Q3}: if (slip == -1) slip <= 0;
            {Q1, Q2}, {Q2, Q1}, {Q0, Q0}, {Q1, Q1}, {Q2, Q2}, {Q3, Q3}: ;
            default: begin
                from_zero <= (quadrant == Q1 || quadrant == Q2);
                slip <= 0;
            end
        endcase
        last <= quadrant;
    end

    assign plus = (slip == 1);
    assign minus = (slip == -1);

endmodule
