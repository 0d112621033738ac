* ============================================================================
* wakeup.spice  power-up of the csar controller behind its power switch
* ============================================================================
* The product build of csar_sar (RTL under d_cosim) runs behind csar_power
* as transistors from enable to the first conversion result. DRDY must stay
* low for 1024 clocks after EN rises, and then pulse once every frame.
* tb/wakeup_gates.spice checks the same start on the gate netlist.

.include build/kit_cells.spice
.include spice/csar_sar_cosim.spice
.model csar_sar_logic d_cosim simulation="$ROOT/build/csar_sar.so" delay=200p

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param period    = 1u
.param clock_at  = 0.5u
.param enable_at = 2.2u

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
Vsupply  vddd             0 {vddd}
Vclock   clock_source     0 PULSE(0 {vddd} {clock_at} 2n 2n {period/2-2n} {period})
Rclock   clock_source     clk 1k
Venable  enable_source    0 PULSE(0 {vddd} {enable_at} 2n 2n 1 2)
Renable  enable_source    en 1k

* DEC changes at falling clock edges with a three-cycle pattern, so that
* successive frames give different codes.
Vdecision decision_source 0 PULSE(0 {vddd} {clock_at+period/2} 2n 2n {period-2n} {3*period})
Rdecision decision_source dec 1k

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
Xpower vddd 0 en clk vddl rstn
+ sample_l conv_l rst_l b_l7 b_l6 b_l5 b_l4 b_l3 b_l2 b_l1 b_l0
+ bn_l7 bn_l6 bn_l5 bn_l4 bn_l3 bn_l2 bn_l1 bn_l0
+ dout_l7 dout_l6 dout_l5 dout_l4 dout_l3 dout_l2 dout_l1 dout_l0 drdy_l
+ sample conv rst b7 b6 b5 b4 b3 b2 b1 b0
+ bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy
+ csar_power

Xcontroller clk rstn dec
+ sample_l conv_l rst_l b_l7 b_l6 b_l5 b_l4 b_l3 b_l2 b_l1 b_l0
+ bn_l7 bn_l6 bn_l5 bn_l4 bn_l3 bn_l2 bn_l1 bn_l0
+ dout_l7 dout_l6 dout_l5 dout_l4 dout_l3 dout_l2 dout_l1 dout_l0 drdy_l
+ vddl 0
+ csar_sar

* ----------------------------------------------------------------------------
* Run and measurements
* ----------------------------------------------------------------------------

.control
save v(vddd) v(vddl) v(en) v(drdy)
tran 100n 1.04m 0 100n

* Clock edges counted from the rise of EN
let half             = mean(v(vddd)) / 2
meas tran enable_time  when v(en)=$&half rise=1
meas tran drdy_time    when v(drdy)=$&half rise=1
let clock_first      = 0.5u
let clock_period     = 1u
let edges_to_enable  = floor((enable_time - clock_first) / clock_period) + 1
let edges_to_drdy    = floor((drdy_time - clock_first) / clock_period) + 1
let first_drdy_clock = edges_to_drdy - edges_to_enable

* DRDY rising edges before clock 1024
let limit_time       = clock_first + (edges_to_enable + 1023) * clock_period
let drdy_high        = pos(v(drdy) - half)
let samples          = length(drdy_high)
let drdy_before      = drdy_high[0, samples - 2]
let drdy_after       = drdy_high[1, samples - 1]
let later            = time[1, samples - 1]
let window           = pos(limit_time - later) * pos(later - enable_time)
let early_drdy       = mean(drdy_after * (1 - drdy_before) * window) * (samples - 1)

* Header drop while the controller runs
let drop             = v(vddd) - v(vddl)
meas tran drop_average avg drop from=100u to=1.035m
let vddl_drop_mv     = drop_average * 1000

echo "early_drdy = $&early_drdy"
echo "first_drdy_clock = $&first_drdy_clock"
echo "vddl_drop_mv = $&vddl_drop_mv"
.endc

.end
