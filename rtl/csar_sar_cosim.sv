// ============================================================================
// csar_sar_cosim.sv  csar_sar with vector ports for ngspice d_cosim
// ============================================================================
// The vlnggen script of ngspice orders the ports of the top module by its
// own rules, so the controller is wrapped with one input and one output
// vector. d_cosim maps the first node of each list to the most significant
// bit. The analog benches build it with CSAR_WAKE_BITS set to 2, a wake-up
// of 4 clocks, because ngspice spends seconds on every clock at transistor
// level; without the define it is the product's 1024.

`ifndef CSAR_WAKE_BITS
`define CSAR_WAKE_BITS 10
`endif

module csar_sar_cosim (
    input  logic [2:0]  pins_in,    // CLK RSTN DEC
    output logic [27:0] pins_out    // SAMPLE CONV RST B7..B0 BN7..BN0 DOUT7..DOUT0 DRDY
);

    logic       sample;
    logic       conv;
    logic       rst;
    logic [7:0] bits;
    logic [7:0] bits_n;
    logic [7:0] dout;
    logic       drdy;

    csar_sar #(.WAKE_BITS(`CSAR_WAKE_BITS)) controller (
        .CLK    (pins_in[2]),
        .RSTN   (pins_in[1]),
        .DEC    (pins_in[0]),
        .SAMPLE (sample),
        .CONV   (conv),
        .RST    (rst),
        .B      (bits),
        .BN     (bits_n),
        .DOUT   (dout),
        .DRDY   (drdy)
    );

    assign pins_out = {sample, conv, rst, bits, bits_n, dout, drdy};

endmodule
