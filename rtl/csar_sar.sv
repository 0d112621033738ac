// ============================================================================
// csar_sar.sv  successive-approximation controller of the csar converter
// ============================================================================
// A frame is ten clock cycles. Cycles 0 and 1 sample the input, cycles 2 to
// 9 try one bit each from B7 down to B0. The comparator is reset while CLK
// is high and resolves while CLK is low, so DEC is taken at rising edges.

module csar_sar #(
    parameter int WAKE_BITS = 10
) (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       DEC,
    output logic       SAMPLE,
    output logic       CONV,
    output logic       RST,
    output logic [7:0] B,
    output logic [7:0] BN,
    output logic [7:0] DOUT,
    output logic       DRDY
);

    // ------------------------------------------------------------------------
    // Frame counter
    // ------------------------------------------------------------------------
    localparam logic [3:0] LAST_CYCLE = 4'd9;

    logic [3:0] cycle;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN)                    cycle <= '0;
        else if (cycle >= LAST_CYCLE) cycle <= '0;
        else                          cycle <= cycle + 4'd1;
    end

    // ------------------------------------------------------------------------
    // Wake-up counter
    // ------------------------------------------------------------------------
    // DRDY waits 2^WAKE_BITS clocks, 1024 in the product, for the bias to
    // settle. The counter saturates.
    logic [WAKE_BITS-1:0] wake_count;
    logic       awake;

    assign awake = &wake_count;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN)       wake_count <= '0;
        else if (!awake) wake_count <= wake_count + 1'b1;
    end

    // ------------------------------------------------------------------------
    // Phase outputs
    // ------------------------------------------------------------------------
    // SAMPLE is a rising-edge term for cycle 0 ORed with a falling-edge copy
    // of it. The two overlap by half a cycle, so the OR never glitches. Both
    // reset high: RSTN is released on a falling edge, so a copy reset low
    // would miss the first frame and SAMPLE would fall half a cycle early.
    logic sample_rise;
    logic sample_fall;
    logic reset_hold;
    logic convert;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            sample_rise <= 1'b1;
            reset_hold  <= 1'b1;
            convert     <= 1'b0;
        end else begin
            sample_rise <= (cycle == LAST_CYCLE);
            reset_hold  <= (cycle == LAST_CYCLE) || (cycle == 4'd0);
            convert     <= (cycle >= 4'd1) && (cycle < LAST_CYCLE);
        end
    end

    always_ff @(negedge CLK or negedge RSTN) begin
        if (!RSTN) sample_fall <= 1'b1;
        else       sample_fall <= sample_rise;
    end

    assign SAMPLE = sample_rise | sample_fall;
    assign CONV   = convert;
    assign RST    = CLK | reset_hold;

    // ------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------
    // At the end of cycle c, bit 9-c is decided and bit 8-c is tried.
    logic [7:0] bits_next;

    always_comb begin
        bits_next = B;
        if (cycle == LAST_CYCLE || cycle == 4'd0) begin
            bits_next = '0;
        end else begin
            for (int i = 0; i < 8; i++) begin
                if (cycle == 4'(9 - i))      bits_next[i] = DEC;
                else if (cycle == 4'(8 - i)) bits_next[i] = 1'b1;
            end
        end
    end

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) B <= '0;
        else       B <= bits_next;
    end

    assign BN = ~B;

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------
    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            DOUT <= '0;
            DRDY <= 1'b0;
        end else begin
            if (cycle == LAST_CYCLE) DOUT <= {B[7:1], DEC};
            DRDY <= (cycle == LAST_CYCLE) && awake;
        end
    end

endmodule
