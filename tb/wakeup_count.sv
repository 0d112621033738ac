// ============================================================================
// wakeup_count.sv  wake-up count and frame length of csar_sar
// ============================================================================
// Runs on the RTL or on the synthesised netlist with the kit's cell models.
`timescale 1ns / 1ps

module wakeup_count;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    localparam int PERIOD     = 1000;
    localparam int CLOCKS     = 1100;
    localparam int RELEASE_AT = 2;
    localparam int FRAME      = 10;

    logic       clock = 1'b0;
    logic       reset_n = 1'b0;
    logic       decision = 1'b0;
    logic       sample, convert, reset;
    logic [7:0] bits, bits_n, result;
    logic       ready;

    always #(PERIOD / 2) clock = ~clock;

    // DEC moves at falling edges in a three-clock pattern
    int falls = 0;
    always @(negedge clock) begin
        falls    <= falls + 1;
        decision <= (falls % 3) == 0;
    end

    csar_sar dut (
        .CLK(clock), .RSTN(reset_n), .DEC(decision),
        .SAMPLE(sample), .CONV(convert), .RST(reset),
        .B(bits), .BN(bits_n), .DOUT(result), .DRDY(ready)
    );

    // ------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------
    // Outputs are read a quarter period after each rising edge, so a zero-delay
    // model and the counter never race. Clock 1 is the first rising edge after
    // the release.
    int clock_count = 0;
    int first_ready = -1;
    int early       = 0;
    int pulses      = 0;
    int last_rise   = -1;
    int frames      = 0;
    int frame_error = 0;
    logic sample_before = 1'b1;

    always @(posedge clock) begin
        if (reset_n) begin
            clock_count = clock_count + 1;
            #(PERIOD / 4);
            if (ready) begin
                pulses = pulses + 1;
                if (first_ready < 0) first_ready = clock_count;
                if (clock_count < 1024) early = early + 1;
            end
            if (sample && !sample_before) begin
                if (last_rise >= 0) begin
                    frames = frames + 1;
                    if (clock_count - last_rise != FRAME) frame_error = frame_error + 1;
                end
                last_rise = clock_count;
            end
            sample_before = sample;
        end
    end

    initial begin
        repeat (RELEASE_AT) @(negedge clock);
        reset_n = 1'b1;
        repeat (CLOCKS) @(posedge clock);
        #(PERIOD / 2);
        if (ready === 1'bx || sample === 1'bx || ^result === 1'bx)
            $display("unknown outputs at the end");
        $display("early_drdy = %0d", early);
        $display("first_drdy_clock = %0d", first_ready);
        $display("drdy_pulses = %0d", pulses);
        $display("frames = %0d", frames);
        $display("frame_length_errors = %0d", frame_error);
        $finish;
    end

endmodule
