* ============================================================================
* convert_common.inc  body of the convert benches
* ============================================================================
* The converter starts in standby, whose operating point is unique at every
* corner: EN low, the clock held low and the controller in reset. EN rises
* at 2 us, and the clock starts once the bias has settled, so the start-up
* costs few time points. The controller is the bench build with a 4-clock
* wake-up. It waits in reset in cycle 0, so its first frame runs from the
* clock edge that releases reset, two synchroniser clocks after the clock
* starts, and converts the input held at the pin since the start. The
* control section finds the next frame edge, where SAMPLE rises 11.5
* clocks after the clock starts, and steps IIN just after it and after
* every later edge: through the eight-point set or, with step = 1, from the
* full scale held through the first frame to 10.9 nA, back to full scale
* and to 0. With step = 2 the input stays at 1018.4 nA, 0.4 LSB below a code
* centre near full scale, for three more frames, and the currents at the
* memory's output, the DAC's port and the pin are written to
* convert_hold.txt, which needs the metered top level. Each result is read
* at the DRDY pulse of the next frame. The including deck sets the clock
* period and step, and includes the top level.

.include build/kit_cells.spice
.include spice/csar_dac.spice
.include spice/csar_sar_cosim.spice
.model csar_sar_logic d_cosim simulation="$ROOT/build/csar_sar_bench.so" delay=200p

* The transient in standby stops with a time step too small at the slow
* corner under reltol=1e-4, and at EN's rise at the fast corner under the
* default vntol of 1 uV. doc/design_notes.rst 4.5 gives the runs that
* compare the codes and the held current under these settings. With the
* driver line and the dump holder it also stopped at EN's rise at tt and
* slow, where the VDDL header switches on, until abstol and chgtol were
* tightened (Section 7.3).
.options reltol=1e-3 vntol=1e-5 abstol=1e-13 chgtol=1e-16

.param   enable_at = 2u
.param   clock_at  = 250u
.csparam clock_at  = 250u

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
* Supplies behind 10 Ohm, as Norton sources, with 100 pF of decoupling. With
* ideal voltage sources the standby transient at the slow corner stops on
* the supply branch currents (doc/design_notes.rst 4.5).
Idda     0          vdda {vdd/10}
Rdda     vdda       0    10
Cdda     vdda       0    100p
Iddd     0          vddd {vddd/10}
Rddd     vddd       0    10
Cddd     vddd       0    100p

* IUNIT from a cascoded reference, IIN from the sensor, metered at the pin
Iunit    0          iunit 4n
Cunit    iunit      0 1p
Runit    iunit      0 1T
Iin      0          iin_source dc 0
Cin      iin_source 0 1p
Rin      iin_source 0 10G
Vmeter_in iin_source iin 0

* Clock and enable, 2 ns edges through 1 kOhm
Vclock   clock_src  0 PULSE(0 {vddd} {clock_at+period/2} 2n 2n {period/2-2n} {period})
Rclock   clock_src  clk 1k
Venable  enable_src 0 PWL(0 0 {enable_at} 0 {enable_at+2n} {vddd})
Renable  enable_src en 1k

* ----------------------------------------------------------------------------
* Converter and its loads
* ----------------------------------------------------------------------------
Xadc vdda vddd 0 iin iunit en clk dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy csar_adc
Cdout7   dout7      0 20f
Cdout6   dout6      0 20f
Cdout5   dout5      0 20f
Cdout4   dout4      0 20f
Cdout3   dout3      0 20f
Cdout2   dout2      0 20f
Cdout1   dout1      0 20f
Cdout0   dout0      0 20f
Cdrdy    drdy       0 20f

* ----------------------------------------------------------------------------
* Run and readout
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(drdy) v(xadc.sample) v(vddd) v(vdda) v(xadc.vbp)
let frame = 10 * period

* inputs in nA, one a frame from the second frame on, and the input held
* from the start; group 1 is the eight-point set, group 2 the frames right
* after full scale, group 3 the held input
if step eq 0
  let held_na = 10.9
  compose inputs values 10.9 1013.3 147.3 858.2 289.7 712.9 433.1 571.4
  compose groups values 1 1 1 1 1 1 1 1
end
if step eq 1
  let held_na = 1013.3
  compose inputs values 10.9 1013.3 0
  compose groups values 2 0 2
end
if step eq 2
  let held_na = 1018.4
  compose inputs values 1018.4 1018.4 1018.4
  compose groups values 3 3 3
  save v(xadc.rst) v(xadc.vbpc) v(xadc.vbpcd) v(xadc.dump) v(xadc.comp) i(vmeter_in)
  save i(v.xadc.vmeter_memory) i(v.xadc.vmeter_dac) i(v.xadc.vmeter_half)
end
let frames = length(inputs)
let value = held_na * 1e-9
alter Iin dc = $&value

* bias up before the clock starts, read as the gate line's drop below VDDA
let clock_on = clock_at
stop when time > $&clock_on
tran 20n 1 0 50n
let bias_on_mv = (v(vdda)[length(time) - 1] - v(xadc.vbp)[length(time) - 1]) * 1000
echo "bias_on_mv = $&bias_on_mv"

* second frame edge: SAMPLE is held high through reset, falls in the first
* frame and rises again 11.5 clocks after the clock starts; a later edge
* leaves no rise to find and voids the run
let probe = clock_at + 11.6 * period
delete all
stop when time > $&probe
resume
let half = 0.5 * v(vddd)[0]
meas tran edge0 when v(xadc.sample)=$&half rise=1 from=$&clock_on
let value = inputs[0] * 1e-9
alter Iin dc = $&value

* IIN steps just after each later frame edge
let k = 1
while k lt frames
  delete all
  let edge = edge0 + k * frame
  stop when time > $&edge
  resume
  let value = inputs[k] * 1e-9
  alter Iin dc = $&value
  let k = k + 1
end

* run just past the last result
delete all
let tstop = edge0 + frames * frame + 0.6 * period
stop when time > $&tstop
resume

* SAMPLE high just after each frame edge and low just before it
let late = 0
let k = 0
while k lt frames + 1
  let edge = edge0 + k * frame
  let after = edge + 0.3 * period
  let before = edge - 0.3 * period
  meas tran sample_after  find v(xadc.sample) at=$&after
  meas tran sample_before find v(xadc.sample) at=$&before
  if sample_after lt half
    let late = late + 1
  end
  if sample_before gt half
    let late = late + 1
  end
  let k = k + 1
end
echo "frame_edges_missed = $&late"

* results, read in cycle 0 of the next frame
let k = 0
while k lt frames
  let at = edge0 + (k + 1) * frame + 0.5 * period
  meas tran d7 find v(dout7) at=$&at
  meas tran d6 find v(dout6) at=$&at
  meas tran d5 find v(dout5) at=$&at
  meas tran d4 find v(dout4) at=$&at
  meas tran d3 find v(dout3) at=$&at
  meas tran d2 find v(dout2) at=$&at
  meas tran d1 find v(dout1) at=$&at
  meas tran d0 find v(dout0) at=$&at
  meas tran ready find v(drdy) at=$&at
  let code = 128*(d7 gt half) + 64*(d6 gt half) + 32*(d5 gt half) + 16*(d4 gt half)
  let code = code + 8*(d3 gt half) + 4*(d2 gt half) + 2*(d1 gt half) + (d0 gt half)
  let flag = ready gt half
  let iin_na = inputs[k]
  if groups[k] eq 1
    echo "frame group=eight iin_na=$&iin_na code=$&code drdy=$&flag"
  end
  if groups[k] eq 2
    echo "frame group=step iin_na=$&iin_na code=$&code drdy=$&flag"
  end
  if groups[k] eq 3
    echo "frame group=held iin_na=$&iin_na code=$&code drdy=$&flag"
  end
  let k = k + 1
end

* currents and lines of the held frames, in A and V
if step eq 2
  let held_a = i(v.xadc.vmeter_memory)
  let dac_a = -1 * i(v.xadc.vmeter_dac)
  let half_a = -1 * i(v.xadc.vmeter_half)
  let pin_a = i(vmeter_in)
  let sample = v(xadc.sample)
  let rst = v(xadc.rst)
  let vbpc = v(xadc.vbpc)
  let vbpcd = v(xadc.vbpcd)
  let dump = v(xadc.dump)
  let comp = v(xadc.comp)
  let supply = v(vddd)
  set wr_singlescale
  set wr_vecnames
  wrdata convert_hold.txt held_a dac_a half_a pin_a sample rst vbpc vbpcd dump comp supply
end
rusage time
.endc
