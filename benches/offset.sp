* rangmc untrimmed output offset at VTUNE = 0 V, VDD/2 and VDD
* ----------------------------------------------------------------------------
* offset.sp
* Differential output offset, inputs at V(VCM)
* ----------------------------------------------------------------------------

.param vtune_set=0
.csparam vtune_mid={vdd/2}
.csparam vtune_top={vdd}
.include harness.spice

* The supply ramps up from 0 V and the offset is read once the filter has
* settled, because the plain operating point of the whole filter does not
* converge.
vvdd    VDD  0 pwl(0 0 1u {vdd})
vtest   TEST 0 dc 0
vinp    srcp cm dc 0
vinn    srcn cm dc 0

.control
save v(OUTP) v(OUTN)

* VTUNE steps to VDD/2 at 4 us and to VDD at 4.5 us in the same run, so
* every setting sees one mismatch draw. Each figure is read 0.4 us after its
* step, where the first sample at tt lies within 0.03 mV of a separate ramp.
alter @vtune[pwl] = [ 0 0 4u 0 4.02u $&vtune_mid 4.5u $&vtune_mid 4.52u $&vtune_top ]
tran 2n 5u 0 10n uic

let vout = v(OUTP) - v(OUTN)
meas tran vos_v     avg vout from=3.5u to=4u
meas tran vos_mid_v avg vout from=4.4u to=4.5u
meas tran vos_vdd_v avg vout from=4.9u to=5u
let vos     = vos_v * 1000
let vos_mid = vos_mid_v * 1000
let vos_vdd = vos_vdd_v * 1000
echo "vos_mv = $&vos"
echo "vos_mid_mv = $&vos_mid"
echo "vos_vdd_mv = $&vos_vdd"
.endc

.end
