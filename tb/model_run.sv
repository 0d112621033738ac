// ============================================================================
// model_run.sv  converts a list of input currents on the model
// ============================================================================
// Reads one input current in nA a line from +inputs=FILE and converts each
// in one frame, as the transistor benches do: IIN steps just after a frame
// edge and the code is read at the DRDY of the next frame. Prints one line
//   result INDEX IIN_NA CODE
// for each input. The model's parameters are this module's, set with -P.
`timescale 1ns / 1ps

module model_run #(
    parameter real BIT7              = 128.0,
    parameter real BIT6              = 64.0,
    parameter real BIT5              = 32.0,
    parameter real BIT4              = 16.0,
    parameter real BIT3              = 8.0,
    parameter real BIT2              = 4.0,
    parameter real BIT1              = 2.0,
    parameter real BIT0              = 1.0,
    parameter real ZERO              = 0.0,
    parameter real HALF              = 0.5,
    parameter real GAIN              = 1.0,
    parameter real OFFSET            = 0.0,
    parameter real DRIFT_ZERO        = 0.0,
    parameter real DRIFT_FULL        = 0.0,
    parameter real HOLD_SPAN_NS      = 6500.0,
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real NOISE_ZERO        = 0.0,
    parameter real NOISE_FULL        = 0.0,
    parameter int  SEED              = 1,
    parameter real UNIT              = 4.0e-9,
    parameter real PERIOD            = 1000.0,   // ns
    parameter int  MAX_INPUTS        = 65536
);

    // ------------------------------------------------------------------------
    // Converter
    // ------------------------------------------------------------------------
    real        iin   = 0.0;
    real        iunit = UNIT;
    logic       enable = 1'b0;
    logic       clock  = 1'b0;
    logic [7:0] code;
    logic       ready;

    csar_adc_model #(
        .BIT7(BIT7), .BIT6(BIT6), .BIT5(BIT5), .BIT4(BIT4),
        .BIT3(BIT3), .BIT2(BIT2), .BIT1(BIT1), .BIT0(BIT0),
        .ZERO(ZERO), .HALF(HALF), .GAIN(GAIN), .OFFSET(OFFSET),
        .DRIFT_ZERO(DRIFT_ZERO), .DRIFT_FULL(DRIFT_FULL), .HOLD_SPAN_NS(HOLD_SPAN_NS),
        .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
        .NOISE_ZERO(NOISE_ZERO), .NOISE_FULL(NOISE_FULL), .SEED(SEED)
    ) dut (
        .IIN(iin), .IUNIT(iunit), .EN(enable), .CLK(clock), .DOUT(code), .DRDY(ready)
    );

    always #(PERIOD / 2.0) clock = ~clock;

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------
    real    inputs [0:MAX_INPUTS-1];
    integer count = 0;

    initial begin
        string  path;
        integer file, status;
        real    value;
        if (!$value$plusargs("inputs=%s", path)) begin
            $display("error: no +inputs=FILE");
            $finish(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish(1);
        end
        while (count < MAX_INPUTS && !$feof(file)) begin
            status = $fscanf(file, "%f\n", value);
            if (status != 1) begin
                if (!$feof(file)) begin
                    $display("error: unreadable line %0d in %s", count + 1, path);
                    $finish(1);
                end
            end else begin
                inputs[count] = value;
                count = count + 1;
            end
        end
        $fclose(file);
        if (count == 0) begin
            $display("error: no inputs in %s", path);
            $finish(1);
        end
    end

    // ------------------------------------------------------------------------
    // Frames
    // ------------------------------------------------------------------------
    // EN rises at 2 us; the first DRDY comes after the 1024-clock wake-up.
    integer frame = 0;

    initial begin
        #2000 enable = 1'b1;
        #(PERIOD * 1100.0);
        if (frame == 0) begin
            $display("error: no DRDY within 1100 clocks of EN");
            $finish(1);
        end
    end

    always @(posedge ready) begin
        #1;
        if (frame > 0) $display("result %0d %.4f %0d", frame - 1, inputs[frame - 1], code);
        if (frame == count) $finish;
        iin   = inputs[frame] * 1.0e-9;
        frame = frame + 1;
    end

endmodule
