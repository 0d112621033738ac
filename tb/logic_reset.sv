// ============================================================================
// logic_reset.sv  reset test of csar_sar with unknown inputs
// ============================================================================
// Every output bit is read at each check point from the assertion of RSTN
// on. A bit that is X or Z at any point counts once in unknown_outputs.
`timescale 1ns / 1ps

module logic_reset;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam real PERIOD       = 1000.0;   // ns
    localparam real HALF         = PERIOD / 2.0;
    localparam real QUARTER      = PERIOD / 4.0;
    localparam int  RESET_CLOCKS = 20;
    localparam int  RUN_CLOCKS   = 30;
    localparam int  OUTPUTS      = 28;
    localparam int  MAX_PRINTED  = 100;

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------
    // Inputs start unknown, as at power-up.
    logic       clock;
    logic       reset_n;
    logic       decision;
    logic       sample, convert, reset;
    logic [7:0] bits, bits_n, result;
    logic       ready;

    csar_sar dut (
        .CLK(clock), .RSTN(reset_n), .DEC(decision),
        .SAMPLE(sample), .CONV(convert), .RST(reset),
        .B(bits), .BN(bits_n), .DOUT(result), .DRDY(ready)
    );

    // ------------------------------------------------------------------------
    // Check
    // ------------------------------------------------------------------------
    bit    unknown [0:OUTPUTS-1];
    int    samples = 0;
    int    printed = 0;
    string phase   = "power-up";

    function automatic string output_name(input int index);
        if (index == 0)  return "SAMPLE";
        if (index == 1)  return "CONV";
        if (index == 2)  return "RST";
        if (index == 3)  return "DRDY";
        if (index < 12)  return $sformatf("B[%0d]", index - 4);
        if (index < 20)  return $sformatf("BN[%0d]", index - 12);
        return $sformatf("DOUT[%0d]", index - 20);
    endfunction

    function automatic logic output_bit(input int index);
        if (index == 0)  return sample;
        if (index == 1)  return convert;
        if (index == 2)  return reset;
        if (index == 3)  return ready;
        if (index < 12)  return bits[index - 4];
        if (index < 20)  return bits_n[index - 12];
        return result[index - 20];
    endfunction

    task automatic read_outputs();
        logic value;
        samples = samples + 1;
        for (int i = 0; i < OUTPUTS; i++) begin
            value = output_bit(i);
            if ($isunknown(value)) begin
                if (printed < MAX_PRINTED)
                    $display("unknown: %s is %b at %.3f ns, %s", output_name(i), value, $realtime, phase);
                printed    = printed + 1;
                unknown[i] = 1'b1;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // one period of the clock, with reads a quarter period after each edge
    task automatic period(input logic high, input logic low);
        clock = high;
        #(QUARTER) read_outputs();
        #(QUARTER) clock = low;
        #(QUARTER) read_outputs();
        #(QUARTER);
    endtask

    initial begin
        int unknown_count;

        for (int i = 0; i < OUTPUTS; i++) unknown[i] = 1'b0;

        // RSTN asserted with CLK and DEC unknown
        #100 reset_n = 1'b0;
        phase = "RSTN low, CLK and DEC unknown";
        repeat (RESET_CLOCKS) period(1'bx, 1'bx);

        // CLK moving between 0 and X, DEC unknown
        phase = "RSTN low, CLK between X and 0";
        repeat (RESET_CLOCKS) period(1'bx, 1'b0);

        // CLK toggling, DEC toggling through X
        phase = "RSTN low, CLK and DEC toggling";
        fork
            repeat (RESET_CLOCKS) period(1'b1, 1'b0);
            repeat (RESET_CLOCKS) begin
                decision = 1'b1;
                #(QUARTER) decision = 1'bx;
                #(QUARTER) decision = 1'b0;
                #(HALF);
            end
        join

        // release at a falling edge, as the power switch does, with DEC
        // changing at falling edges in a three-clock pattern
        phase = "after the release";
        clock = 1'b1;
        #(QUARTER) read_outputs();
        #(QUARTER) clock = 1'b0;
        reset_n <= 1'b1;
        #(QUARTER) read_outputs();
        #(QUARTER);
        for (int n = 0; n < RUN_CLOCKS; n++) begin
            decision = (n % 3) == 0;
            period(1'b1, 1'b0);
        end

        // asserted again in the middle of a clock-high half, then released
        phase = "RSTN low again, CLK and DEC unknown";
        clock = 1'b1;
        #(QUARTER) reset_n = 1'b0;
        decision = 1'bx;
        #(QUARTER) read_outputs();
        repeat (RESET_CLOCKS) period(1'bx, 1'bx);
        phase = "after the second release";
        clock = 1'b1;
        #(HALF) clock = 1'b0;
        reset_n <= 1'b1;
        #(HALF);
        for (int n = 0; n < RUN_CLOCKS; n++) begin
            decision = (n % 3) == 1;
            period(1'b1, 1'b0);
        end

        unknown_count = 0;
        for (int i = 0; i < OUTPUTS; i++) unknown_count = unknown_count + unknown[i];
        if (printed > MAX_PRINTED) $display("unknown outputs not printed: %0d", printed - MAX_PRINTED);
        $display("unknown_outputs = %0d", unknown_count);
        $display("samples = %0d", samples);
        $display("end of logic_reset");
        $finish;
    end

endmodule
