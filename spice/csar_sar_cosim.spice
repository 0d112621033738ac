* ============================================================================
* csar_sar_cosim.spice  csar_sar as a Verilator model under d_cosim
* ============================================================================
* The controller runs as the Verilator build of rtl/csar_sar_cosim.sv. Its
* inputs are sensed at half the supply and its outputs are bridges with
* 50 ps edges at VDDD levels. They do not follow VDDL: while EN is low the
* always-on gates in csar_power hold every line whatever these drive, and
* the standby and power benches run the gate netlist instead. Kit buffers
* here cost 116 transistors in every converter run. The including deck
* names the library in the model csar_sar_logic: the product
* build/csar_sar.so, or build/csar_sar_bench.so with its 4-clock wake-up.

* ----------------------------------------------------------------------------
* Subcircuit
* ----------------------------------------------------------------------------
.subckt csar_sar CLK RSTN DEC SAMPLE_L CONV_L RST_L B_L7 B_L6 B_L5 B_L4 B_L3
+ B_L2 B_L1 B_L0 BN_L7 BN_L6 BN_L5 BN_L4 BN_L3 BN_L2 BN_L1 BN_L0 DOUT_L7
+ DOUT_L6 DOUT_L5 DOUT_L4 DOUT_L3 DOUT_L2 DOUT_L1 DOUT_L0 DRDY_L VDDL VSS

* Input bridges
acontrol_in [CLK RSTN DEC] [clk_digital rstn_digital dec_digital] csar_sar_sense

* Controller
acontrol [clk_digital rstn_digital dec_digital] [sample_digital conv_digital
+ rst_digital b7_digital b6_digital b5_digital b4_digital b3_digital b2_digital
+ b1_digital b0_digital bn7_digital bn6_digital bn5_digital bn4_digital
+ bn3_digital bn2_digital bn1_digital bn0_digital dout7_digital dout6_digital
+ dout5_digital dout4_digital dout3_digital dout2_digital dout1_digital
+ dout0_digital drdy_digital] csar_sar_logic

* Output bridges
acontrol_out [sample_digital conv_digital rst_digital b7_digital b6_digital
+ b5_digital b4_digital b3_digital b2_digital b1_digital b0_digital bn7_digital
+ bn6_digital bn5_digital bn4_digital bn3_digital bn2_digital bn1_digital
+ bn0_digital dout7_digital dout6_digital dout5_digital dout4_digital
+ dout3_digital dout2_digital dout1_digital dout0_digital drdy_digital]
+ [SAMPLE_L CONV_L RST_L B_L7 B_L6 B_L5 B_L4 B_L3 B_L2 B_L1 B_L0 BN_L7 BN_L6
+ BN_L5 BN_L4 BN_L3 BN_L2 BN_L1 BN_L0 DOUT_L7 DOUT_L6 DOUT_L5 DOUT_L4 DOUT_L3
+ DOUT_L2 DOUT_L1 DOUT_L0 DRDY_L] csar_sar_drive

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
* XSPICE bridges default to 1 ns of delay. The sense delay is cut to 10 ps
* and the controller's output delay stands for a flip-flop's clock to Q.
.model csar_sar_sense adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p
.model csar_sar_drive dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=50p t_fall=50p

.ends csar_sar
