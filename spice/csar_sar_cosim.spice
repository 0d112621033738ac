* ============================================================================
* csar_sar_cosim.spice  csar_sar as a Verilator model under d_cosim
* ============================================================================
* The controller runs as the Verilator build of rtl/csar_sar_cosim.sv. Its
* inputs are sensed at half the supply and its outputs drive kit buffers on
* VDDL, so the outputs have real edges and follow the switched supply. The
* including deck names the library in the model csar_sar_logic: the product
* build/csar_sar.so, or build/csar_sar_bench.so with its 16-clock wake-up.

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
+ [sample_analog conv_analog rst_analog b7_analog b6_analog b5_analog b4_analog
+ b3_analog b2_analog b1_analog b0_analog bn7_analog bn6_analog bn5_analog
+ bn4_analog bn3_analog bn2_analog bn1_analog bn0_analog dout7_analog
+ dout6_analog dout5_analog dout4_analog dout3_analog dout2_analog dout1_analog
+ dout0_analog drdy_analog] csar_sar_drive

* Output buffers
Xbuffer_sample  SAMPLE_L sample_analog  VDDL VSS sg13g2_buf_1
Xbuffer_conv    CONV_L   conv_analog    VDDL VSS sg13g2_buf_1
Xbuffer_rst     RST_L    rst_analog     VDDL VSS sg13g2_buf_1
Xbuffer_b7      B_L7     b7_analog      VDDL VSS sg13g2_buf_1
Xbuffer_b6      B_L6     b6_analog      VDDL VSS sg13g2_buf_1
Xbuffer_b5      B_L5     b5_analog      VDDL VSS sg13g2_buf_1
Xbuffer_b4      B_L4     b4_analog      VDDL VSS sg13g2_buf_1
Xbuffer_b3      B_L3     b3_analog      VDDL VSS sg13g2_buf_1
Xbuffer_b2      B_L2     b2_analog      VDDL VSS sg13g2_buf_1
Xbuffer_b1      B_L1     b1_analog      VDDL VSS sg13g2_buf_1
Xbuffer_b0      B_L0     b0_analog      VDDL VSS sg13g2_buf_1
Xbuffer_bn7     BN_L7    bn7_analog     VDDL VSS sg13g2_buf_1
Xbuffer_bn6     BN_L6    bn6_analog     VDDL VSS sg13g2_buf_1
Xbuffer_bn5     BN_L5    bn5_analog     VDDL VSS sg13g2_buf_1
Xbuffer_bn4     BN_L4    bn4_analog     VDDL VSS sg13g2_buf_1
Xbuffer_bn3     BN_L3    bn3_analog     VDDL VSS sg13g2_buf_1
Xbuffer_bn2     BN_L2    bn2_analog     VDDL VSS sg13g2_buf_1
Xbuffer_bn1     BN_L1    bn1_analog     VDDL VSS sg13g2_buf_1
Xbuffer_bn0     BN_L0    bn0_analog     VDDL VSS sg13g2_buf_1
Xbuffer_dout7   DOUT_L7  dout7_analog   VDDL VSS sg13g2_buf_1
Xbuffer_dout6   DOUT_L6  dout6_analog   VDDL VSS sg13g2_buf_1
Xbuffer_dout5   DOUT_L5  dout5_analog   VDDL VSS sg13g2_buf_1
Xbuffer_dout4   DOUT_L4  dout4_analog   VDDL VSS sg13g2_buf_1
Xbuffer_dout3   DOUT_L3  dout3_analog   VDDL VSS sg13g2_buf_1
Xbuffer_dout2   DOUT_L2  dout2_analog   VDDL VSS sg13g2_buf_1
Xbuffer_dout1   DOUT_L1  dout1_analog   VDDL VSS sg13g2_buf_1
Xbuffer_dout0   DOUT_L0  dout0_analog   VDDL VSS sg13g2_buf_1
Xbuffer_drdy    DRDY_L   drdy_analog    VDDL VSS sg13g2_buf_1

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
