`timescale 1ps/1ps

// Reset test: every output known at every clock edge once reset has been applied
module reset_tb;

    integer seed = 2026;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        phase_ok = 1'b0;
    logic        vc_low = 1'b0;
    logic        vc_high = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = 8'd0;
    logic [31:0] pwdata = 32'd0;
    wire         div_out;
    wire  [3:0]  div_state;
    wire         ring_en;
    wire         preset;
    wire         inj_en;
    wire  [4:0]  band;
    wire         locked;
    wire         cal_failed;
    wire  [31:0] prdata;
    wire         pready;
    wire         pslverr;

    gigainject_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .div_out    (div_out),
        .div_state  (div_state),
        .phase_ok   (phase_ok),
        .vc_low     (vc_low),
        .vc_high    (vc_high),
        .ring_en    (ring_en),
        .preset     (preset),
        .inj_en     (inj_en),
        .band       (band),
        .locked     (locked),
        .cal_failed (cal_failed),
        .psel       (psel),
        .penable    (penable),
        .pwrite     (pwrite),
        .paddr      (paddr),
        .pwdata     (pwdata),
        .prdata     (prdata),
        .pready     (pready),
        .pslverr    (pslverr)
    );

    vco_standin vco (
        .enable    (ring_en),
        .div_out   (div_out),
        .div_state (div_state)
    );

    localparam int CYCLES = 20000;
    localparam int OUTPUT_BITS = 44;

    always #2000 clk = ~clk;

    // unknown bits seen at any edge, by output bit
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    bit     sampling = 1'b0;
    integer samples = 0;
    integer unknown_count;
    integer i;

    assign outputs = {ring_en, preset, inj_en, band, locked, cal_failed, prdata, pready, pslverr};

    logic [15:0] visited = '0;

    always @(posedge clk) begin
        if (sampling) begin
            samples = samples + 1;
            visited[dut.state_code] = 1'b1;
            for (i = 0; i < OUTPUT_BITS; i = i + 1)
                if ($isunknown(outputs[i])) unknown[i] = 1'b1;
        end
    end

    // Random but legal flags that hold for hundreds of cycles, so the sequence gets
    // past the phase check; the two vmon comparators are never both high.
    always @(negedge clk) begin
        if ($unsigned($random(seed)) % 256 == 0) phase_ok = ~phase_ok;
        if ($unsigned($random(seed)) % 64 == 0) begin
            case ($unsigned($random(seed)) % 4)
                0: {vc_low, vc_high} = 2'b10;
                1: {vc_low, vc_high} = 2'b01;
                default: {vc_low, vc_high} = 2'b00;
            endcase
        end
        // half the time exactly 16 times the reference, so lock can be reached
        if ($unsigned($random(seed)) % 100 == 0)
            vco.period = ($random(seed) & 1) ? 250.0 : 190.0 + ($unsigned($random(seed)) % 120);
    end

    // random APB transfers, mapped and unmapped
    initial begin : bus
        integer gap;
        forever begin
            gap = $unsigned($random(seed)) % 4;
            repeat (gap + 1) @(posedge clk);
            #500;
            psel = 1'b1;
            penable = 1'b0;
            pwrite = $random(seed);
            case ($unsigned($random(seed)) % 5)
                0: paddr = 8'h00;
                1: paddr = 8'h04;
                2: paddr = 8'h08;
                3: paddr = 8'h0C;
                default: paddr = $random(seed);
            endcase
            pwdata = $random(seed);
            // restart seldom, or the sequence never gets far
            if (paddr == 8'h00 && $unsigned($random(seed)) % 8 != 0) pwdata[3] = 1'b0;
            @(posedge clk);
            #500;
            penable = 1'b1;
            @(posedge clk);
            #500;
            psel = 1'b0;
            penable = 1'b0;
        end
    end

    initial begin
        #100 rst_n = 1'b0;
        sampling = 1'b1;
        repeat (5) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        repeat (CYCLES / 2) @(posedge clk);

        // a second reset, asserted between edges
        #1234 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        repeat (CYCLES / 2) @(posedge clk);

        unknown_count = 0;
        for (i = 0; i < OUTPUT_BITS; i = i + 1)
            if (unknown[i]) unknown_count = unknown_count + 1;
        $display("  %0d edges sampled, sequencer states visited %b", samples, visited);
        $display("  unknown bits %b", unknown);
        $display("RESULT unknown_outputs %0d", unknown_count);
        $display("RESULT end reset");
        $finish;
    end

endmodule
