// ============================================================================
// csar_adc_model.sv  real-number model of the csar converter
// ============================================================================
// The pins are those of csar_adc, with IIN and IUNIT as real currents in
// amperes into the pins. The controller is rtl/csar_sar.sv itself; around it
// stand the reset release and output clamps of csar_power, the memory's
// held current, the DAC's bit currents and the comparator's decision.
//
//   held(t)  = GAIN * IIN(sample) + OFFSET + HALF * IUNIT
//              + DRIFT(IIN) * (t - t_first) / HOLD_SPAN
//   dac(B)   = IUNIT * (ZERO + sum of B[k] * BITk)
//   DEC      = held(t) - dac(B) + COMPARATOR_OFFSET + n > 0
//
// held is frozen when SAMPLE falls; t_first is 1 us after CONV rises, where
// the memory benches read the held current first, and HOLD_SPAN is the time
// to their last read. DEC is decided when RST falls, from the bits then on
// the DAC, and appears RESOLVE_NS later. n is Gaussian, drawn from SEED at
// every decision, with a variance that runs linearly from NOISE_ZERO^2 at
// zero input to NOISE_FULL^2 at full scale; it stands for the memory's
// noise as it reaches a decision and the comparator's own. Bit weights and ZERO are in units of IUNIT, so the model stays
// ratiometric like the circuit. Every parameter's default is the ideal
// converter; tools/model_bench.py fits them from transistor runs.
`timescale 1ns / 1ps

module csar_adc_model #(
    // DAC, in units of IUNIT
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
    // memory
    parameter real GAIN              = 1.0,
    parameter real OFFSET            = 0.0,      // A
    parameter real DRIFT_ZERO        = 0.0,      // A over HOLD_SPAN, IIN = 0
    parameter real DRIFT_FULL        = 0.0,      // A over HOLD_SPAN, IIN = FULL_SCALE
    parameter real HOLD_SPAN_NS      = 6500.0,
    // comparator
    parameter real COMPARATOR_OFFSET = 0.0,      // A
    parameter real RESOLVE_NS        = 90.0,
    // noise at each decision
    parameter real NOISE_ZERO        = 0.0,      // A rms, IIN = 0
    parameter real NOISE_FULL        = 0.0,      // A rms, IIN = FULL_SCALE
    parameter int  SEED              = 1,
    // controller
    parameter int  WAKE_BITS         = 10
) (
    input  real        IIN,
    input  real        IUNIT,
    input  logic       EN,
    input  logic       CLK,
    output logic [7:0] DOUT,
    output logic       DRDY
);

    localparam real FULL_SCALE   = 1.02e-6;
    localparam real UNIT_MISSING = 0.4e-9;      // a tenth of the 4 nA unit
    localparam real FIRST_READ   = 1000.0;      // ns after CONV rises
    localparam real NORMAL_SCALE = 1.0e6;       // $dist_normal is integer

    // ------------------------------------------------------------------------
    // Reset release (csar_power)
    // ------------------------------------------------------------------------
    // EN clears two always-on flip-flops on the falling clock edge; RSTN
    // rises on the second falling edge after EN, as on the transistors once
    // VDDL is up.
    logic sync_first;
    logic reset_n;

    always_ff @(negedge CLK or negedge EN) begin
        if (!EN) begin
            sync_first <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            reset_n    <= sync_first;
        end
    end

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------
    logic       decision;
    logic       sample_logic, convert_logic, reset_logic;
    logic [7:0] bits, bits_n, result;
    logic       ready;

    csar_sar #(.WAKE_BITS(WAKE_BITS)) sar (
        .CLK(CLK), .RSTN(reset_n), .DEC(decision),
        .SAMPLE(sample_logic), .CONV(convert_logic), .RST(reset_logic),
        .B(bits), .BN(bits_n), .DOUT(result), .DRDY(ready)
    );

    // ------------------------------------------------------------------------
    // Output clamps (csar_power)
    // ------------------------------------------------------------------------
    // While RSTN is low the memory tracks, the comparator sits in reset and
    // DOUT and DRDY are low.
    logic sample, convert, comparator_reset;

    assign sample           = sample_logic  | ~reset_n;
    assign convert          = convert_logic &  reset_n;
    assign comparator_reset = reset_logic   | ~reset_n;
    assign DOUT             = result & {8{reset_n}};
    assign DRDY             = ready & reset_n;

    // ------------------------------------------------------------------------
    // Memory
    // ------------------------------------------------------------------------
    integer seed = SEED;
    real    held_at_sample;         // A, frozen when SAMPLE falls
    real    drift;                  // A over HOLD_SPAN_NS
    real    first_read_at;          // ns
    real    noise;                  // A rms

    function automatic real normal();
        return $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
    endfunction

    initial begin
        held_at_sample = 0.0;
        drift          = 0.0;
        first_read_at  = 0.0;
        noise          = NOISE_ZERO;
    end

    always @(negedge sample) begin
        held_at_sample  = GAIN * IIN + OFFSET + HALF * IUNIT;
        drift           = DRIFT_ZERO + (DRIFT_FULL - DRIFT_ZERO) * IIN / FULL_SCALE;
        noise           = $sqrt(NOISE_ZERO ** 2 + (NOISE_FULL ** 2 - NOISE_ZERO ** 2) * (IIN > 0.0 ? IIN : 0.0) / FULL_SCALE);
    end

    always @(posedge convert) first_read_at = $realtime + FIRST_READ;

    function automatic real held(input real now);
        return held_at_sample + drift * (now - first_read_at) / HOLD_SPAN_NS;
    endfunction

    // ------------------------------------------------------------------------
    // DAC
    // ------------------------------------------------------------------------
    function automatic real dac(input logic [7:0] code);
        return IUNIT * (ZERO + BIT7 * code[7] + BIT6 * code[6] + BIT5 * code[5] + BIT4 * code[4]
                             + BIT3 * code[3] + BIT2 * code[2] + BIT1 * code[1] + BIT0 * code[0]);
    endfunction

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // With IUNIT missing the bias is off and nothing decides high, so every
    // code reads 0; the model says so once.
    real difference;
    bit  unit_warned = 1'b0;

    initial decision = 1'b0;

    always @(negedge comparator_reset) begin
        if (EN) begin
            difference = held($realtime) - dac(bits) + COMPARATOR_OFFSET + noise * normal();
            if (IUNIT < UNIT_MISSING) begin
                difference = -1.0;
                if (!unit_warned) $display("csar_adc_model: IUNIT of %g A is below %g A, codes read 0", IUNIT, UNIT_MISSING);
                unit_warned = 1'b1;
            end
            decision <= #(RESOLVE_NS) (difference > 0.0);
        end
    end

endmodule
