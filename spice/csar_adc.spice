* ============================================================================
* csar_adc.spice  top level of the csar converter
* ============================================================================
* The controller's view is not included here. A bench includes either
* spice/csar_sar_cosim.spice (RTL under d_cosim) or build/csar_sar_gates.spice
* (synthesised kit cells), both of which define csar_sar.

.subckt csar_adc VDDA VDDD VSS IIN IUNIT EN CLK
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY

* ----------------------------------------------------------------------------
* Pin buffers
* ----------------------------------------------------------------------------
Xbuffer_clk  CLKI  CLK  VDDD VSS sg13g2_buf_1
Xbuffer_en   ENI   EN   VDDD VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------
Xbias        IUNIT ENI VBP VBPC VBPCD VBN VBNC VDDA VSS csar_bias

Xmemory      IIN SNODE COMP ENI SAMPLE CONV VBP VBPC VBNC VDDA VSS csar_memory

Xdac         VBP VBPCD B7 B6 B5 B4 B3 B2 B1 B0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+            CONV ENI COMP DUMP SNODE VDDA VSS csar_dac

Xcomparator  COMP DUMP RST ENI DEC VBN VDDA VDDD VSS csar_comparator

* ----------------------------------------------------------------------------
* Controller and its power switch
* ----------------------------------------------------------------------------
* B and BN drive the DAC straight from the logic; csar_power clamps the rest
Xsar         CLKI RSTN DEC SAMPLE_L CONV_L RST_L
+            B7 B6 B5 B4 B3 B2 B1 B0
+            BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+            DOUT_L7 DOUT_L6 DOUT_L5 DOUT_L4 DOUT_L3 DOUT_L2 DOUT_L1 DOUT_L0
+            DRDY_L VDDL VSS csar_sar

Xpower       VDDD VSS ENI CLKI VDDL RSTN SAMPLE_L CONV_L RST_L
+            DOUT_L7 DOUT_L6 DOUT_L5 DOUT_L4 DOUT_L3 DOUT_L2 DOUT_L1 DOUT_L0
+            DRDY_L SAMPLE CONV RST
+            DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY csar_power

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------
* 0.2 fF/um of route; the DAC's own file carries COMP, DUMP, SNODE and VBP
* inside its core. COMP runs 20 um more to the memory and the comparator.
Cwire_comp   COMP  VSS 4f
Cwire_vbn    VBN   VSS 20f
Cwire_vbnc   VBNC  VSS 20f
Cwire_vbpcd  VBPCD VSS 20f
Cwire_dec    DEC   VSS 6f
.ends
